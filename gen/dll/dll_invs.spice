* dll_invs: slow inverter (L = 0.5 um) for the decision-strobe delay line
.subckt dll_invs a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 m=1
.ends
