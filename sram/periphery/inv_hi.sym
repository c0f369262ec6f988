v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a dir=in}
L 4 -80 10 -60 10 {}
T {a} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=y dir=out}
L 4 60 30 80 30 {}
T {y} 55 24 0 1 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
L 4 -80 50 -60 50 {}
T {vdd} -55 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0 0.2 0.2 {}
T {inv_hi} -50 100 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
