* dll_cp: charge pump with adjustable up/down currents. Bias diodes take the reference currents
* (ibp sunk from vbp, ibn sourced into vbn) and set Vadd_bias / Vrmv_bias; one unit = 0.5 uA at a 1 uA
* reference. fine = half a unit (dll_cpfine) on add/rmv; medium: 4 more units on add/rmv while med = 1; coarse: 15 units that
* only add while addp is high and 45 more while addq is high (the DLL's strobed 'far' and 'very far' decisions).
* The coarse banks' rmv pair is held off by a tie pair (tlo/thi: signal nets, not rails, on the gates).
* The add/rmv strobe width (~1 ns) sets the charge. Idle current is steered into vrep (a replica of vctl);
* each steering pair gets its 'off' gate one inverter after its 'on' gate (make before break: n1/n2 never float).
.subckt dll_cp add rmv addp addq med vbp vbn vctl vrep vdd vss
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=2
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=2
xdp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=5 nf=1 m=4
xdn vss vbn vss vss sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 m=4
xia add addb vdd vss dll_inv
xia2 addb addf vdd vss dll_inv
xir1 rmv rmvb vdd vss dll_inv
xir2 rmvb rmvf vdd vss dll_inv
xir3 rmvf rmvd vdd vss dll_inv
xf addb addf rmvf rmvd vbp vbn vctl vrep vdd vss dll_cpfine
xam add med vdd addm vdd vss dll_and3
xiam addm addmb vdd vss dll_invm mu=2
xiam2 addmb addmf vdd vss dll_inv
xrm rmv med vdd rmvm0 vdd vss dll_and3
xirm1 rmvm0 rmvmb vdd vss dll_inv
xirm2 rmvmb rmvm vdd vss dll_invm mu=2
xirm3 rmvm rmvmd vdd vss dll_inv
xm addmb addmf rmvm rmvmd vbp vbn vctl vrep vdd vss dll_cpcell mu=4
xtl vdd tlo vdd vss dll_inv
xth tlo thi vdd vss dll_inv
xqa addp addab vdd vss dll_invm mu=4
xqa2 addab addaf vdd vss dll_invm mu=2
xca addab addaf tlo thi vbp vbn vctl vrep vdd vss dll_cpcell mu=15
xip1 addq addqb vdd vss dll_invm mu=2
xip2 addqb addqf vdd vss dll_invm mu=6
xiac addqf addcb vdd vss dll_invm mu=12
xiac2 addcb addcf vdd vss dll_invm mu=3
xc addcb addcf tlo thi vbp vbn vctl vrep vdd vss dll_cpcell mu=45
.ends
