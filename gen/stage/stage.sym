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
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
T {stage} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ckip dir=in}
L 4 -80 10 -60 10 {}
T {ckip} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ckin dir=in}
L 4 -80 30 -60 30 {}
T {ckin} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=dip dir=in}
L 4 -80 50 -60 50 {}
T {dip} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=din dir=in}
L 4 -80 70 -60 70 {}
T {din} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=t dir=in}
L 4 -80 90 -60 90 {}
T {t} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=tr0 dir=in}
L 4 -80 110 -60 110 {}
T {tr0} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=tr1 dir=in}
L 4 -80 130 -60 130 {}
T {tr1} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=tr2 dir=in}
L 4 -80 150 -60 150 {}
T {tr2} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vbn dir=in}
L 4 -80 170 -60 170 {}
T {vbn} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vbp dir=in}
L 4 -80 190 -60 190 {}
T {vbp} -55 184 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=ckop dir=out}
L 4 80 10 60 10 {}
T {ckop} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=ckon dir=out}
L 4 80 30 60 30 {}
T {ckon} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=dop dir=out}
L 4 80 50 60 50 {}
T {dop} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=don dir=out}
L 4 80 70 60 70 {}
T {don} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=q dir=out}
L 4 80 90 60 90 {}
T {q} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=qb dir=out}
L 4 80 110 60 110 {}
T {qb} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=vdd dir=inout}
L 4 80 130 60 130 {}
T {vdd} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=vss dir=inout}
L 4 80 150 60 150 {}
T {vss} 55 144 0 1 0.15 0.15 {}
