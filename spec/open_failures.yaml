# Points of spec/specs.yaml that are measured in CI and FAIL today. Each names its issue, the value
# measured when it was listed, and why. `make check` still prints them as FAIL (open) with the measured
# value every run; it exits 1 for any failing point not listed here, and for a listed point that is not
# measured or not a point of the table. A listed point that passes is reported so that it is removed.
# Listing changes no limit: it records a known defect of the design so that CI keeps checking the rest.
open:
- {id: sram.macro_area, corner: all, view: layout, issue: 6, measured: 7102.6,
   reason: "column periphery 53.1 um tall at the 3.91 um pitch and six 4.71 um row-logic lanes; the stack generator needs denser cells or row-pitched word-line drivers"}
- {id: stage.tff_clk_q, corner: tt, view: schematic, issue: 3, measured: 278.8,
   reason: "l2f rev 4 slews at its tail current from a ~3 V/ns tap; a faster converter or TFF is needed"}
- {id: stage.tff_clk_q, corner: ss_m20, view: schematic, issue: 3, measured: 345.8,
   reason: "as tt"}
- {id: dcell.current, corner: tt, view: schematic, issue: 3, measured: 27.3,
   reason: "the row-generator layout puts 3.1-3.5 fF of wiring on every cell node (extracted; the benches carry it as cw); 14 uA needs <= ~1 fF (docs/analysis/dcell-wire-load.md): a hand-compacted cell or a revised current budget"}
- {id: dcell.current, corner: ss_m20, view: schematic, issue: 3, measured: 36.3,
   reason: "as tt; at ss the 0.43 V fast end (<= 272 ps) also needs the wide loads (1.6 um) that set this current"}
- {id: dcell.current, corner: ff_85, view: schematic, issue: 3, measured: 20.7,
   reason: "as tt"}
