* dll_loopcap: loop capacitor, pfet_01v8_lvt MOS cap from Vctl (gate) to VDD (source, drain, n-well);
* 9 x 5 um x 5 um = 225 um2 of gate, about 1 pF at the lock voltages.
.subckt dll_loopcap vctl vdd
xc vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=5 nf=1 m=9
.ends
