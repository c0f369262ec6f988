* l2f.spice: low-swing differential (Vctl..VDD) to full-swing converter, SKY130, 1.4 V
* ports: inp inn out vdd vss     out follows inp (full swing, rail to rail)
* Topology: differential cascode-voltage-switch (DCVS) latch with nfet inputs on a shared, self-biased
* source node s, plus pfet_01v8_lvt input pull-ups; one output inverter.
*   n1 (gate inp) pulls o down, n2 (gate inn) pulls ob down; p1/p2 cross-coupled pull-ups; p3 (gate inp)
*   and p4 (gate inn) pull o / ob up directly when their input is at the low level (cut off at VDD), so
*   the rising node does not wait for the cross-coupled pair alone, and the falling node sees no
*   input-pfet contention.
*   s: common source of n1/n2, discharged by a long nfet nb (gate vdd) and held by a MOS capacitor cs.
*   s settles where the nfet whose gate is at Vctl just conducts nb's current (s ~ Vctl - Vth), so the
*   low-level input is cut off at every Vctl (0.50..0.99 V); static current = nb's current only (4-8 uA).
*   out = inverter(o), lvt pull-up (o's low level is s, ~0.2-0.4 V, not 0).
* rev 2 (tff_clk_q): n1/n2 nfet_01v8_lvt W 1.5 (was regular 1.0), p3/p4 W 1.5 (was 2.5), output pfet
* W 3.0 (was 1.0): faster rising output; costs crowbar current in the output inverter (o's low level = s).
* rev 3 (gen/stage): on a real clock tap rev 2 loaded the tap with ~7 fF (about ten cell inputs): the clock
* swing collapsed and the output never fell. n1/n2 W 0.84, p3/p4 W 0.42 (tap load ~1.5 cell inputs), output
* inverter nfet 1.68 / pfet 1.0 (low threshold: o rises slowly, so a low threshold ends the clock's high phase
* earlier; 3.0 um pfet made the falling output ~400 ps late), cross-coupled p1/p2 pfet_01v8_lvt 0.42/0.35 (regular
* pfets, Vth ~1 V at ss, left o rising so slowly that the clock's low phase shrank to ~150-200 ps in a chain and the
* TFF missed 3 of 20 toggles in a tt Monte Carlo; with lvt p1/p2 and the 1.5/0.84 inverter still 1 of 20).
.subckt l2f inp inn out vdd vss
xn1 o inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xn2 ob inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xnb s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 m=1
xcs vdd s vdd vdd sky130_fd_pr__pfet_01v8 W=16.0 L=2.0 nf=1 m=1
xp1 o ob vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xp2 ob o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xp3 o inp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xp4 ob inn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xin out o vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 m=1
xip out o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 nf=1 m=1
.ends l2f
