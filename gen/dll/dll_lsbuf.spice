* dll_lsbuf: low-swing buffer, the dcell topology at 4x width on the same replica bias (same swing),
* driven by a dcell, so a tap sees one cell input of load while the buffer drives the converter's two l2f inputs.
.subckt dll_lsbuf inp inn vbn vbp outp outn vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
xl1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
xl2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
xl3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
xl4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
.ends
