* l2f.spice: low-swing differential (Vctl..VDD) to full-swing converter, SKY130, 1.4 V
* ports: inp inn out vdd vss     out follows inp (full swing, rail to rail)
* rev 4: differential amplifier with a current-mirror load, then one inverter (no self-biased node that
* drifts with clocking: rev 3's DCVS source node charged from ~0.1 to 0.35-0.57 V within ~20 ns of clocking
* and its tap -> output delay grew to ~440-460 ps).
*   n1 (gate inp) pulls o down, n2 (gate inn) feeds the diode-connected pfet pd, whose mirror pm pulls o up:
*   inp high -> o low -> out high. nfet_01v8_lvt inputs W 0.84 (tap load as rev 3).
*   tail nt: nfet_01v8 W 0.6 L 0.5, gate at VDD (no bias port; its current, ~15-35 uA, sets the speed).
*   out = inverter(o): o's low level is the tail node s (~0.2-0.4 V, the tail nfet in triode), so the
*   inverter has a small nfet (0.42) and a wide pfet (1.26) to centre its threshold (duty cycle).
.subckt l2f inp inn out vdd vss
xn1 o inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xn2 d inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xpd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 m=1
xpm o d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 m=1
xnt s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 nf=1 m=1
xin out o vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xip out o vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 m=1
.ends l2f
