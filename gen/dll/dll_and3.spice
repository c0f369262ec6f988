* dll_and3: y = a & b & c (NAND3 + inverter)
.subckt dll_and3 a b c y vdd vss
xpa yb a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xpb yb b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xpc yb c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xna yb a s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
xi yb y vdd vss dll_inv
.ends
