* dll_pbias: pump reference current without an external source. A long nfet (gate at vdd) sinks the
* reference from the pump's vbp diode; a pfet mirror (the vbp diode's size) sources the same current
* into the vbn diode, so the up and down currents come from one reference.
.subckt dll_pbias vbp vbn vdd vss
xr vbp vdd vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 m=1
xm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=2
.ends
