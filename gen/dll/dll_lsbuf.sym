v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
T {@symname} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout}
L 4 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=inout}
L 4 -80 60 -60 60 {}
T {vbp} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=out}
L 4 80 0 60 0 {}
T {outp} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
L 4 80 20 60 20 {}
T {outn} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 4 -80 80 -60 80 {}
T {vdd} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 4 -80 100 -60 100 {}
T {vss} -55 94 0 0 0.15 0.15 {}
