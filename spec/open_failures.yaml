# Points of spec/specs.yaml that are measured in CI and FAIL today. Each names its issue, the value
# measured when it was listed, and why. `make check` still prints them as FAIL (open) with the measured
# value every run; it exits 1 for any failing point not listed here, and for a listed point that is not
# measured or not a point of the table. A listed point that passes is reported so that it is removed.
# Listing changes no limit: it records a known defect of the design so that CI keeps checking the rest.
open:
- {id: gen.model_edges, corner: tt, view: schematic, issue: 4, measured: 6,
   reason: "half-rate core with the dual-edge stage (wide_walk, CI short form: 2 matched, 5 missed, 1 extra): every TFF input and every TFF toggle agrees with the event model (0 of 64 samples off) and the chain's events are within 0.1 ps of 50 %, but the data chain is ~19 ps per element faster in the core than the stage bench's tauX (measured with settled 1.5 ns data pulses; 8-slot pulses come out ~390 ps wide where the model has 552 ps), so edges from stages far apart fall outside the match window; gen/core datasheet"}
- {id: dcell.current, corner: tt, view: schematic, issue: 3, measured: 27.3,
   reason: "the row-generator layout puts 3.1-3.5 fF of wiring on every cell node (extracted; the benches carry it as cw); 14 uA needs <= ~1 fF (docs/analysis/dcell-wire-load.md): a hand-compacted cell or a revised current budget"}
- {id: dcell.current, corner: ss_m20, view: schematic, issue: 3, measured: 36.3,
   reason: "as tt; at ss the 0.43 V fast end (<= 272 ps) also needs the wide loads (1.6 um) that set this current"}
- {id: dcell.current, corner: ff_85, view: schematic, issue: 3, measured: 20.7,
   reason: "as tt"}
- {id: stage.tff_clk_q, corner: tt, view: schematic, issue: 3, measured: 571.8,
   reason: "half-rate chain: every tap edge is an event, so the stage uses the dual-edge converter l2fd and flip-flop detff (gen/l2f, gen/ff; issue 3 session 4, rev 2 with low-vt devices in the event path: -18 / -46 / -42 ps). tap -> XOR select is five to six gates at 1.4 V (rev-5 kick, SR latch, two clock buffers, tri-state driver into the 2.4 um select): the four cases agree within 2 ps but the old single-edge path was three gates. Trials, including a first cut that sets q/qb from the kicks directly (360-430 ps at tt, not yet robust), in docs/analysis/dual-edge-stage.md"}
- {id: stage.tff_clk_q, corner: ss_m20, view: schematic, issue: 3, measured: 753.8,
   reason: "half-rate chain: every tap edge is an event, so the stage uses the dual-edge converter l2fd and flip-flop detff (gen/l2f, gen/ff; issue 3 session 4, rev 2 with low-vt devices in the event path: -18 / -46 / -42 ps). tap -> XOR select is five to six gates at 1.4 V (rev-5 kick, SR latch, two clock buffers, tri-state driver into the 2.4 um select): the four cases agree within 2 ps but the old single-edge path was three gates. Trials, including a first cut that sets q/qb from the kicks directly (360-430 ps at tt, not yet robust), in docs/analysis/dual-edge-stage.md"}
- {id: stage.tff_clk_q, corner: ff_85, view: schematic, issue: 3, measured: 418.1,
   reason: "half-rate chain: every tap edge is an event, so the stage uses the dual-edge converter l2fd and flip-flop detff (gen/l2f, gen/ff; issue 3 session 4, rev 2 with low-vt devices in the event path: -18 / -46 / -42 ps). tap -> XOR select is five to six gates at 1.4 V (rev-5 kick, SR latch, two clock buffers, tri-state driver into the 2.4 um select): the four cases agree within 2 ps but the old single-edge path was three gates. Trials, including a first cut that sets q/qb from the kicks directly (360-430 ps at tt, not yet robust), in docs/analysis/dual-edge-stage.md"}
