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
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {ckgen} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ap dir=in}
L 4 -80 10 -60 10 {}
T {ap} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=an dir=in}
L 4 -80 30 -60 30 {}
T {an} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=bp dir=in}
L 4 -80 50 -60 50 {}
T {bp} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=bn dir=in}
L 4 -80 70 -60 70 {}
T {bn} -55 64 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=ck dir=out}
L 4 80 10 60 10 {}
T {ck} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=ckb dir=out}
L 4 80 30 60 30 {}
T {ckb} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
L 4 80 50 60 50 {}
T {vdd} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 80 70 60 70 {}
T {vss} 55 64 0 1 0.15 0.15 {}
