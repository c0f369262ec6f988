# 6T SRAM bitcell (sizing E: PD nfet 0.42/0.15, PG nfet 0.42/0.25, PU pfet 0.42/0.15), drawn from
# source with Magic paint commands under the logic rules of sky130A (drc(full), no SRAM rules).
#
# Floorplan (thin, point-symmetric cell; um, origin at the lower-left of the abutment box):
#   columns n | p | p | n with diffusion running vertically, poly horizontal.
#   left n column, bottom to top: BL contact (shared, y=0), PG gate (WL), q contact, PD gate, VSS contact
#   (shared, y=H). Left p column: q contact, PU gate, VDD contact (shared, y=H).
#   The left inverter gate (input qb) runs from the left n column across the left p column into the
#   middle, where a poly contact and an li1 strap take it to the right half's qb node. The right half
#   is the left half rotated by 180 degrees about the cell centre.
#   WL poly is contacted at the x edges (contact shared with the x-mirrored neighbour) and strapped by
#   a met2 band. BL, VSS, VDD, VDD, VSS, BLB run vertically in met1; the two VDD tracks are bridged.
#   Geometry of shared contacts is drawn whole in every cell (it overlaps identically in the array).
#
# Usage inside Magic (PDK_ROOT set, sky130A.magicrc):  source layout.tcl ; bitcell_draw ; tile_draw
# Cells: bitcell (abutment box W x H) and bitcell_tile (2x2 array, mirrored, plus a tap row).

namespace eval bc {
    variable W 3.91
    variable H 0.96
}

proc bc::um {v} { return "[format %.3f $v]um" }

# paint a rectangle (um) and, unless single, its image rotated 180 degrees about the cell centre
proc bc::P {layer x1 y1 x2 y2 {single 0}} {
    variable W; variable H
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {!$single} {
        box values [um [expr {$W - $x2}]] [um [expr {$H - $y2}]] [um [expr {$W - $x1}]] [um [expr {$H - $y1}]]
        paint $layer
    }
}

# empty the edit cell (paint, labels and subcells), in case it was read from disk
proc bc::clear {} {
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

proc bc::pin {name layer x1 y1 x2 y2 idx} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
    port $name class inout
    port $name use signal
}

proc bitcell_draw {} {
    set W $bc::W; set H $bc::H
    load bitcell -force
    bc::clear
    # ---- x columns (left half); right half by rotation
    set nx1 0.275; set nx2 0.695          ;# n diffusion (PD, PG), W = 0.42
    set px1 1.215; set px2 1.635          ;# p diffusion (PU), W = 0.42 ; N-P gap 0.52
    set ncx1 0.40; set ncx2 0.57          ;# licon column on n
    set pcx1 1.34; set pcx2 1.51          ;# licon column on p
    # ---- y rows
    set pg1 0.14; set pg2 0.39            ;# PG gate, L = 0.25
    set gt1 0.67; set gt2 0.82            ;# PD / PU gate, L = 0.15
    set c0a -0.085; set c0b 0.085         ;# contact on the lower edge (shared)
    set cma 0.445;  set cmb 0.615         ;# storage-node contacts
    set cta 0.875;  set ctb 1.045         ;# contact on the upper edge (shared)

    # nwell over both p columns (N-diff to nwell 0.34, nwell over P-diff 0.18)
    bc::P nwell 1.035 -0.325 [expr {$W - 1.035}] [expr {$H + 0.325}] 1
    # p-well marker under the n columns (names the substrate node of the lone cell)
    bc::P pwell -0.165 -0.325 1.035 [expr {$H + 0.325}]
    # diffusions (drawn past the edges to enclose the shared contacts)
    bc::P ndiff $nx1 -0.145 $nx2 [expr {$H + 0.145}]
    bc::P pdiff $px1 0.385 $px2 [expr {$H + 0.145}]
    # poly: word line (PG) with its edge contact pad, inverter gate with its middle contact pad
    bc::P poly -0.165 0.13 0.165 0.40
    bc::P poly 0.0 $pg1 [expr {$nx2 + 0.13}] $pg2
    bc::P poly [expr {$nx1 - 0.13}] $gt1 1.845 $gt2
    bc::P poly 1.79 0.585 2.12 0.855
    # contacts
    bc::P ndc $ncx1 $c0a $ncx2 $c0b
    bc::P ndc $ncx1 $cma $ncx2 $cmb
    bc::P ndc $ncx1 $cta $ncx2 $ctb
    bc::P pdc $pcx1 $cma $pcx2 $cmb
    bc::P pdc 1.30 $cta 1.47 $ctb
    bc::P pc -0.085 0.18 0.085 0.35
    bc::P pc 1.87 0.635 2.04 0.805
    # li1
    bc::P locali 0.32 $c0a 0.65 $c0b                  ;# BL contact
    bc::P locali 0.32 $cma $pcx2 $cmb                 ;# q strap n -> p
    bc::P locali $pcx1 0.155 $pcx2 [expr {$cmb + 0.08}]  ;# q down to the right gate's contact
    bc::P locali $pcx1 0.155 2.12 0.325
    bc::P locali 0.32 $cta 1.045 $ctb                 ;# VSS contact -> VSS track
    bc::P locali 1.22 $cta 1.55 $ctb                  ;# VDD contact
    bc::P locali -0.085 0.10 0.085 0.43               ;# WL contact
    # mcon
    bc::P viali $ncx1 $c0a $ncx2 $c0b                 ;# BL
    bc::P viali 0.875 $cta 1.045 $ctb                 ;# VSS
    bc::P viali 1.30 $cta 1.47 $ctb                   ;# VDD
    bc::P viali -0.085 0.18 0.085 0.35                ;# WL
    # met1: BL, VSS, VDD tracks, WL pad, VDD bridge
    bc::P metal1 0.37 -0.145 0.60 [expr {$H + 0.145}]
    bc::P metal1 0.845 -0.145 1.075 [expr {$H + 0.145}]
    bc::P metal1 1.27 -0.145 1.50 [expr {$H + 0.145}]
    bc::P metal1 -0.13 0.105 0.13 0.425
    bc::P metal1 1.27 0.41 [expr {$W - 1.27}] 0.55 1
    # via1 + met2 word-line band
    bc::P via1 -0.13 0.135 0.13 0.395
    bc::P metal2 -0.16 0.135 [expr {$W + 0.16}] 0.825 1

    # abutment box
    box values 0um 0um [bc::um $W] [bc::um $H]
    # FIXED_BBOX takes lambda (0.01 um) here while [box values] returns internal units (0.005 um)
    property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
    puts "ABUT_CHECK [property FIXED_BBOX] (internal) box [box values]"
    # pins (schematic order: q qb bl blb wl vdd vss)
    bc::pin q    locali 1.34 0.155 1.51 0.325 1
    bc::pin qb   locali [expr {$W-1.51}] [expr {$H-0.325}] [expr {$W-1.34}] [expr {$H-0.155}] 2
    bc::pin bl   metal1 0.37 0.3 0.60 0.6 3
    bc::pin blb  metal1 [expr {$W-0.60}] 0.3 [expr {$W-0.37}] 0.6 4
    bc::pin wl   metal2 1.5 0.3 2.3 0.6 5
    bc::pin vdd  metal1 1.27 0.6 1.50 0.9 6
    bc::pin vss  metal1 0.845 0.3 1.075 0.6 7
    # the second VSS track, the n-well (pfet bodies) and the p-well/substrate (nfet bodies) carry
    # the same port names, so the lone cell extracts as the schematic's 7-pin cell (the array ties
    # them through its straps and taps)
    bc::pin vss  metal1 [expr {$W-1.075}] 0.3 [expr {$W-0.845}] 0.6 7
    bc::pin vdd  nwell 1.6 -0.3 2.3 -0.1 6
    bc::pin vss  pwell 0.0 -0.3 0.2 -0.1 7
    select top cell
    save bitcell
}

# Tile: nc x nr cells mirrored as in the array (even columns mirrored in x, so the WL-contact edges
# and the BL/BLB edges abut their mirror images; odd rows mirrored in y, so the contact rows are
# shared), plus a tap row above (p-taps under the n columns, n-taps in the nwell columns).
proc bc::xmap {c x} {
    variable W
    if {$c % 2 == 0} { return [expr {($c + 1) * $W - $x}] } else { return [expr {$c * $W + $x}] }
}

proc tile_draw {{nc 2} {nr 2} {name bitcell_tile}} {
    set W $bc::W; set H $bc::H
    load $name -force
    bc::clear
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set ev [expr {$c % 2 == 0}]
            if {$r % 2 == 0} {
                set orient [expr {$ev ? "h" : "0"}] ; set py [expr {$r * $H}]
            } else {
                set orient [expr {$ev ? "180" : "v"}] ; set py [expr {($r + 1) * $H}]
            }
            set px [expr {$ev ? ($c + 1) * $W : $c * $W}]
            box values 0 0 0 0
            getcell bitcell $orient child 0 0 parent [bc::um $px] [bc::um $py]
        }
    }
    select clear
    set y0 [expr {$nr * $H + 0.45}]
    set y1 [expr {$y0 + 0.42}]
    for {set c 0} {$c < $nc} {incr c} {
        # p-taps under the two n columns
        foreach {a b} [list 0.275 0.695 [expr {$W - 0.695}] [expr {$W - 0.275}]] {
            set xa [expr {min([bc::xmap $c $a], [bc::xmap $c $b])}]
            set xb [expr {max([bc::xmap $c $a], [bc::xmap $c $b])}]
            box values [bc::um $xa] [bc::um $y0] [bc::um $xb] [bc::um $y1] ; paint psubdiff
            box values [bc::um [expr {$xa + 0.125}]] [bc::um [expr {$y0 + 0.125}]] [bc::um [expr {$xa + 0.295}]] [bc::um [expr {$y0 + 0.295}]] ; paint psubdiffcont
            box values [bc::um [expr {$xa + 0.045}]] [bc::um [expr {$y0 + 0.045}]] [bc::um [expr {$xb - 0.045}]] [bc::um [expr {$y1 - 0.045}]] ; paint locali
        }
        # n-tap in the nwell column
        set xa [expr {min([bc::xmap $c 1.035], [bc::xmap $c [expr {$W - 1.035}]]) + 0.18}]
        set xb [expr {max([bc::xmap $c 1.035], [bc::xmap $c [expr {$W - 1.035}]]) - 0.18}]
        box values [bc::um [expr {$xa - 0.18}]] [bc::um [expr {$y0 - 0.18}]] [bc::um [expr {$xb + 0.18}]] [bc::um [expr {$y1 + 0.18}]] ; paint nwell
        box values [bc::um $xa] [bc::um $y0] [bc::um $xb] [bc::um $y1] ; paint nsubdiff
        set xm [expr {($xa + $xb) / 2.0}]
        box values [bc::um [expr {$xm - 0.085}]] [bc::um [expr {$y0 + 0.125}]] [bc::um [expr {$xm + 0.085}]] [bc::um [expr {$y0 + 0.295}]] ; paint nsubdiffcont
        box values [bc::um [expr {$xm - 0.165}]] [bc::um [expr {$y0 + 0.045}]] [bc::um [expr {$xm + 0.165}]] [bc::um [expr {$y1 - 0.045}]] ; paint locali
    }
    select top cell
    save $name
}
