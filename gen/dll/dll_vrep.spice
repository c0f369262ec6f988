* dll_vrep: a copy of vctl that can take the pump's steered current (the node the idle pump current flows
* into). It is the replica half-cell of dcell_bias (input nfet on, tail at the chain's vbn, pfet loads: a
* diode and one gated by vctl): the replica bias loop sets vbn so that this node sits at vctl, the
* delay cell's low level. Sized at a quarter of a dcell half (dcell 9e8664d: tail 2.4, loads 1.6; here 0.6 and
* 0.42) for ~1/4 of a cell's current; its diode load (~1/gm) keeps the pump's idle up - down current to mV.
.subckt dll_vrep vctl vbn vrep vdd vss
xr1 vrep vdd rt vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
xrt rt vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 m=1
xl1 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
xl2 vrep vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
