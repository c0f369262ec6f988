v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 210 {}
B 5 -82.5 7.5 -77.5 12.5 {name=bl dir=inout}
L 4 -80 10 -60 10 {}
T {bl} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=blb dir=inout}
L 4 60 30 80 30 {}
T {blb} 55 24 0 1 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pre_b dir=in}
L 4 -80 50 -60 50 {}
T {pre_b} -55 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=wen dir=in}
L 4 60 70 80 70 {}
T {wen} 55 64 0 1 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=se dir=in}
L 4 -80 90 -60 90 {}
T {se} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=clk dir=in}
L 4 60 110 80 110 {}
T {clk} 55 104 0 1 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=din dir=in}
L 4 -80 130 -60 130 {}
T {din} -55 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=dout dir=out}
L 4 60 150 80 150 {}
T {dout} 55 144 0 1 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vdd dir=inout}
L 4 -80 170 -60 170 {}
T {vdd} -55 164 0 0 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=vss dir=inout}
L 4 60 190 80 190 {}
T {vss} 55 184 0 1 0 0.2 0.2 {}
T {colperi} -50 220 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
