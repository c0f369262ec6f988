* dll_ff: positive-edge TSPC flip-flop with two output inverters (metastability filter), q = d at clk rise
.subckt dll_ff d clk q vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
xn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
xi1 qb q1 vdd vss dll_inv
xi2 q1 qbf vdd vss dll_inv
xi3 qbf q vdd vss dll_inv
.ends
