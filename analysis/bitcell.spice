* bitcell.spice: own 6T SRAM cell for logic rules (no kit SRAM cells or special SRAM devices).
* Built from two identical half-cells so the read/hold SNM bench can break the loop with the same
* devices; the full cell is the two halves cross-coupled.
* Half-cell: inverter (pull-up PU, pull-down PD) with input IN, output OUT, pass gate PG from OUT to BL.
* Sizes are subckt parameters in um (W, L). Logic rules and the model bins both need W >= 0.42
* (diff/tap.2 'Transistor width < 0.42'; nshort/pshort/plowvt bins start at W=0.42), pfet_01v8_lvt L >= 0.35
* (poly.1b).  Source/drain junctions: every terminal gets an unshared contacted S/D (length 0.29 um):
* a = W*0.29, p = 2*(W+0.29) - a conservative estimate for bitline and storage-node capacitance. Defaults = the chosen sizing (see docs/analysis/sram.md).
* Pull-up flavour: sram_half (regular pfet_01v8), sram_half_lvt (pfet_01v8_lvt), sram_half_hvt (pfet_01v8_hvt).
.subckt sram_half in out bl wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xpd out in  vss vss sky130_fd_pr__nfet_01v8 W={wpd} L={lpd} nf=1 m=1 ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
xpg bl  wl  out vss sky130_fd_pr__nfet_01v8 W={wpg} L={lpg} nf=1 m=1 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}
xpu out in  vdd vdd sky130_fd_pr__pfet_01v8 W={wpu} L={lpu} nf=1 m=1 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
.ends sram_half
.subckt sram_half_lvt in out bl wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xpd out in  vss vss sky130_fd_pr__nfet_01v8 W={wpd} L={lpd} nf=1 m=1 ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
xpg bl  wl  out vss sky130_fd_pr__nfet_01v8 W={wpg} L={lpg} nf=1 m=1 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}
xpu out in  vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wpu} L={lpu} nf=1 m=1 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
.ends sram_half_lvt
.subckt sram_half_hvt in out bl wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xpd out in  vss vss sky130_fd_pr__nfet_01v8 W={wpd} L={lpd} nf=1 m=1 ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
xpg bl  wl  out vss sky130_fd_pr__nfet_01v8 W={wpg} L={lpg} nf=1 m=1 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}
xpu out in  vdd vdd sky130_fd_pr__pfet_01v8_hvt W={wpu} L={lpu} nf=1 m=1 ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
.ends sram_half_hvt
* full 6T cell: q = output of half a, qb = output of half b
.subckt sram6t q qb bl blb wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xa qb q  bl  wl vdd vss sram_half wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xb q  qb blb wl vdd vss sram_half wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
.ends sram6t
.subckt sram6t_lvt q qb bl blb wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xa qb q  bl  wl vdd vss sram_half_lvt wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xb q  qb blb wl vdd vss sram_half_lvt wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
.ends sram6t_lvt
.subckt sram6t_hvt q qb bl blb wl vdd vss wpd=0.42 lpd=0.15 wpg=0.42 lpg=0.25 wpu=0.42 lpu=0.15
xa qb q  bl  wl vdd vss sram_half_hvt wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xb q  qb blb wl vdd vss sram_half_hvt wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
.ends sram6t_hvt
