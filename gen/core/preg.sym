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
L 4 -60 1010 60 1010 {}
L 4 -60 -10 -60 1010 {}
L 4 60 -10 60 1010 {}
T {preg} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=dl dir=in}
L 4 -80 10 -60 10 {}
T {dl} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=dlb dir=in}
L 4 -80 30 -60 30 {}
T {dlb} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=we0 dir=in}
L 4 -80 50 -60 50 {}
T {we0} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=we1 dir=in}
L 4 -80 70 -60 70 {}
T {we1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=we2 dir=in}
L 4 -80 90 -60 90 {}
T {we2} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=we3 dir=in}
L 4 -80 110 -60 110 {}
T {we3} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=we4 dir=in}
L 4 -80 130 -60 130 {}
T {we4} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=we5 dir=in}
L 4 -80 150 -60 150 {}
T {we5} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=we6 dir=in}
L 4 -80 170 -60 170 {}
T {we6} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=we7 dir=in}
L 4 -80 190 -60 190 {}
T {we7} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=we8 dir=in}
L 4 -80 210 -60 210 {}
T {we8} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=we9 dir=in}
L 4 -80 230 -60 230 {}
T {we9} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=we10 dir=in}
L 4 -80 250 -60 250 {}
T {we10} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=we11 dir=in}
L 4 -80 270 -60 270 {}
T {we11} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=we12 dir=in}
L 4 -80 290 -60 290 {}
T {we12} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=we13 dir=in}
L 4 -80 310 -60 310 {}
T {we13} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=we14 dir=in}
L 4 -80 330 -60 330 {}
T {we14} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=we15 dir=in}
L 4 -80 350 -60 350 {}
T {we15} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=sel0 dir=in}
L 4 -80 370 -60 370 {}
T {sel0} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=sel1 dir=in}
L 4 -80 390 -60 390 {}
T {sel1} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=sel2 dir=in}
L 4 -80 410 -60 410 {}
T {sel2} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=sel3 dir=in}
L 4 -80 430 -60 430 {}
T {sel3} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=sel4 dir=in}
L 4 -80 450 -60 450 {}
T {sel4} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=sel5 dir=in}
L 4 -80 470 -60 470 {}
T {sel5} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=sel6 dir=in}
L 4 -80 490 -60 490 {}
T {sel6} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=sel7 dir=in}
L 4 -80 510 -60 510 {}
T {sel7} -55 504 0 0 0.15 0.15 {}
B 5 -82.5 527.5 -77.5 532.5 {name=sel8 dir=in}
L 4 -80 530 -60 530 {}
T {sel8} -55 524 0 0 0.15 0.15 {}
B 5 -82.5 547.5 -77.5 552.5 {name=sel9 dir=in}
L 4 -80 550 -60 550 {}
T {sel9} -55 544 0 0 0.15 0.15 {}
B 5 -82.5 567.5 -77.5 572.5 {name=sel10 dir=in}
L 4 -80 570 -60 570 {}
T {sel10} -55 564 0 0 0.15 0.15 {}
B 5 -82.5 587.5 -77.5 592.5 {name=sel11 dir=in}
L 4 -80 590 -60 590 {}
T {sel11} -55 584 0 0 0.15 0.15 {}
B 5 -82.5 607.5 -77.5 612.5 {name=sel12 dir=in}
L 4 -80 610 -60 610 {}
T {sel12} -55 604 0 0 0.15 0.15 {}
B 5 -82.5 627.5 -77.5 632.5 {name=sel13 dir=in}
L 4 -80 630 -60 630 {}
T {sel13} -55 624 0 0 0.15 0.15 {}
B 5 -82.5 647.5 -77.5 652.5 {name=sel14 dir=in}
L 4 -80 650 -60 650 {}
T {sel14} -55 644 0 0 0.15 0.15 {}
B 5 -82.5 667.5 -77.5 672.5 {name=sel15 dir=in}
L 4 -80 670 -60 670 {}
T {sel15} -55 664 0 0 0.15 0.15 {}
B 5 -82.5 687.5 -77.5 692.5 {name=selb0 dir=in}
L 4 -80 690 -60 690 {}
T {selb0} -55 684 0 0 0.15 0.15 {}
B 5 -82.5 707.5 -77.5 712.5 {name=selb1 dir=in}
L 4 -80 710 -60 710 {}
T {selb1} -55 704 0 0 0.15 0.15 {}
B 5 -82.5 727.5 -77.5 732.5 {name=selb2 dir=in}
L 4 -80 730 -60 730 {}
T {selb2} -55 724 0 0 0.15 0.15 {}
B 5 -82.5 747.5 -77.5 752.5 {name=selb3 dir=in}
L 4 -80 750 -60 750 {}
T {selb3} -55 744 0 0 0.15 0.15 {}
B 5 -82.5 767.5 -77.5 772.5 {name=selb4 dir=in}
L 4 -80 770 -60 770 {}
T {selb4} -55 764 0 0 0.15 0.15 {}
B 5 -82.5 787.5 -77.5 792.5 {name=selb5 dir=in}
L 4 -80 790 -60 790 {}
T {selb5} -55 784 0 0 0.15 0.15 {}
B 5 -82.5 807.5 -77.5 812.5 {name=selb6 dir=in}
L 4 -80 810 -60 810 {}
T {selb6} -55 804 0 0 0.15 0.15 {}
B 5 -82.5 827.5 -77.5 832.5 {name=selb7 dir=in}
L 4 -80 830 -60 830 {}
T {selb7} -55 824 0 0 0.15 0.15 {}
B 5 -82.5 847.5 -77.5 852.5 {name=selb8 dir=in}
L 4 -80 850 -60 850 {}
T {selb8} -55 844 0 0 0.15 0.15 {}
B 5 -82.5 867.5 -77.5 872.5 {name=selb9 dir=in}
L 4 -80 870 -60 870 {}
T {selb9} -55 864 0 0 0.15 0.15 {}
B 5 -82.5 887.5 -77.5 892.5 {name=selb10 dir=in}
L 4 -80 890 -60 890 {}
T {selb10} -55 884 0 0 0.15 0.15 {}
B 5 -82.5 907.5 -77.5 912.5 {name=selb11 dir=in}
L 4 -80 910 -60 910 {}
T {selb11} -55 904 0 0 0.15 0.15 {}
B 5 -82.5 927.5 -77.5 932.5 {name=selb12 dir=in}
L 4 -80 930 -60 930 {}
T {selb12} -55 924 0 0 0.15 0.15 {}
B 5 -82.5 947.5 -77.5 952.5 {name=selb13 dir=in}
L 4 -80 950 -60 950 {}
T {selb13} -55 944 0 0 0.15 0.15 {}
B 5 -82.5 967.5 -77.5 972.5 {name=selb14 dir=in}
L 4 -80 970 -60 970 {}
T {selb14} -55 964 0 0 0.15 0.15 {}
B 5 -82.5 987.5 -77.5 992.5 {name=selb15 dir=in}
L 4 -80 990 -60 990 {}
T {selb15} -55 984 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=col dir=out}
L 4 80 10 60 10 {}
T {col} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 80 30 60 30 {}
T {vdd} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 80 50 60 50 {}
T {vss} 55 44 0 1 0.15 0.15 {}
