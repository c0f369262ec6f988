* tb_fo4: fanout-of-4 inverter delay with own devices (nfet_01v8 0.42/0.15, pfet_01v8 wp/0.15),
* chain x1 -> x4 -> x16 -> x64; the x4 stage (driving x16) is the FO4 stage. Param wp from the runner.
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)
.subckt inv in out vdd wp=1.26
xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 m=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
x1 a b vdd inv wp={wp}
x2 b c vdd inv wp={wp} m=4
x3 c d vdd inv wp={wp} m=16
x4 d e vdd inv wp={wp} m=64
.control
  let half = vdd / 2
  tran 2p 4.2n
  meas tran tf trig v(b) val=$&half rise=1 targ v(c) val=$&half fall=1
  meas tran tr trig v(b) val=$&half fall=1 targ v(c) val=$&half rise=1
  let fo4 = (tf + tr) / 2
  echo fo4 = $&fo4
.endc
.end
