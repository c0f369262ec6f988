* dll_clamp: start-up reset of vctl to the fast end of the delay range. While rst is high two switches
* connect a poly-resistor divider (xhigh_po, two in parallel each: about 3k / 2.3k) across the supply with its
* tap on vctl: vctl settles near 0.6 V from either rail whatever the corner (a resistor ratio; tauC ~240 ps
* there at ss_m20, less at tt and ff_85: below every corner's coarse hand-over point), and no current flows
* once rst is low. (A diode-connected nfet_lvt gave 0.49-0.58 V; vctl = 0 stops the replica bias and the chain.)
.subckt dll_clamp rst vctl vdd vss
xi rst rstb vdd vss dll_inv
xsp na rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=2
xr1 na vctl vss sky130_fd_pr__res_xhigh_po_0p69 L=2.4 mult=1 m=2
xr2 vctl nb vss sky130_fd_pr__res_xhigh_po_0p69 L=1.8 mult=1 m=2
xsn nb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=2
.ends
