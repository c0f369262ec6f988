* dll_loopcap: loop capacitor in two parts, each 9 x 5 um x 5 um = 225 um2 of gate: a pfet_01v8_lvt MOS cap
* from Vctl (gate) to VDD (source, drain, n-well; supply rejection) and an nfet_01v8_lvt MOS cap from Vctl
* to VSS, which is in inversion where the pfet part nears its collapse (Vctl above ~0.8 V).
.subckt dll_loopcap vctl vdd vss
xc vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=5 nf=1 m=9
xn vss vctl vss vss sky130_fd_pr__nfet_01v8_lvt L=5 W=5 nf=1 m=9
.ends
