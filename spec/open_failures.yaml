# Points of spec/specs.yaml that are measured in CI and FAIL today. Each names its issue, the value
# measured when it was listed, and why. `make check` still prints them as FAIL (open) with the measured
# value every run; it exits 1 for any failing point not listed here, and for a listed point that is not
# measured or not a point of the table. A listed point that passes is reported so that it is removed.
# Listing changes no limit: it records a known defect of the design so that CI keeps checking the rest.
open:
- {id: gen.model_edges, corner: tt, view: schematic, issue: 4, measured: 3,
   reason: "the core's 16-element clock chain loses its clock before tap 16 at the cells' 320 ps vctl (duty-cycle error grows ~1.3-1.5x per element at 781 MHz, the l2f loads tap_p and tap_n unequally; gen/core datasheet): the later stages get no TFF clock and the output misses edges; needs the cells' fix (issue 3)"}
- {id: dcell.current, corner: tt, view: schematic, issue: 3, measured: 27.3,
   reason: "the row-generator layout puts 3.1-3.5 fF of wiring on every cell node (extracted; the benches carry it as cw); 14 uA needs <= ~1 fF (docs/analysis/dcell-wire-load.md): a hand-compacted cell or a revised current budget"}
- {id: dcell.current, corner: ss_m20, view: schematic, issue: 3, measured: 36.3,
   reason: "as tt; at ss the 0.43 V fast end (<= 272 ps) also needs the wide loads (1.6 um) that set this current"}
- {id: dcell.current, corner: ff_85, view: schematic, issue: 3, measured: 20.7,
   reason: "as tt"}
- {id: stage.tff_clk_q, corner: ss_m20, view: schematic, issue: 3, measured: 254.7,
   reason: "merge interaction: the XOR re-size (i3-xor) made its select switches 2.4 um, which the TFF's q/qb now drive; q falls through a 0.42 um lvt stack (232/255 ps rise/fall at ss_m20; 214 ps before the XOR re-size). A trial with the stack at 0.84 um gave 261/219 ps (y loaded more): the TFF output needs a re-size against the new select load, or smaller select switches"}
- {id: datael.taux_range_low, corner: ss_m20, view: schematic, issue: 3, measured: 341.5,
   reason: "trim code 0 at ss_m20 is 341.5 ps on main (337.1 ps on the XOR branch before merging the l2f rev 5 / skew-flop changes, which moved the stage's 320 ps Vctl to 0.645 V); the XOR bleeds that balance a and b load the data cell most at ss_m20, margin ~0"}
