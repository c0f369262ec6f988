v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 830 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
T {clk} -55 4 0 0 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=csb dir=in}
L 4 60 30 80 30 {}
T {csb} 55 24 0 1 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=web dir=in}
L 4 -80 50 -60 50 {}
T {web} -55 44 0 0 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=addr0 dir=in}
L 4 60 70 80 70 {}
T {addr0} 55 64 0 1 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=addr1 dir=in}
L 4 -80 90 -60 90 {}
T {addr1} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=addr2 dir=in}
L 4 60 110 80 110 {}
T {addr2} 55 104 0 1 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=addr3 dir=in}
L 4 -80 130 -60 130 {}
T {addr3} -55 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=din0 dir=in}
L 4 60 150 80 150 {}
T {din0} 55 144 0 1 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=din1 dir=in}
L 4 -80 170 -60 170 {}
T {din1} -55 164 0 0 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=din2 dir=in}
L 4 60 190 80 190 {}
T {din2} 55 184 0 1 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=din3 dir=in}
L 4 -80 210 -60 210 {}
T {din3} -55 204 0 0 0.2 0.2 {}
B 5 77.5 227.5 82.5 232.5 {name=din4 dir=in}
L 4 60 230 80 230 {}
T {din4} 55 224 0 1 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=din5 dir=in}
L 4 -80 250 -60 250 {}
T {din5} -55 244 0 0 0.2 0.2 {}
B 5 77.5 267.5 82.5 272.5 {name=din6 dir=in}
L 4 60 270 80 270 {}
T {din6} 55 264 0 1 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=din7 dir=in}
L 4 -80 290 -60 290 {}
T {din7} -55 284 0 0 0.2 0.2 {}
B 5 77.5 307.5 82.5 312.5 {name=din8 dir=in}
L 4 60 310 80 310 {}
T {din8} 55 304 0 1 0 0.2 0.2 {}
B 5 -82.5 327.5 -77.5 332.5 {name=din9 dir=in}
L 4 -80 330 -60 330 {}
T {din9} -55 324 0 0 0.2 0.2 {}
B 5 77.5 347.5 82.5 352.5 {name=din10 dir=in}
L 4 60 350 80 350 {}
T {din10} 55 344 0 1 0 0.2 0.2 {}
B 5 -82.5 367.5 -77.5 372.5 {name=din11 dir=in}
L 4 -80 370 -60 370 {}
T {din11} -55 364 0 0 0.2 0.2 {}
B 5 77.5 387.5 82.5 392.5 {name=din12 dir=in}
L 4 60 390 80 390 {}
T {din12} 55 384 0 1 0 0.2 0.2 {}
B 5 -82.5 407.5 -77.5 412.5 {name=din13 dir=in}
L 4 -80 410 -60 410 {}
T {din13} -55 404 0 0 0.2 0.2 {}
B 5 77.5 427.5 82.5 432.5 {name=din14 dir=in}
L 4 60 430 80 430 {}
T {din14} 55 424 0 1 0 0.2 0.2 {}
B 5 -82.5 447.5 -77.5 452.5 {name=din15 dir=in}
L 4 -80 450 -60 450 {}
T {din15} -55 444 0 0 0.2 0.2 {}
B 5 77.5 467.5 82.5 472.5 {name=dout0 dir=out}
L 4 60 470 80 470 {}
T {dout0} 55 464 0 1 0 0.2 0.2 {}
B 5 -82.5 487.5 -77.5 492.5 {name=dout1 dir=out}
L 4 -80 490 -60 490 {}
T {dout1} -55 484 0 0 0.2 0.2 {}
B 5 77.5 507.5 82.5 512.5 {name=dout2 dir=out}
L 4 60 510 80 510 {}
T {dout2} 55 504 0 1 0 0.2 0.2 {}
B 5 -82.5 527.5 -77.5 532.5 {name=dout3 dir=out}
L 4 -80 530 -60 530 {}
T {dout3} -55 524 0 0 0.2 0.2 {}
B 5 77.5 547.5 82.5 552.5 {name=dout4 dir=out}
L 4 60 550 80 550 {}
T {dout4} 55 544 0 1 0 0.2 0.2 {}
B 5 -82.5 567.5 -77.5 572.5 {name=dout5 dir=out}
L 4 -80 570 -60 570 {}
T {dout5} -55 564 0 0 0.2 0.2 {}
B 5 77.5 587.5 82.5 592.5 {name=dout6 dir=out}
L 4 60 590 80 590 {}
T {dout6} 55 584 0 1 0 0.2 0.2 {}
B 5 -82.5 607.5 -77.5 612.5 {name=dout7 dir=out}
L 4 -80 610 -60 610 {}
T {dout7} -55 604 0 0 0.2 0.2 {}
B 5 77.5 627.5 82.5 632.5 {name=dout8 dir=out}
L 4 60 630 80 630 {}
T {dout8} 55 624 0 1 0 0.2 0.2 {}
B 5 -82.5 647.5 -77.5 652.5 {name=dout9 dir=out}
L 4 -80 650 -60 650 {}
T {dout9} -55 644 0 0 0.2 0.2 {}
B 5 77.5 667.5 82.5 672.5 {name=dout10 dir=out}
L 4 60 670 80 670 {}
T {dout10} 55 664 0 1 0 0.2 0.2 {}
B 5 -82.5 687.5 -77.5 692.5 {name=dout11 dir=out}
L 4 -80 690 -60 690 {}
T {dout11} -55 684 0 0 0.2 0.2 {}
B 5 77.5 707.5 82.5 712.5 {name=dout12 dir=out}
L 4 60 710 80 710 {}
T {dout12} 55 704 0 1 0 0.2 0.2 {}
B 5 -82.5 727.5 -77.5 732.5 {name=dout13 dir=out}
L 4 -80 730 -60 730 {}
T {dout13} -55 724 0 0 0.2 0.2 {}
B 5 77.5 747.5 82.5 752.5 {name=dout14 dir=out}
L 4 60 750 80 750 {}
T {dout14} 55 744 0 1 0 0.2 0.2 {}
B 5 -82.5 767.5 -77.5 772.5 {name=dout15 dir=out}
L 4 -80 770 -60 770 {}
T {dout15} -55 764 0 0 0.2 0.2 {}
B 5 77.5 787.5 82.5 792.5 {name=vdd dir=inout}
L 4 60 790 80 790 {}
T {vdd} 55 784 0 1 0 0.2 0.2 {}
B 5 -82.5 807.5 -77.5 812.5 {name=vss dir=inout}
L 4 -80 810 -60 810 {}
T {vss} -55 804 0 0 0.2 0.2 {}
T {sram16x16} -50 840 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
