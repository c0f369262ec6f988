* dll_nor2: y = !(a | b)
.subckt dll_nor2 a b y vdd vss
xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
xpb y b s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
