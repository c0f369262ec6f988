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
B 5 -82.5 -2.5 -77.5 2.5 {name=ckp dir=in}
L 4 -80 0 -60 0 {}
T {ckp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ckn dir=in}
L 4 -80 20 -60 20 {}
T {ckn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vctl dir=inout}
L 4 -80 40 -60 40 {}
T {vctl} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=tap0_p dir=out}
L 4 80 0 60 0 {}
T {tap0_p} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=tap0_n dir=out}
L 4 80 20 60 20 {}
T {tap0_n} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=tap4_p dir=out}
L 4 80 40 60 40 {}
T {tap4_p} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=tap4_n dir=out}
L 4 80 60 60 60 {}
T {tap4_n} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=tap16_p dir=out}
L 4 80 80 60 80 {}
T {tap16_p} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=tap16_n dir=out}
L 4 80 100 60 100 {}
T {tap16_n} 55 94 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
