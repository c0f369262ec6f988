v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 1010 {}
B 5 -82.5 7.5 -77.5 12.5 {name=wl0 dir=in}
L 4 -80 10 -60 10 {}
T {wl0} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=wl1 dir=in}
L 4 60 30 80 30 {}
T {wl1} 55 24 0 1 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=wl2 dir=in}
L 4 -80 50 -60 50 {}
T {wl2} -55 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=wl3 dir=in}
L 4 60 70 80 70 {}
T {wl3} 55 64 0 1 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=wl4 dir=in}
L 4 -80 90 -60 90 {}
T {wl4} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=wl5 dir=in}
L 4 60 110 80 110 {}
T {wl5} 55 104 0 1 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=wl6 dir=in}
L 4 -80 130 -60 130 {}
T {wl6} -55 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=wl7 dir=in}
L 4 60 150 80 150 {}
T {wl7} 55 144 0 1 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=wl8 dir=in}
L 4 -80 170 -60 170 {}
T {wl8} -55 164 0 0 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=wl9 dir=in}
L 4 60 190 80 190 {}
T {wl9} 55 184 0 1 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=wl10 dir=in}
L 4 -80 210 -60 210 {}
T {wl10} -55 204 0 0 0.2 0.2 {}
B 5 77.5 227.5 82.5 232.5 {name=wl11 dir=in}
L 4 60 230 80 230 {}
T {wl11} 55 224 0 1 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=wl12 dir=in}
L 4 -80 250 -60 250 {}
T {wl12} -55 244 0 0 0.2 0.2 {}
B 5 77.5 267.5 82.5 272.5 {name=wl13 dir=in}
L 4 60 270 80 270 {}
T {wl13} 55 264 0 1 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=wl14 dir=in}
L 4 -80 290 -60 290 {}
T {wl14} -55 284 0 0 0.2 0.2 {}
B 5 77.5 307.5 82.5 312.5 {name=wl15 dir=in}
L 4 60 310 80 310 {}
T {wl15} 55 304 0 1 0 0.2 0.2 {}
B 5 -82.5 327.5 -77.5 332.5 {name=bl0 dir=inout}
L 4 -80 330 -60 330 {}
T {bl0} -55 324 0 0 0.2 0.2 {}
B 5 77.5 347.5 82.5 352.5 {name=bl1 dir=inout}
L 4 60 350 80 350 {}
T {bl1} 55 344 0 1 0 0.2 0.2 {}
B 5 -82.5 367.5 -77.5 372.5 {name=bl2 dir=inout}
L 4 -80 370 -60 370 {}
T {bl2} -55 364 0 0 0.2 0.2 {}
B 5 77.5 387.5 82.5 392.5 {name=bl3 dir=inout}
L 4 60 390 80 390 {}
T {bl3} 55 384 0 1 0 0.2 0.2 {}
B 5 -82.5 407.5 -77.5 412.5 {name=bl4 dir=inout}
L 4 -80 410 -60 410 {}
T {bl4} -55 404 0 0 0.2 0.2 {}
B 5 77.5 427.5 82.5 432.5 {name=bl5 dir=inout}
L 4 60 430 80 430 {}
T {bl5} 55 424 0 1 0 0.2 0.2 {}
B 5 -82.5 447.5 -77.5 452.5 {name=bl6 dir=inout}
L 4 -80 450 -60 450 {}
T {bl6} -55 444 0 0 0.2 0.2 {}
B 5 77.5 467.5 82.5 472.5 {name=bl7 dir=inout}
L 4 60 470 80 470 {}
T {bl7} 55 464 0 1 0 0.2 0.2 {}
B 5 -82.5 487.5 -77.5 492.5 {name=bl8 dir=inout}
L 4 -80 490 -60 490 {}
T {bl8} -55 484 0 0 0.2 0.2 {}
B 5 77.5 507.5 82.5 512.5 {name=bl9 dir=inout}
L 4 60 510 80 510 {}
T {bl9} 55 504 0 1 0 0.2 0.2 {}
B 5 -82.5 527.5 -77.5 532.5 {name=bl10 dir=inout}
L 4 -80 530 -60 530 {}
T {bl10} -55 524 0 0 0.2 0.2 {}
B 5 77.5 547.5 82.5 552.5 {name=bl11 dir=inout}
L 4 60 550 80 550 {}
T {bl11} 55 544 0 1 0 0.2 0.2 {}
B 5 -82.5 567.5 -77.5 572.5 {name=bl12 dir=inout}
L 4 -80 570 -60 570 {}
T {bl12} -55 564 0 0 0.2 0.2 {}
B 5 77.5 587.5 82.5 592.5 {name=bl13 dir=inout}
L 4 60 590 80 590 {}
T {bl13} 55 584 0 1 0 0.2 0.2 {}
B 5 -82.5 607.5 -77.5 612.5 {name=bl14 dir=inout}
L 4 -80 610 -60 610 {}
T {bl14} -55 604 0 0 0.2 0.2 {}
B 5 77.5 627.5 82.5 632.5 {name=bl15 dir=inout}
L 4 60 630 80 630 {}
T {bl15} 55 624 0 1 0 0.2 0.2 {}
B 5 -82.5 647.5 -77.5 652.5 {name=blb0 dir=inout}
L 4 -80 650 -60 650 {}
T {blb0} -55 644 0 0 0.2 0.2 {}
B 5 77.5 667.5 82.5 672.5 {name=blb1 dir=inout}
L 4 60 670 80 670 {}
T {blb1} 55 664 0 1 0 0.2 0.2 {}
B 5 -82.5 687.5 -77.5 692.5 {name=blb2 dir=inout}
L 4 -80 690 -60 690 {}
T {blb2} -55 684 0 0 0.2 0.2 {}
B 5 77.5 707.5 82.5 712.5 {name=blb3 dir=inout}
L 4 60 710 80 710 {}
T {blb3} 55 704 0 1 0 0.2 0.2 {}
B 5 -82.5 727.5 -77.5 732.5 {name=blb4 dir=inout}
L 4 -80 730 -60 730 {}
T {blb4} -55 724 0 0 0.2 0.2 {}
B 5 77.5 747.5 82.5 752.5 {name=blb5 dir=inout}
L 4 60 750 80 750 {}
T {blb5} 55 744 0 1 0 0.2 0.2 {}
B 5 -82.5 767.5 -77.5 772.5 {name=blb6 dir=inout}
L 4 -80 770 -60 770 {}
T {blb6} -55 764 0 0 0.2 0.2 {}
B 5 77.5 787.5 82.5 792.5 {name=blb7 dir=inout}
L 4 60 790 80 790 {}
T {blb7} 55 784 0 1 0 0.2 0.2 {}
B 5 -82.5 807.5 -77.5 812.5 {name=blb8 dir=inout}
L 4 -80 810 -60 810 {}
T {blb8} -55 804 0 0 0.2 0.2 {}
B 5 77.5 827.5 82.5 832.5 {name=blb9 dir=inout}
L 4 60 830 80 830 {}
T {blb9} 55 824 0 1 0 0.2 0.2 {}
B 5 -82.5 847.5 -77.5 852.5 {name=blb10 dir=inout}
L 4 -80 850 -60 850 {}
T {blb10} -55 844 0 0 0.2 0.2 {}
B 5 77.5 867.5 82.5 872.5 {name=blb11 dir=inout}
L 4 60 870 80 870 {}
T {blb11} 55 864 0 1 0 0.2 0.2 {}
B 5 -82.5 887.5 -77.5 892.5 {name=blb12 dir=inout}
L 4 -80 890 -60 890 {}
T {blb12} -55 884 0 0 0.2 0.2 {}
B 5 77.5 907.5 82.5 912.5 {name=blb13 dir=inout}
L 4 60 910 80 910 {}
T {blb13} 55 904 0 1 0 0.2 0.2 {}
B 5 -82.5 927.5 -77.5 932.5 {name=blb14 dir=inout}
L 4 -80 930 -60 930 {}
T {blb14} -55 924 0 0 0.2 0.2 {}
B 5 77.5 947.5 82.5 952.5 {name=blb15 dir=inout}
L 4 60 950 80 950 {}
T {blb15} 55 944 0 1 0 0.2 0.2 {}
B 5 -82.5 967.5 -77.5 972.5 {name=vdd dir=inout}
L 4 -80 970 -60 970 {}
T {vdd} -55 964 0 0 0.2 0.2 {}
B 5 77.5 987.5 82.5 992.5 {name=vss dir=inout}
L 4 60 990 80 990 {}
T {vss} 55 984 0 1 0 0.2 0.2 {}
T {array16x16} -50 1020 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
