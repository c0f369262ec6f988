* dll_rbias: replica bias of the DLL's replica line (gen/dcell dcell_bias topology and replica sizes: a half
* cell at 2x, 5-transistor OTA with pfet lvt input) made faster: OTA tail 4x (W 1.68) and a quarter of the
* compensation cap (2 x 2 um), so vbn follows a vctl ramp within a few ns and the line's delay is the
* settled tauC; the chain's own dcell_bias (34 tails, 4 x 4 um cap) lags a ramp by 10-20 ns.
.subckt dll_rbias vbp vbn vdd vss
xmr1 rep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.2 nf=1 m=1
xmrt rtail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4.8 nf=1 m=1
xmrl1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 nf=1 m=1
xmrl2 rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 nf=1 m=1
xma0 atail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1 m=1
xma1 ax rep atail vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 m=1
xma2 vbn vbp atail vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 m=1
xma3 ax ax vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xma4 vbn ax vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xmcb vss vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
.ends
