* diffcell.spice: symmetric-load differential delay cell (Maneatis), SKY130 lvt, L = 0.35 um
* ports: inp inn outp outn vbn vbp vdd vss
*   nfet_01v8_lvt pair (W=wpair), nfet tail (W=wt, L=lt) biased by vbn,
*   pfet_01v8_lvt symmetric load on each output: diode pfet + equal pfet with gate at vbp (W=wl each)
*   outp follows inp (inp drives the pair device on outn).  Low level = vbp (set by replica bias).
.subckt diffcell inp inn outp outn vbn vbp vdd vss wpair=1 wl=1 wt=1 lt=0.35 lp=0.35
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W={wpair} L={lp} nf=1 m=1
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W={wpair} L={lp} nf=1 m=1
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={wt} L={lt} nf=1 m=1
xl1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
xl2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
xl3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
xl4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
.ends diffcell

* replica half cell + amplifier: sets vbn so that the replica output (pair device fully on,
* gate at vdd) sits at vbp, i.e. the cell low level = vbp and the swing = vdd - vbp.
* The amplifier is an ideal, clipped behavioural source with gain 200 (exploration only); the replica devices are real.
.subckt replica vbn vbp vdd vss wpair=1 wl=1 wt=1 lt=0.35 lp=0.35
xr1 rep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt W={wpair} L={lp} nf=1 m=1
xrt rtail vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={wt} L={lt} nf=1 m=1
xrl1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
xrl2 rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={lp} nf=1 m=1
bamp vbnr vss v = max(0, min(v(vdd), 0.6 + 200*(v(rep) - v(vbp))))
* dominant pole (and the vbn decoupling a real bias line gets): 100k x 1 pF
rf vbnr vbn 100k
cf vbn vss 1p
.ends replica
