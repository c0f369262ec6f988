* dll_nand2: y = !(a & b)
.subckt dll_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xna y a s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
