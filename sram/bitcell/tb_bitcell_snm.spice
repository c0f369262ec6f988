* tb_bitcell_snm: read and hold static noise margin of the 6T bitcell (sram/bitcell/bitcell.sch, netlisted
* by xschem into build/netlist/bitcell.spice; run `python -m sram.bitcell.measure`, which netlists first).
* Butterfly in 45-degree rotated coordinates (Seevinck): the loop is broken into the cell's two half-cells
* (sram_half, separate instances so mismatch acts on every device); a sweep of u forces x - y = sqrt(2) u
* on each half (x = q, y = qb), v = (x + y)/sqrt(2).  Square side in a lobe = max|v1 - v2|/sqrt(2);
* SNM = the smaller lobe.  The two B-sources are bench-only ideal elements (the cell is transistors only).
* Read: word line and both bitlines at vdd.  Hold: word line at 0.
* Also prints the butterfly (q, qb) of each half at 57 points for the datasheet plot.
.include ../../build/netlist/bitcell.spice
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vu u 0 0
* half a: input in1 = q (x), output out1 = qb (y)
xa in1 out1 bl wl vdd 0 sram_half
bin1 in1 0 v = v(out1) + 1.41421356*v(u)
* half b: input in2 = qb (y), output out2 = q (x)
xb in2 out2 bl wl vdd 0 sram_half
bin2 in2 0 v = v(out2) - 1.41421356*v(u)
.control
  let umax = vdd / 1.41421356
  let umin = 0 - umax
  let ustep = umax / 700
  * read SNM
  alter vwl dc = $&vdd
  dc vu $&umin $&umax $&ustep
  * only sweep points with both inputs inside [0, vdd]: past that the sweep leaves the real butterfly
  let okm = (v(in1) ge 0) * (v(in1) le vdd) * (v(in2) ge 0) * (v(in2) le vdd)
  let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 1.41421356 * okm
  let lobe_a = vecmax(d) / 1.41421356
  let lobe_b = vecmax(-d) / 1.41421356
  let snm_read = min(lobe_a, lobe_b)
  echo snm_read_a = $&lobe_a
  echo snm_read_b = $&lobe_b
  echo snm_read = $&snm_read
  let npts = length(d)
  let k = 0
  while k < 57
    let i = floor(k * (npts - 1) / 56)
    let xa = v(in1)[$&i]
    let ya = v(out1)[$&i]
    let xb = v(out2)[$&i]
    let yb = v(in2)[$&i]
    echo bf_read_xa$&k = $&xa
    echo bf_read_ya$&k = $&ya
    echo bf_read_xb$&k = $&xb
    echo bf_read_yb$&k = $&yb
    let k = k + 1
  end
  * hold SNM
  alter vwl dc = 0
  dc vu $&umin $&umax $&ustep
  * only sweep points with both inputs inside [0, vdd]: past that the sweep leaves the real butterfly
  let okm = (v(in1) ge 0) * (v(in1) le vdd) * (v(in2) ge 0) * (v(in2) le vdd)
  let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 1.41421356 * okm
  let lobe_a = vecmax(d) / 1.41421356
  let lobe_b = vecmax(-d) / 1.41421356
  let snm_hold = min(lobe_a, lobe_b)
  echo snm_hold = $&snm_hold
  let npts = length(d)
  let k = 0
  while k < 57
    let i = floor(k * (npts - 1) / 56)
    let xa = v(in1)[$&i]
    let ya = v(out1)[$&i]
    let xb = v(out2)[$&i]
    let yb = v(in2)[$&i]
    echo bf_hold_xa$&k = $&xa
    echo bf_hold_ya$&k = $&ya
    echo bf_hold_xb$&k = $&xb
    echo bf_hold_yb$&k = $&yb
    let k = k + 1
  end
.endc
.end
