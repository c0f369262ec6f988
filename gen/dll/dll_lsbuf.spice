* dll_lsbuf: low-swing buffer, the dcell topology (4 fingers a device) on the same replica bias (same swing),
* driven by a dcell, so a tap sees one cell input of load while the buffer drives the converter's two l2f inputs.
* Tail 2.4 um and loads 1.68 um (4 x 0.42) keep the ratio of the re-sized dcell (9e8664d: tail 2.4, loads 1.6),
* so the buffer's low level stays at vctl like the chain's (the old 4x-of-0.6 loads swung ~1.5x less).
.subckt dll_lsbuf inp inn vbn vbp outp outn vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 m=4
xl1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xl2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xl3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
xl4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=4
.ends
