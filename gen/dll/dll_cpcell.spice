* dll_cpcell: one up/down pump pair with adjustable current. M1/M2 sit at the bias gate voltages
* (Vadd_bias = vbp, Vrmv_bias = vbn, from the bias diodes in dll_cp) all the time; the series switches
* M3 (on when add = 1, gate addb) and M5 (on when rmv = 1) steer their current into / out of vctl.
* (The paper's gate-switching M1-M6 form was simulated first and was too slow for 0.5 ns decisions.)
* One unit = half a bias diode (0.5 uA at a 1 uA reference); the coarse pump is mu=31 units.
.subckt dll_cpcell addb rmv vbp vbn vctl vdd vss mu=1
xm1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m={mu}
xm3 vctl addb n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
xm2 n2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m={mu}
xm5 vctl rmv n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
.ends
