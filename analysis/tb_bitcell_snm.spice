* tb_bitcell_snm: read and hold static noise margin of the 6T cell (analysis/bitcell.spice), butterfly
* method in 45-degree rotated coordinates (Seevinck): the loop is broken into its two half-cells
* (separate instances, so mismatch acts on each device) and a sweep of the rotated coordinate u forces
* x - y = sqrt(2) u on each half (x = q, y = qb); v = (x + y)/sqrt(2) on each curve. The largest square
* in a lobe has side max|v1 - v2|/sqrt(2); SNM = smaller lobe.
* Read: word line and both bitlines at vdd.  Hold: word line at 0.
* Sizing params wpd lpd wpg lpg wpu lpu (um) come from the runner (Job params); none is set here,
* because a later .param would override the runner's.
.include bitcell.spice
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vu u 0 0
* half a: inverter input in1 = q (x), output out1 = qb (y)
xa in1 out1 bl wl vdd 0 sram_half wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
bin1 in1 0 v = v(out1) + 1.41421356*v(u)
* half b: inverter input in2 = qb (y), output out2 = q (x)
xb in2 out2 bl wl vdd 0 sram_half wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
bin2 in2 0 v = v(out2) - 1.41421356*v(u)
.control
  let umax = vdd / 1.41421356
  let umin = 0 - umax
  * read SNM
  alter vwl dc = $&vdd
  dc vu $&umin $&umax 1m
  let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 1.41421356
  let lobe_a = vecmax(d) / 1.41421356
  let lobe_b = vecmax(-d) / 1.41421356
  let snm_read = min(lobe_a, lobe_b)
  echo snm_read_a = $&lobe_a
  echo snm_read_b = $&lobe_b
  echo snm_read = $&snm_read
  * hold SNM
  alter vwl dc = 0
  dc vu $&umin $&umax 1m
  let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 1.41421356
  let lobe_a = vecmax(d) / 1.41421356
  let lobe_b = vecmax(-d) / 1.41421356
  let snm_hold = min(lobe_a, lobe_b)
  echo snm_hold = $&snm_hold
.endc
.end
