* dll_clamp: start-up reset of vctl to the fast end of the delay range. While rst is high two switches
* connect a poly-resistor divider (xhigh_po, about 6k / 3k) across the supply with its tap on vctl:
* vctl settles near 0.45 V from either rail whatever the corner (a resistor ratio), and no current
* flows once rst is low. (A diode-connected nfet_lvt gave 0.49-0.58 V, above the ss_m20 lock point
* 0.54 V; vctl = 0 stops the replica bias and the chain.)
.subckt dll_clamp rst vctl vdd vss
xi rst rstb vdd vss dll_inv
xsp na rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xr1 na vctl vss sky130_fd_pr__res_xhigh_po_0p69 L=2.4 mult=1 m=1
xr2 vctl nb vss sky130_fd_pr__res_xhigh_po_0p69 L=1.2 mult=1 m=1
xsn nb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
