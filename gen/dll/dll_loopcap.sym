v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
T {@symname} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 65 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctl dir=inout}
L 4 -80 0 -60 0 {}
T {vctl} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.15 0.15 {}
