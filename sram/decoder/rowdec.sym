v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 550 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a0 dir=in}
L 4 -80 10 -60 10 {}
T {a0} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=a0b dir=in}
L 4 60 30 80 30 {}
T {a0b} 55 24 0 1 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=a1 dir=in}
L 4 -80 50 -60 50 {}
T {a1} -55 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=a1b dir=in}
L 4 60 70 80 70 {}
T {a1b} 55 64 0 1 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=a2 dir=in}
L 4 -80 90 -60 90 {}
T {a2} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=a2b dir=in}
L 4 60 110 80 110 {}
T {a2b} 55 104 0 1 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=a3 dir=in}
L 4 -80 130 -60 130 {}
T {a3} -55 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=a3b dir=in}
L 4 60 150 80 150 {}
T {a3b} 55 144 0 1 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=wlen dir=in}
L 4 -80 170 -60 170 {}
T {wlen} -55 164 0 0 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=wl0 dir=out}
L 4 60 190 80 190 {}
T {wl0} 55 184 0 1 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=wl1 dir=out}
L 4 -80 210 -60 210 {}
T {wl1} -55 204 0 0 0.2 0.2 {}
B 5 77.5 227.5 82.5 232.5 {name=wl2 dir=out}
L 4 60 230 80 230 {}
T {wl2} 55 224 0 1 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=wl3 dir=out}
L 4 -80 250 -60 250 {}
T {wl3} -55 244 0 0 0.2 0.2 {}
B 5 77.5 267.5 82.5 272.5 {name=wl4 dir=out}
L 4 60 270 80 270 {}
T {wl4} 55 264 0 1 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=wl5 dir=out}
L 4 -80 290 -60 290 {}
T {wl5} -55 284 0 0 0.2 0.2 {}
B 5 77.5 307.5 82.5 312.5 {name=wl6 dir=out}
L 4 60 310 80 310 {}
T {wl6} 55 304 0 1 0 0.2 0.2 {}
B 5 -82.5 327.5 -77.5 332.5 {name=wl7 dir=out}
L 4 -80 330 -60 330 {}
T {wl7} -55 324 0 0 0.2 0.2 {}
B 5 77.5 347.5 82.5 352.5 {name=wl8 dir=out}
L 4 60 350 80 350 {}
T {wl8} 55 344 0 1 0 0.2 0.2 {}
B 5 -82.5 367.5 -77.5 372.5 {name=wl9 dir=out}
L 4 -80 370 -60 370 {}
T {wl9} -55 364 0 0 0.2 0.2 {}
B 5 77.5 387.5 82.5 392.5 {name=wl10 dir=out}
L 4 60 390 80 390 {}
T {wl10} 55 384 0 1 0 0.2 0.2 {}
B 5 -82.5 407.5 -77.5 412.5 {name=wl11 dir=out}
L 4 -80 410 -60 410 {}
T {wl11} -55 404 0 0 0.2 0.2 {}
B 5 77.5 427.5 82.5 432.5 {name=wl12 dir=out}
L 4 60 430 80 430 {}
T {wl12} 55 424 0 1 0 0.2 0.2 {}
B 5 -82.5 447.5 -77.5 452.5 {name=wl13 dir=out}
L 4 -80 450 -60 450 {}
T {wl13} -55 444 0 0 0.2 0.2 {}
B 5 77.5 467.5 82.5 472.5 {name=wl14 dir=out}
L 4 60 470 80 470 {}
T {wl14} 55 464 0 1 0 0.2 0.2 {}
B 5 -82.5 487.5 -77.5 492.5 {name=wl15 dir=out}
L 4 -80 490 -60 490 {}
T {wl15} -55 484 0 0 0.2 0.2 {}
B 5 77.5 507.5 82.5 512.5 {name=vdd dir=inout}
L 4 60 510 80 510 {}
T {vdd} 55 504 0 1 0 0.2 0.2 {}
B 5 -82.5 527.5 -77.5 532.5 {name=vss dir=inout}
L 4 -80 530 -60 530 {}
T {vss} -55 524 0 0 0.2 0.2 {}
T {rowdec} -50 560 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
