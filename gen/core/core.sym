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
L 4 -60 790 60 790 {}
L 4 -60 -10 -60 790 {}
L 4 60 -10 60 790 {}
T {core} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ck_in dir=in}
L 4 -80 10 -60 10 {}
T {ck_in} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=rst dir=in}
L 4 -80 30 -60 30 {}
T {rst} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=gen_en dir=in}
L 4 -80 50 -60 50 {}
T {gen_en} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vctl dir=in}
L 4 -80 70 -60 70 {}
T {vctl} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=trim0 dir=in}
L 4 -80 90 -60 90 {}
T {trim0} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=trim1 dir=in}
L 4 -80 110 -60 110 {}
T {trim1} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=trim2 dir=in}
L 4 -80 130 -60 130 {}
T {trim2} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=load_data0 dir=in}
L 4 -80 150 -60 150 {}
T {load_data0} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=load_data1 dir=in}
L 4 -80 170 -60 170 {}
T {load_data1} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=load_data2 dir=in}
L 4 -80 190 -60 190 {}
T {load_data2} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=load_data3 dir=in}
L 4 -80 210 -60 210 {}
T {load_data3} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=load_data4 dir=in}
L 4 -80 230 -60 230 {}
T {load_data4} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=load_data5 dir=in}
L 4 -80 250 -60 250 {}
T {load_data5} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=load_data6 dir=in}
L 4 -80 270 -60 270 {}
T {load_data6} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=load_data7 dir=in}
L 4 -80 290 -60 290 {}
T {load_data7} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=load_data8 dir=in}
L 4 -80 310 -60 310 {}
T {load_data8} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=load_data9 dir=in}
L 4 -80 330 -60 330 {}
T {load_data9} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=load_data10 dir=in}
L 4 -80 350 -60 350 {}
T {load_data10} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=load_data11 dir=in}
L 4 -80 370 -60 370 {}
T {load_data11} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=load_data12 dir=in}
L 4 -80 390 -60 390 {}
T {load_data12} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=load_data13 dir=in}
L 4 -80 410 -60 410 {}
T {load_data13} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=load_data14 dir=in}
L 4 -80 430 -60 430 {}
T {load_data14} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=load_data15 dir=in}
L 4 -80 450 -60 450 {}
T {load_data15} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=load_we0 dir=in}
L 4 -80 470 -60 470 {}
T {load_we0} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=load_we1 dir=in}
L 4 -80 490 -60 490 {}
T {load_we1} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=load_we2 dir=in}
L 4 -80 510 -60 510 {}
T {load_we2} -55 504 0 0 0.15 0.15 {}
B 5 -82.5 527.5 -77.5 532.5 {name=load_we3 dir=in}
L 4 -80 530 -60 530 {}
T {load_we3} -55 524 0 0 0.15 0.15 {}
B 5 -82.5 547.5 -77.5 552.5 {name=load_we4 dir=in}
L 4 -80 550 -60 550 {}
T {load_we4} -55 544 0 0 0.15 0.15 {}
B 5 -82.5 567.5 -77.5 572.5 {name=load_we5 dir=in}
L 4 -80 570 -60 570 {}
T {load_we5} -55 564 0 0 0.15 0.15 {}
B 5 -82.5 587.5 -77.5 592.5 {name=load_we6 dir=in}
L 4 -80 590 -60 590 {}
T {load_we6} -55 584 0 0 0.15 0.15 {}
B 5 -82.5 607.5 -77.5 612.5 {name=load_we7 dir=in}
L 4 -80 610 -60 610 {}
T {load_we7} -55 604 0 0 0.15 0.15 {}
B 5 -82.5 627.5 -77.5 632.5 {name=load_we8 dir=in}
L 4 -80 630 -60 630 {}
T {load_we8} -55 624 0 0 0.15 0.15 {}
B 5 -82.5 647.5 -77.5 652.5 {name=load_we9 dir=in}
L 4 -80 650 -60 650 {}
T {load_we9} -55 644 0 0 0.15 0.15 {}
B 5 -82.5 667.5 -77.5 672.5 {name=load_we10 dir=in}
L 4 -80 670 -60 670 {}
T {load_we10} -55 664 0 0 0.15 0.15 {}
B 5 -82.5 687.5 -77.5 692.5 {name=load_we11 dir=in}
L 4 -80 690 -60 690 {}
T {load_we11} -55 684 0 0 0.15 0.15 {}
B 5 -82.5 707.5 -77.5 712.5 {name=load_we12 dir=in}
L 4 -80 710 -60 710 {}
T {load_we12} -55 704 0 0 0.15 0.15 {}
B 5 -82.5 727.5 -77.5 732.5 {name=load_we13 dir=in}
L 4 -80 730 -60 730 {}
T {load_we13} -55 724 0 0 0.15 0.15 {}
B 5 -82.5 747.5 -77.5 752.5 {name=load_we14 dir=in}
L 4 -80 750 -60 750 {}
T {load_we14} -55 744 0 0 0.15 0.15 {}
B 5 -82.5 767.5 -77.5 772.5 {name=load_we15 dir=in}
L 4 -80 770 -60 770 {}
T {load_we15} -55 764 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=out_p dir=out}
L 4 80 10 60 10 {}
T {out_p} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=out_n dir=out}
L 4 80 30 60 30 {}
T {out_n} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=tap0_p dir=out}
L 4 80 50 60 50 {}
T {tap0_p} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=tap0_n dir=out}
L 4 80 70 60 70 {}
T {tap0_n} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=tap4_p dir=out}
L 4 80 90 60 90 {}
T {tap4_p} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=tap4_n dir=out}
L 4 80 110 60 110 {}
T {tap4_n} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=tap16_p dir=out}
L 4 80 130 60 130 {}
T {tap16_p} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=tap16_n dir=out}
L 4 80 150 60 150 {}
T {tap16_n} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=vdda dir=inout}
L 4 80 170 60 170 {}
T {vdda} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=vddc dir=inout}
L 4 80 190 60 190 {}
T {vddc} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=vddd dir=inout}
L 4 80 210 60 210 {}
T {vddd} 55 204 0 1 0.15 0.15 {}
B 5 77.5 227.5 82.5 232.5 {name=vddo dir=inout}
L 4 80 230 60 230 {}
T {vddo} 55 224 0 1 0.15 0.15 {}
B 5 77.5 247.5 82.5 252.5 {name=vss dir=inout}
L 4 80 250 60 250 {}
T {vss} 55 244 0 1 0.15 0.15 {}
