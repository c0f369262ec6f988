* dll_cpcell: one up/down pump pair with adjustable current, current-steering. M1/M2 sit at the bias gate
* voltages (Vadd_bias = vbp, Vrmv_bias = vbn, from the bias diodes in dll_cp) and conduct all the time;
* M3 (gate addb, on when add = 1) steers M1's current into vctl, M4 (gate add) into vrep otherwise;
* M5 (gate rmv) pulls from vctl, M6 (gate rmvb) from vrep otherwise. vrep is a replica of vctl
* (dll_vrep), so the nodes n1/n2 stay near vctl and share no charge with it when a switch closes.
* (Rev 1 switched the sources off: n1 rose to VDD and n2 fell to 0 between decisions and dumped
* C(n1)(VDD - vctl) / C(n2) vctl into vctl at every decision, more than the 0.25 fC fine charge:
* fine up/down mismatch +36 % at 0.43 V to -94 % at 1.05 V.)
* (The paper's gate-switching M1-M6 form was simulated first and was too slow for 0.5 ns decisions.)
* One unit = half a bias diode (0.5 uA at a 1 uA reference). Device order M6, M5, M2 in the n row: the
* row generator finds a track assignment for the pump with it (not with M2, M5, M6).
.subckt dll_cpcell addb add rmv rmvb vbp vbn vctl vrep vdd vss mu=1
xm1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m={mu}
xm3 vctl addb n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
xm4 vrep add n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
xm6 vrep rmvb n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
xm5 vctl rmv n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m={mu}
xm2 n2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m={mu}
.ends
