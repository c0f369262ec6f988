* dll_cp: charge pump with adjustable up/down currents. Bias diodes take the reference currents
* (ibp sunk from vbp, ibn sourced into vbn) and set Vadd_bias / Vrmv_bias; fine = 1 cell (0.5 uA at a
* 1 uA reference), coarse (crs = 1) adds 15 cells (8 uA in all; 31 overshot: the replica bias lags a fast vctl ramp).
* The add/rmv pulse width sets the charge. Idle current is steered into vrep (a replica of vctl); each
* steering pair gets its 'off' gate one inverter after its 'on' gate (make before break: n1/n2 never float).
.subckt dll_cp add rmv crs vbp vbn vctl vrep vdd vss
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=2
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=2
xdp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=5 nf=1 m=4
xdn vss vbn vss vss sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 m=4
xia add addb vdd vss dll_inv
xia2 addb addf vdd vss dll_inv
xir1 rmv rmvb vdd vss dll_inv
xir2 rmvb rmvf vdd vss dll_inv
xir3 rmvf rmvd vdd vss dll_inv
xf addb addf rmvf rmvd vbp vbn vctl vrep vdd vss dll_cpcell mu=1
xac add crs vdd addc vdd vss dll_and3
xiac addc addcb vdd vss dll_invm mu=8
xiac2 addcb addcf vdd vss dll_invm mu=3
xrc rmv crs vdd rmvc0 vdd vss dll_and3
xirc1 rmvc0 rmvcb vdd vss dll_invm mu=3
xirc2 rmvcb rmvc vdd vss dll_invm mu=8
xirc3 rmvc rmvcd vdd vss dll_invm mu=3
xc addcb addcf rmvc rmvcd vbp vbn vctl vrep vdd vss dll_cpcell mu=15
.ends
