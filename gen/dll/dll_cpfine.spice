* dll_cpfine: the fine pump pair, dll_cpcell with M1 and M2 each two devices in series (W 0.42 L 0.5, the
* bias diodes' length): about half a unit, 0.25 uA at a 1 uA reference, up and down alike. A smaller fine
* step lowers the bang-bang limit cycle that the chain's replica-bias lag stretches (1.8 ps pp of tauC at
* ss_m20 with a full unit). (Single L = 1 um devices gave up : down = 1 : 2-4, and the loop settled 24 ps
* off at ff_85 on that asymmetry.)
.subckt dll_cpfine addb add rmv rmvb vbp vbn vctl vrep vdd vss
xm1a n1a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
xm1b n1 vbp n1a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
xm3 vctl addb n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m=1
xm4 vrep add n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m=1
xm2a n2a vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
xm2b n2 vbn n2a vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
xm5 vctl rmv n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xm6 vrep rmvb n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
