# StrongARM latch sense amplifier (senseamp.sch), drawn from source with Magic paint commands under the
# logic rules of sky130A (drc(full)), with its own p-tap and n-tap rows so it is clean on its own.
#
# One bitcell column pitch wide (W = 3.91 um, the bitcell width: one bl/blb pair), mirror-symmetric
# about x = W/2: every device of the left half (xin1, xn1, xp1, xpc3, xpc1) has its mirror image on
# the right (xin2, xn2, xp2, xpc4, xpc2) with the same orientation of source/drain relative to the
# axis, so the input pair and the cross-coupled pairs see the same surroundings. Gates are vertical
# (W runs along y), rows from bottom to top (um):
#   0.05-0.57   vss rail (met1) over a p-tap strip
#   1.25-3.25   tail nfet 2/0.15 (centre; source vss, drain tail), se contact below
#   3.90-7.90   input pair 4/0.3 (outer drain x1/x2, inner source tail; tail strap in li below)
#   8.40-10.40  cross-coupled nfets 2/0.3 (outer source x1/x2, inner drain outn/outp)
#   11.5-13.5   cross-coupled pfets 2/0.3 (outer source vdd, inner drain outn/outp), in the n-well
#   14.0-14.42  precharge pfets 0.42/0.15 (x1 | se | vdd | se | outn, and the mirror), se poly bar
#   15.3-15.82  vdd rail (met1) over an n-tap strip
# The nfet and pfet gates of one inverter are a single poly line; the cross connections are two
# met1 lines in the n/p gap (the only non-mirrored pieces, offset 0.40 um in y). x1/x2 reach the
# precharge devices by outer met1 columns, se goes from the tail to the precharge bar in met2.
#
# Usage inside Magic (PDK_ROOT set, sky130A.magicrc):  source layout.tcl ; senseamp_draw

namespace eval sa {
    variable W 3.91
    variable H 13.15
    # the tail and the input pair are folded (two 1 um / two 2 um fingers). The coordinates below are
    # those of the unfolded cell (16 um): everything above y = 2.6 moves down by TAIL_FOLD, above
    # y = 5.5 by FOLD more (the folded tail is drawn in its own coordinates, below 2.6)
    variable TAIL_FOLD 0.85
    variable FOLD 2.0
}

proc sa::fy {y} {
    variable FOLD
    variable TAIL_FOLD
    if {$y > 5.5} { return [expr {$y - $FOLD - $TAIL_FOLD}] }
    if {$y > 2.6} { return [expr {$y - $TAIL_FOLD}] }
    return $y
}

proc sa::um {v} { return "[format %.3f $v]um" }

# paint a rectangle (um) and, unless single, its mirror image about x = W/2
proc sa::P {layer x1 y1 x2 y2 {single 0}} {
    variable W
    set y1 [fy $y1]; set y2 [fy $y2]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {!$single} {
        box values [um [expr {$W - $x2}]] [um $y1] [um [expr {$W - $x1}]] [um $y2]
        paint $layer
    }
}

proc sa::clear {} {
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

proc sa::pin {name layer x1 y1 x2 y2 idx} {
    set y1 [fy $y1]; set y2 [fy $y2]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
    port $name class inout
    port $name use signal
}

proc senseamp_draw {} {
    set W $sa::W; set H $sa::H
    load senseamp -force
    sa::clear

    # ---------------- wells and taps
    sa::P nwell 0 11.0 $W 16.0 1
    sa::P psubdiff 0.2 0.1 [expr {$W-0.2}] 0.52 1
    sa::P psubdiffcont 0.4 0.225 [expr {$W-0.4}] 0.395 1
    sa::P locali 0.3 0.145 [expr {$W-0.3}] 0.475 1
    sa::P viali 0.5 0.225 [expr {$W-0.5}] 0.395 1
    sa::P metal1 0 0.05 $W 0.57 1
    sa::P nsubdiff 0.2 15.35 [expr {$W-0.2}] 15.77 1
    sa::P nsubdiffcont 0.4 15.475 [expr {$W-0.4}] 15.645 1
    sa::P locali 0.3 15.395 [expr {$W-0.3}] 15.725 1
    sa::P viali 0.5 15.475 [expr {$W-0.5}] 15.645 1
    sa::P metal1 0 15.3 $W 15.82 1

    # ---------------- tail nfet (centre), two 1 um fingers: vss | gate | tail | gate | vss
    sa::P ndiff 1.40 1.25 2.51 2.25 1
    sa::P poly 1.665 0.74 1.815 2.38 1
    sa::P poly 2.095 0.74 2.245 2.38 1
    sa::P poly 1.665 0.74 2.245 1.07 1                ;# se contact bar
    sa::P pc 1.87 0.82 2.04 0.99 1
    sa::P locali 1.87 0.74 2.04 1.07 1
    sa::P viali 1.87 0.82 2.04 0.99 1
    sa::P metal1 1.82 0.74 2.295 1.07 1
    sa::P via1 2.035 0.775 2.295 1.035 1
    sa::P ndc 1.44 1.35 1.61 2.15 1
    sa::P locali 1.44 0.475 1.61 2.23 1                ;# sources -> p-tap (vss)
    sa::P ndc 2.30 1.35 2.47 2.15 1
    sa::P locali 2.30 0.475 2.47 2.23 1
    sa::P ndc 1.87 1.35 2.04 2.15 1
    sa::P locali 1.87 1.27 2.04 3.58 1                 ;# drain -> tail strap
    sa::P locali 1.585 3.38 [expr {$W-1.585}] 3.58 1   ;# tail strap

    # ---------------- input pair (left xin1, mirrored xin2): x1 | inp | tail
    sa::P ndiff 0.375 3.9 1.82 7.9
    # folded: outer source finger (tail | gate A | x1 | gate B | tail), gates joined by the pad bar
    sa::P poly 0.64 3.42 0.94 8.03
    sa::P poly 0.64 3.42 1.23 3.75
    sa::P ndc 0.415 4.0 0.585 7.8
    sa::P locali 0.415 2.85 0.585 7.88                 ;# outer source down to the tail bar
    sa::P viali 0.415 2.895 0.585 3.065
    sa::P metal1 0.355 2.82 [expr {$W-0.355}] 3.14 1    ;# tail bar (met1) onto the tail drain
    sa::P viali 1.87 2.895 2.04 3.065 1
    sa::P poly 1.23 3.42 1.53 8.03
    sa::P poly 1.035 3.42 1.23 3.75                    ;# gate pad (outward)
    sa::P pc 1.115 3.50 1.285 3.67
    sa::P locali 1.115 3.42 1.285 3.75
    sa::P viali 1.115 3.50 1.285 3.67
    sa::P metal1 1.05 3.40 1.35 3.77
    sa::P ndc 0.995 4.0 1.165 7.8
    sa::P ndc 1.585 4.0 1.755 7.8
    sa::P locali 1.585 3.38 1.755 7.88                 ;# source -> tail strap
    sa::P locali 0.995 3.92 1.165 10.38                ;# x1: input drain up to xn1 source

    # ---------------- cross-coupled nfets (xn1, xn2): x1 | gate | outn
    sa::P ndiff 0.94 8.4 1.82 10.4
    sa::P ndc 0.995 8.5 1.165 10.3
    sa::P ndc 1.585 8.5 1.755 10.3
    sa::P locali 1.585 8.42 1.755 14.44                ;# outn: xn1 drain, xp1 drain, xpc1 drain
    sa::P locali 0.30 9.30 1.165 9.50                  ;# x1 out to its met1 column
    sa::P viali 0.345 9.315 0.515 9.485
    sa::P metal1 0.30 9.255 0.56 14.42                 ;# x1 column up to the precharge row

    # ---------------- inverter gate line (nfet + pfet), one poly line per side
    sa::P poly 1.23 8.27 1.53 13.63
    # left gate (net outp) contact A, right gate (net outn) contact B at a different height
    sa::P poly 1.035 10.57 1.23 10.90 1
    sa::P pc 1.115 10.65 1.285 10.82 1
    sa::P locali 1.115 10.57 1.285 10.90 1
    sa::P viali 1.115 10.65 1.285 10.82 1
    sa::P poly [expr {$W-1.23}] 10.97 [expr {$W-1.035}] 11.30 1
    sa::P pc [expr {$W-1.285}] 11.05 [expr {$W-1.115}] 11.22 1
    sa::P locali [expr {$W-1.285}] 10.97 [expr {$W-1.115}] 11.30 1
    sa::P viali [expr {$W-1.285}] 11.05 [expr {$W-1.115}] 11.22 1
    # cross connections in met1: A -> right drain column (outp), B -> left drain column (outn)
    sa::P metal1 1.05 10.62 [expr {$W-1.525}] 10.85 1
    sa::P viali [expr {$W-1.755}] 10.65 [expr {$W-1.585}] 10.82 1
    sa::P metal1 1.525 11.02 [expr {$W-1.05}] 11.25 1
    sa::P viali 1.585 11.05 1.755 11.22 1

    # ---------------- cross-coupled pfets (xp1, xp2): vdd | gate | outn
    sa::P pdiff 0.94 11.5 1.82 13.5
    sa::P pdc 0.995 11.6 1.165 13.4
    sa::P pdc 1.585 11.6 1.755 13.4
    sa::P locali 0.995 11.52 1.165 13.48
    sa::P viali 0.995 11.6 1.165 13.4
    sa::P metal1 0.95 11.5 1.21 15.3                   ;# vdd column to the rail
    sa::P metal1 0.95 14.0 1.37 15.3

    # ---------------- precharge pfets: x1 | se | vdd | se | outn  (xpc3, xpc1; mirror xpc4, xpc2)
    sa::P pdiff 0.66 14.0 1.82 14.42
    sa::P poly 0.95 13.87 1.10 14.75
    sa::P poly 1.38 13.87 1.53 14.75
    sa::P poly 0.95 14.55 [expr {$W-0.95}] 14.75 1     ;# se bar
    sa::P pdc 0.715 14.06 0.885 14.36
    sa::P pdc 1.155 14.06 1.325 14.36
    sa::P pdc 1.585 14.06 1.755 14.36
    sa::P locali 0.30 14.06 0.965 14.36                ;# x1
    sa::P viali 0.345 14.13 0.515 14.30
    sa::P locali 1.155 13.98 1.325 14.44               ;# vdd
    sa::P viali 1.155 14.06 1.325 14.36
    # se contact on the bar, met1 pad, via1 and the met2 column down to the tail
    sa::P poly 2.0 14.55 2.33 15.05 1
    sa::P pc 2.08 14.80 2.25 14.97 1
    sa::P locali 2.08 14.72 2.25 15.05 1
    sa::P viali 2.08 14.80 2.25 14.97 1
    sa::P metal1 2.035 14.72 2.295 15.05 1
    sa::P via1 2.035 14.76 2.295 15.02 1
    sa::P metal2 2.035 0.745 2.295 15.05 1

    # ---------------- abutment box and pins (schematic order: se inp inn outp outn vdd vss)
    box values 0um 0um [sa::um $W] [sa::um $H]
    property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
    sa::pin se   metal2 2.035 5.0 2.295 5.5 1
    sa::pin inp  metal1 1.05 3.40 1.35 3.77 2
    sa::pin inn  metal1 [expr {$W-1.35}] 3.40 [expr {$W-1.05}] 3.77 3
    sa::pin outp metal1 1.4 10.62 1.8 10.85 4
    sa::pin outn metal1 2.1 11.02 2.5 11.25 5
    sa::pin vdd  metal1 0.2 15.3 0.8 15.82 6
    sa::pin vss  metal1 0.2 0.05 0.8 0.57 7
    select top cell
    save senseamp
}
