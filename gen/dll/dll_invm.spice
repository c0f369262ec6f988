* dll_invm: inverter of mu parallel units (buffer)
.subckt dll_invm a y vdd vss mu=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m={mu}
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
.ends
