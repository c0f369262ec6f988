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
L 4 -60 690 60 690 {}
L 4 -60 -10 -60 690 {}
L 4 60 -10 60 690 {}
T {jcount} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
T {clk} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=rst dir=in}
L 4 -80 30 -60 30 {}
T {rst} -55 24 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=sel0 dir=out}
L 4 80 10 60 10 {}
T {sel0} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=sel1 dir=out}
L 4 80 30 60 30 {}
T {sel1} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=sel2 dir=out}
L 4 80 50 60 50 {}
T {sel2} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=sel3 dir=out}
L 4 80 70 60 70 {}
T {sel3} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=sel4 dir=out}
L 4 80 90 60 90 {}
T {sel4} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=sel5 dir=out}
L 4 80 110 60 110 {}
T {sel5} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=sel6 dir=out}
L 4 80 130 60 130 {}
T {sel6} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=sel7 dir=out}
L 4 80 150 60 150 {}
T {sel7} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=sel8 dir=out}
L 4 80 170 60 170 {}
T {sel8} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=sel9 dir=out}
L 4 80 190 60 190 {}
T {sel9} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=sel10 dir=out}
L 4 80 210 60 210 {}
T {sel10} 55 204 0 1 0.15 0.15 {}
B 5 77.5 227.5 82.5 232.5 {name=sel11 dir=out}
L 4 80 230 60 230 {}
T {sel11} 55 224 0 1 0.15 0.15 {}
B 5 77.5 247.5 82.5 252.5 {name=sel12 dir=out}
L 4 80 250 60 250 {}
T {sel12} 55 244 0 1 0.15 0.15 {}
B 5 77.5 267.5 82.5 272.5 {name=sel13 dir=out}
L 4 80 270 60 270 {}
T {sel13} 55 264 0 1 0.15 0.15 {}
B 5 77.5 287.5 82.5 292.5 {name=sel14 dir=out}
L 4 80 290 60 290 {}
T {sel14} 55 284 0 1 0.15 0.15 {}
B 5 77.5 307.5 82.5 312.5 {name=sel15 dir=out}
L 4 80 310 60 310 {}
T {sel15} 55 304 0 1 0.15 0.15 {}
B 5 77.5 327.5 82.5 332.5 {name=selb0 dir=out}
L 4 80 330 60 330 {}
T {selb0} 55 324 0 1 0.15 0.15 {}
B 5 77.5 347.5 82.5 352.5 {name=selb1 dir=out}
L 4 80 350 60 350 {}
T {selb1} 55 344 0 1 0.15 0.15 {}
B 5 77.5 367.5 82.5 372.5 {name=selb2 dir=out}
L 4 80 370 60 370 {}
T {selb2} 55 364 0 1 0.15 0.15 {}
B 5 77.5 387.5 82.5 392.5 {name=selb3 dir=out}
L 4 80 390 60 390 {}
T {selb3} 55 384 0 1 0.15 0.15 {}
B 5 77.5 407.5 82.5 412.5 {name=selb4 dir=out}
L 4 80 410 60 410 {}
T {selb4} 55 404 0 1 0.15 0.15 {}
B 5 77.5 427.5 82.5 432.5 {name=selb5 dir=out}
L 4 80 430 60 430 {}
T {selb5} 55 424 0 1 0.15 0.15 {}
B 5 77.5 447.5 82.5 452.5 {name=selb6 dir=out}
L 4 80 450 60 450 {}
T {selb6} 55 444 0 1 0.15 0.15 {}
B 5 77.5 467.5 82.5 472.5 {name=selb7 dir=out}
L 4 80 470 60 470 {}
T {selb7} 55 464 0 1 0.15 0.15 {}
B 5 77.5 487.5 82.5 492.5 {name=selb8 dir=out}
L 4 80 490 60 490 {}
T {selb8} 55 484 0 1 0.15 0.15 {}
B 5 77.5 507.5 82.5 512.5 {name=selb9 dir=out}
L 4 80 510 60 510 {}
T {selb9} 55 504 0 1 0.15 0.15 {}
B 5 77.5 527.5 82.5 532.5 {name=selb10 dir=out}
L 4 80 530 60 530 {}
T {selb10} 55 524 0 1 0.15 0.15 {}
B 5 77.5 547.5 82.5 552.5 {name=selb11 dir=out}
L 4 80 550 60 550 {}
T {selb11} 55 544 0 1 0.15 0.15 {}
B 5 77.5 567.5 82.5 572.5 {name=selb12 dir=out}
L 4 80 570 60 570 {}
T {selb12} 55 564 0 1 0.15 0.15 {}
B 5 77.5 587.5 82.5 592.5 {name=selb13 dir=out}
L 4 80 590 60 590 {}
T {selb13} 55 584 0 1 0.15 0.15 {}
B 5 77.5 607.5 82.5 612.5 {name=selb14 dir=out}
L 4 80 610 60 610 {}
T {selb14} 55 604 0 1 0.15 0.15 {}
B 5 77.5 627.5 82.5 632.5 {name=selb15 dir=out}
L 4 80 630 60 630 {}
T {selb15} 55 624 0 1 0.15 0.15 {}
B 5 77.5 647.5 82.5 652.5 {name=vdd dir=inout}
L 4 80 650 60 650 {}
T {vdd} 55 644 0 1 0.15 0.15 {}
B 5 77.5 667.5 82.5 672.5 {name=vss dir=inout}
L 4 80 670 60 670 {}
T {vss} 55 664 0 1 0.15 0.15 {}
