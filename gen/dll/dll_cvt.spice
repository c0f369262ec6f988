* dll_cvt: low-swing differential clock to full swing with 50 % duty. Two l2f (straight and crossed)
* give fast rising edges at the input's rising and falling crossings (the l2f's own falling edge is
* ~300 ps late); each rising edge makes a short low pulse (nand of the edge and its 5-inverter
* delayed complement) that sets or resets a nand latch. q rises at the inp rise, qb at the inp fall,
* both through the same path, so a detector can use either edge.
.subckt dll_cvt inp inn q qb vdd vss
xla inp inn a vdd vss l2f
xlb inn inp b vdd vss l2f
xa1 a a1 vdd vss dll_inv
xa2 a1 a2 vdd vss dll_inv
xa3 a2 a3 vdd vss dll_inv
xa4 a3 a4 vdd vss dll_inv
xa5 a4 a5 vdd vss dll_inv
xpa a a5 sab vdd vss dll_nand2
xb1 b b1 vdd vss dll_inv
xb2 b1 b2 vdd vss dll_inv
xb3 b2 b3 vdd vss dll_inv
xb4 b3 b4 vdd vss dll_inv
xb5 b4 b5 vdd vss dll_inv
xpb b b5 sbb vdd vss dll_nand2
xq sab qbl ql vdd vss dll_nand2
xqb sbb ql qbl vdd vss dll_nand2
xo1 ql qx vdd vss dll_inv
xo2 qx q vdd vss dll_inv
xo3 qbl qbx vdd vss dll_inv
xo4 qbx qb vdd vss dll_inv
.ends
