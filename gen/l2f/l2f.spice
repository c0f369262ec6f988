* l2f.spice: low-swing differential (Vctl..VDD) to full-swing converter, SKY130, 1.4 V
* ports: inp inn out vdd vss     out follows inp (full swing high, low = the tail node s, ~0-0.3 V)
* rev 5: the differential amplifier's mirror side is the output, no inverter (rev 4 had the inverter after the
* pair's drain o: its regular pfet had ~0.2-0.3 V overdrive at ss/-20C and took ~70-90 ps of the tap -> q path).
*   n1 (gate inn) pulls out down; n2 (gate inp) feeds the diode-connected pfet pd whose mirror pm pulls out up:
*   inp rising -> n1 off, pm on -> out rises (the TFF's active edge) at ~3x the tail current: the mirror is
*   1:2.9 (pd 0.42, pm 1.2, pfet_01v8_lvt L 0.35). With inp high out sits at VDD (pm in triode, no current);
*   with inp low pm is off: static current = the tail current either way, the ratio costs none.
*   The ratio also moves the switching point ahead of the tap's 0-crossing (a fixed latency, like the delay).
*   The falling edge is slow (n1 sinks only the tail current): the TFF uses the rising edge only.
*   nfet_01v8_lvt inputs W 0.84 L 0.15 (tap load as rev 4).
*   tail nt: nfet_01v8 W 0.42 L 0.5, gate at VDD (no bias port). out's low level is s: the TFF's clocked nfets
*   see <= 0.4 V (ff/85C) while the clock is low.
.subckt l2f inp inn out vdd vss
xn1 out inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xn2 d inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xpd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xpm out d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1 m=1
xnt s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1
.ends l2f
