v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
T {div2} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ck_in dir=in}
L 4 -80 10 -60 10 {}
T {ck_in} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=in}
L 4 -80 30 -60 30 {}
T {vbn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vbp dir=in}
L 4 -80 50 -60 50 {}
T {vbp} -55 44 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=outp dir=out}
L 4 80 10 60 10 {}
T {outp} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
L 4 80 30 60 30 {}
T {outn} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=midp dir=out}
L 4 80 50 60 50 {}
T {midp} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=midn dir=out}
L 4 80 70 60 70 {}
T {midn} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=vdd dir=inout}
L 4 80 90 60 90 {}
T {vdd} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=vss dir=inout}
L 4 80 110 60 110 {}
T {vss} 55 104 0 1 0.15 0.15 {}
