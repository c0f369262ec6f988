"""gen/core/datasheet.md and figures from a gen.core.measure run."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from upstream_edges import spec
from upstream_edges.plots import save_figure

HERE = Path(__file__).resolve().parent
FIG = HERE / "figures"


def _figures(per: dict, corners: list) -> list[str]:
    import matplotlib.pyplot as plt
    names = []
    cases = sorted({n for n, _ in per if "edges" in per[(n, _)][2]})
    if cases:
        fig, axes = plt.subplots(len(cases), 1, figsize=(7, 2.6 * len(cases)), squeeze=False)
        for ax, n in zip(axes[:, 0], cases):
            for c in corners:
                if (n, c) not in per:
                    continue
                e = per[(n, c)][0]["match"]["edges"]
                ax.plot(range(len(e)), [x["error_ps"] for x in e], "o-", ms=3, lw=0.8, label=c)
            ax.axhline(20, color="k", ls=":", lw=0.8)
            ax.axhline(-20, color="k", ls=":", lw=0.8)
            ax.set_title(f"{n}: edge error against the event model (one latency removed per corner)", fontsize=9)
            ax.set_xlabel("edge (time order)")
            ax.set_ylabel("ps")
            ax.legend(fontsize=7)
        names.append(save_figure(fig, FIG / "core_edge_error.png").name)
    if any(n == "pulse_train_640ps" for n, _ in per):
        fig, ax = plt.subplots(figsize=(7, 3))
        for c in corners:
            if ("pulse_train_640ps", c) not in per:
                continue
            an, w, *_ = per[("pulse_train_640ps", c)]
            m = an["match"]["model"]
            if not m:
                continue
            t0 = m[0][0] - 500
            sel = (w["t"] > t0) & (w["t"] < t0 + 4 * 1280)
            ax.plot((w["t"][sel] - t0) / 1e3, w["out_p"][sel], lw=0.9, label=f"out_p {c}")
        ax.set_xlabel("ns (from 0.5 ns before the first compared edge)")
        ax.set_ylabel("V")
        ax.set_title("output, 640 ps pulse train", fontsize=9)
        ax.legend(fontsize=7)
        names.append(save_figure(fig, FIG / "core_pulse_train.png").name)
    cur = [(c, per[("all_toggle", c)][0]["current_mA"]) for c in corners if ("all_toggle", c) in per]
    if cur:
        fig, ax = plt.subplots(figsize=(6, 3))
        keys = list(cur[0][1])
        bottom = np.zeros(len(cur))
        for k in keys:
            v = np.array([x[1][k] for x in cur])
            ax.bar([x[0] for x in cur], v, bottom=bottom, label=k)
            bottom += v
        ax.axhline(2.5, color="k", ls=":", lw=0.8, label="2.5 mA")
        ax.set_ylabel("mA")
        ax.set_title("core current by supply (all_toggle)", fontsize=9)
        ax.legend(fontsize=7)
        names.append(save_figure(fig, FIG / "core_current.png").name)
    return names


# findings of the development runs (edited by hand as they change)
FINDINGS = [
    "## Findings (development runs of this revision, schematic)", "",
    "- Issue-4 finding of session 3 explained (stages 9/11 one pulse early, 13/15 missing toggles at ss_m20):",
    "  the pattern pointer ran on ckb, the clock of the first skew flop of every stage from 5 on, and its",
    "  column settled 1.0-1.27 ns after ckb at ss_m20 (0.88-1.12 ns at tt; tb_core_reg, old nor2 decode): about",
    "  a period. So each column changed just before those flops sampled it (10 ps) and across stage 2's direct",
    "  read, and which word a stage took depended on its own column's delay (its data): the slower columns gave",
    "  a one-period slip against the majority. Nothing in skew_arrangement or the skew-flop wiring was wrong",
    "  (tests/test_core_timing.py now holds the core's skew chains against skew_arrangement). Fix, in three",
    "  steps measured here: (1) the decode is a nand2 of the complementary counter outputs (sel 0.4 ns sooner;",
    "  column 0.73-0.97 / 0.84-1.14 / 0.67-0.83 ns after the pointer clock at tt / ss_m20 / ff_85); (2) the",
    "  pointer on ck: tt then agreed at every TFF input (0 of 64 samples off), but at ss_m20 the column (0.96-",
    "  1.22 ns after ck in the core) still changed 54 ps before stages 3-4's in-phase flops (also on ck) read",
    "  it: 2 of 64 samples off; no single clock phase fits the column's 0.67-1.23 ns spread over corners and",
    "  columns; (3) so every register gets an output flop on ckb (xro<i>, 16 TSPC): the register now advances",
    "  at ckb + clock-to-q, as the event model's register does at (n + 1/2) T + t_dq, and the column only has",
    "  to settle within a period of ck -> ckb (column_margins; tests/test_core_timing.py holds the session-3",
    "  and step-2 figures, which it flags, and this revision's).",
    "- Half-rate chain with the stage branch's symmetric converter and dual-edge TFF (merged): every tap's high",
    "  time is within 0.1 ps of T and the elements within 1.6 ps of each other at tt (tb_core_chain, table",
    "  above). Before the merge (l2f rev 5 + single-edge TFF) rising and falling events differed by 5-7 ps per",
    "  element at tt/ss_m20 (3 ps at ff_85): tap16's high time was off by -90 / -120 / -49 ps. The divider alone",
    "  gives tap0 within 0.02 ps of 50 % (gen/div2). Element 16 was ~60 ps faster than the others (tap16 had no",
    "  stage on it): tap16 now carries a dcell and a converter like every other tap. The DLL's own detector",
    "  loads on tap0/tap4/tap16 must be matched on the other taps (gen/top, DLL branch).",
    "- ck/ckb: taken from chain taps (two l2f on tap1 and tap3) they slowed elements 1 and 3 by ~60 ps and 2 and",
    "  4 by ~17 ps (element delay 393 / 347 vs 330 ps at ss_m20): an edge error of tens of ps. They now come off",
    "  the chain: ckgen (four l2f, edge pulses, nand3 latch, tapered drivers) set by the divider's slave events",
    "  (ckb) and reset by its master events (ck, T/2 later, after one buffer dcell), ~0.6-0.9 ns after their",
    "  source. Both are full rate; only their rising edges are used (TSPC), their high time is ~0.5 ns.",
    "- vctl from tau_corners.json: the stage bench at full rate (before the merge) gave 325-345 ps per element",
    "  in the half-rate core; the merged stage bench runs at half rate and its vctl gives 316.7-319.0 ps",
    "  (tb_core_chain). The model takes the tauC measured in each core run (tap0 -> tap16 / 16), as the DLL",
    "  would hold it. Element 1 is 1.2-2.6 ps slower than the rest: tap0 is driven by one buffer dcell whose",
    "  input is the divider's latch, not a chain element's first cell (a second buffer dcell would match it).",
    "- Replica bias settling: after the DC point the switching tails pull vbn down ~1.3 mV and its amplifier",
    "  restores it over tens of ns, so every delay drifts through the bench (tap16's event spacing 1283-1286 ps",
    "  at tt between 11 and 24 ns in the divider bench): a drift of the chain delay across the compared",
    "  pulses, which the DLL (not in this bench) would hold. Issue 3 (dcell_bias) / gen/top. At ss_m20 the",
    "  edge bench's tauC over the compared pulses (10-15 ns) is 303 ps against 316.7 ps in the chain bench",
    "  (9.5-30 ns) at the same vctl.",
    "- Bench load sequence: the data buffers and the 16-bit dl lines lag load_data by ~0.2 ns, so with data and",
    "  load_we in the same 0.25 ns slot the last bits of a word were not written at tt (stages 7 and 16 kept a 1",
    "  in word 12); load_data now leads load_we by 0.1 ns more (tb_core_reg reads every register back).",
    "- Output edges against the model: the data at every TFF input and every TFF toggle agree with the model",
    "  (samples table), yet output edges are missed: the data chain is faster in the core than the stage bench's",
    "  tauX. In pulse_train_640ps at tt the output pulses are ~390 ps wide with ~890 ps gaps where the model",
    "  (tauX 389, tauC 320 ps) has 552 / 728 ps: stage 8's edge, 9 data elements long, arrives ~150 ps early",
    "  against stage 16's (1 element), i.e. ~19 ps less per element. The stage bench measures tauX with 1.5 ns",
    "  data pulses (settled); in the core the 8-slot pulses are ~550 ps, and a data element that switches",
    "  again before it settles is faster: most likely inter-symbol interference (budgeted at +-2 ps in hand",
    "  analysis 4 from a 230 ps settling constant). Checked on the stage bench (tb_stage_taux, tt, vctl 0.833 V,",
    "  trim 2) with 552 ps data pulses (period 1.104 ns) instead of 1.5 ns: tauX 322 ps instead of 389 ps, and",
    "  the data cell's swing 0.33 V instead of 0.53 V: the data element does not settle within an 8-slot pulse.",
    "  A matter for the cells (issue 3: data element bandwidth; the trim caps add to it); the edge rows, the",
    "  step and the 640 ps pulse swing cannot pass before it (gen.pulse_swing and gen.step_error are measured",
    "  only when every model edge is matched).",
    "- Diagnostic (not a row: the rows' model takes tauX from the cell bench): with tauX set to 370 ps at tt",
    "  and 375 ps at ff_85 in the model, all 8 pulse_train_640ps edges match, within 14 / 7 ps; wide_walk",
    "  matches at no single tauX (its 8- and 9-slot pulses and the gaps between them settle differently).",
    "- Output: pulse_train_640ps stops reaching the output after 12.2 ns at ss_m20, and at ff_85 out_p stays",
    "  at 1.39-1.41 V while out_n switches (the differential crossings are then out_n's): the ~550 ps pulses,",
    "  narrowed further in the data chain, reach the output converters with too little swing. wide_walk's",
    "  isolated edges reach full swing (0-1.4 V) at every corner; all_toggle's 1-slot pulses never reach the",
    "  output (expected, gen.min_pulse_width).",
    "- TFF toggles: as the model at every corner and pattern, except wide_walk at ss_m20 where stages 11, 13",
    "  and 15 toggle one event off. Where each t<i> changes against its stage's own tap events (wide_walk):",
    "  at tt 300-470 ps before (odd stages) or 490-640 ps after (even stages); at ff_85 the same within 100 ps;",
    "  at ss_m20 the odd stages drift along the chain, stage 1 -285, 7 -90, 11 +13/-66, 13 -52, 15 +73/-9 ps,",
    "  i.e. onto their tap events. Cause: in this bench at ss_m20 tauC over the compared pulses is 303 ps",
    "  (the chain bench gives 316.7 ps at the same vctl: the replica bias is still settling at 10-15 ns), while",
    "  ck/ckb are fixed to tap0, so stage i's tap slides (i-1) x ~17 ps against the skew flops' clocks. With the",
    "  DLL holding 320 ps the slide is absent; this bench needs a settled bias or the DLL (gen/top). The",
    "  samples table reads t<i> at stage 1's TFF clock falling edges (+362 / +502 / +282 ps after the tap at",
    "  tt / ss_m20 / ff_85), which the ss_m20 toggles show is not the TFF's effective sampling instant (stage",
    "  15 took a t that fell 9 ps before its tap event): its setup/hold figures are indicative only.",
    "- Current (all_toggle, 4 periods; vctl from the bench, no DLL): 4.05 / 4.23 / 4.23 mA at tt / ss_m20 /",
    "  ff_85 against 2.5 mA. By supply at tt: stages, divider, tap0 buffer, bias 2.71 (16 stages at ~0.16 mA:",
    "  five cell currents of 27-36 uA plus the dual-edge converter), ck/ckb generation 0.72 (four l2f and the",
    "  drivers of 56 flop clocks), registers, pointer, skew and output flops, logic 0.57, output 0.06. The",
    "  hand analysis had 2.11 mA with 13.7 uA cells (dcell.current is open, issue 3) and 10 uA converters.", ""]



def write(tau, per, plan, mc, rows, long, seconds, chain=None, regs=None, command=None) -> Path:
    corners = list(tau)
    names = _figures(per, corners)
    L = ["# core: 16-stage matched-delay generator core (schematic)", "",
         f"Generated by `{command or 'python -m gen.core.measure' + (' --long' if long else '')}` ({seconds:.0f} s; "
         "sky130A, ngspice, 1.4 V). Schematics written by `python -m gen.core.mksch` (label-connected, machine-drawn).",
         "",
         "## Structure", "",
         "- Half-rate clock (docs/analysis/half-rate-clock.md): the chain carries a 2T = 2.56 ns clock and every",
         "  edge, rising or falling, is a clock event, T = 1.28 ns apart. `clkgen.sch`: ck_in (full swing, T) ->",
         "  `gen/div2` (CML master-slave divide-by-2: both output edges at ck_in's rising edge through the same",
         "  latch) -> buffer dcell -> tap0; `ckgen.sch` makes the full-rate ckb (rising at the divider's slave",
         "  events) and ck (at its master events, T/2 later, after CK_BUFFERS['b'] buffer dcell) off the chain.",
         "- 16 `gen/stage` cells chained on the clock taps tap0..tap16 and the data chain a0..a16, all on one",
         "  replica bias (`dcell_bias`: vbn, vbp = vctl); tap16 carries a dummy dcell and converter (a tap's load);",
         "  tap0, tap4 and tap16 are ports for the DLL (fine: tap16 vs tap0; coarse: tap4 vs tap0's falling edge).",
         "- t<i> = gen_en and bit (`nor2` of enb and the skew chain's inverted bit); the skew chain starts at the",
         "  register's output flop xro<i> (`tspc_dff` on ckb, the column's only reader).",
         "- `preg.sch` x16: 16 `pbit` (6T latch written from load_data through load_we<k>, tri-state read onto one",
         "  column per stage, col = not bit); `jcount.sch`: 8 TSPC flops on ck, synchronous reset, 16 one-hot",
         "  sel/selb lines (nand2 of two counter outputs, then invx4) shared by all 16 registers.",
         "- 32 section skew flops (`tspc_dff`) placed by `upstream_edges.event_model.skew_arrangement` after the",
         "  register output flops:",
         "  24 on ckb (opposite phase), 8 on ck (in phase, last layer, second half of each section).",
         "- Output: a buffer dcell on a16, two `l2f` of opposite polarity and inverters -> out_p/out_n; edges are",
         "  the differential zero crossings.",
         "- Supplies split by block (vdda stages, divider, tap0 buffer, bias; vddc ck/ckb generation; vddd registers",
         "  and logic; vddo output) so the current is measured by block; the top ties them.",
         "- No ideal element in any core cell; the benches hold the sources; vctl is a bench source at the cells'",
         "  320 ps point per corner (what the DLL sets; gen/top runs the core with the DLL).",
         "",
         "## Operating point per corner (from gen.stage.measure, build/results/tau_corners.json)", "",
         "| corner | vctl (V) | trim | model tauC (ps) | model tauX (ps) | model t_ff (ps) |", "|---|---|---|---|---|---|"]
    for c in corners:
        o = tau[c]
        L.append(f"| {c} | {o['vctl_v']:.4f} | {o['trim']} | {o['tauC_ps']:.1f} | {o['tauX_ps']:.1f} | {o['t_ff_ps']:.1f} |")
    L += [""]
    if chain:
        f = lambda xs, fmt: " ".join(format(x, fmt) for x in xs)
        L += ["## Clock chain alone (tb_core_chain: clkgen, 16 stages with t = 0, at the corner's vctl)", "",
              "Per tap 0..16: high time - T (ps; every event T after the previous one when 0), tap_p swing (V);",
              "delay per element 1..16 for rising and falling events (ps); ck/ckb and stage 1's TFF clocks (clk1, clk1b:",
              "the dual-edge TFF's ck/ckb) rising edges after tap0's rising / falling events (ps).", ""]
        for c, ch in chain.items():
            L += [f"- {c}: tauC rising {ch['tauC_rise_ps']:.1f} / falling {ch['tauC_fall_ps']:.1f} ps",
                  f"  - high - T: {f(ch['skew_ps'], '+.1f')}",
                  f"  - swing: {f(ch['swing_v'], '.3f')}",
                  f"  - element delay, rising events: {f(ch['tau_rise_ps'], '.1f')}",
                  f"  - element delay, falling events: {f(ch['tau_fall_ps'], '.1f')}",
                  "  - " + "; ".join(f"{n} {ch[n + '_after_tap0_ps']['rise']:.0f} / {ch[n + '_after_tap0_ps']['fall']:.0f}"
                                     for n in ("ck", "ckb", "clk1", "clk1b"))]
        L += [""]
    if regs:
        L += ["## Registers and pointer (tb_core_reg: jcount on an ideal pointer clock, all 16 registers loaded with "
              "wide_walk)", "",
              "| corner | pointer clock -> column (ps) | every column reads its word (mid-period) | (20 ps before the next clock) |",
              "|---|---|---|---|"]
        for c, g in regs.items():
            L.append(f"| {c} | {g['delay_min_ps']:.0f}-{g['delay_max_ps']:.0f} | {'yes' if g['rotations']['mid'] else 'NO'} "
                     f"| {'yes' if g['rotations']['before_clock'] else 'NO'} |")
        L += [""]
    L += FINDINGS
    L += ["## Data at the TFF inputs and clock phases (tb_core_edges probes)", "",
          "t<i> read at stage i's clock instants (tap i-1's events, both directions, + stage 1's tap -> TFF clock lag)",
          "against the event model's sample bits; setup / hold = time from the last t<i> change before the instant",
          "and to the next one after it (smallest over the compared events, ps). Phases after stage 1's TFF clock;",
          "column margins: distance of column 1's change (after ck) from each of its readers (column_margins).", "",
          "| pattern | corner | samples | differ | smallest setup / hold (stage) | ckb / ck phase (ps) | column margins (ps) |",
          "|---|---|---|---|---|---|---|"]
    for (n, c), (an, *_rest) in sorted(per.items()):
        sc, ph = an.get("samples"), an.get("phases") or {}
        if not sc:
            continue
        su = min(sc["margins"].items(), key=lambda kv: kv[1][0])
        ho = min(sc["margins"].items(), key=lambda kv: kv[1][1])
        L.append(f"| {n} | {c} | {sc['samples']} | {len(sc['wrong'])} | {su[1][0]:.0f} ({su[0]}) / {ho[1][1]:.0f} ({ho[0]}) | "
                 f"{ph.get('ckb_ps', float('nan')):.0f} / {ph.get('ck_ps', float('nan')):.0f} | "
                 + ", ".join(f"{k} {v:.0f}" for k, v in ph.get("margins", {}).items()) + " |")
    L += ["", "## Patterns", "",
          "Edge-error rows apply to patterns whose narrowest pulse is at least gen.min_pulse_width (8 slots,",
          "hand analysis section 4): in tests/cases that is pulse_train_640ps (8 slots), wide_walk (8 and 9 slots,",
          "every stage and every register word) and single_edge (one edge). all_toggle (1-slot pulses) serves the",
          "current row, width_sweep the pulse-width row; random_1/2 have 1-slot pulses and are not edge-error cases.",
          "The short form (CI) runs wide_walk at tt over 4 periods (and tb_core_reg at tt beside it); --long runs",
          "every case at the three corners over the full 16-period loop.", "",
          "| pattern | corner | periods | edges | missed | extra | latency (ps) | pointer offset | max abs error (ps) | step (ps) | tauC in core (ps) | TFF toggles (model) | stages off the model | current a / c / d / o (mA) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (n, c), (an, _, role, periods, w) in sorted(per.items()):
        m = an["match"]
        cur = " / ".join(f"{v:.3f}" for v in an["current_mA"].values())
        L.append(f"| {n} | {c} | {periods} | {len(m['edges'])} | {m['missed']} | {m['extra']} | {m['latency']:.1f} | "
                 f"{m['shift']} | {an['max_abs_error']:.2f} | {an['step']:.2f} | {an['tauC_core_ps']:.1f} | "
                 f"{an['tff']['toggles']} ({an['tff']['model_toggles']}) | "
                 f"{', '.join(map(str, an['tff']['wrong_stages'])) or 'none'} | {cur} |")
    L += ["", "Every compared edge (error after the fitted latency):", ""]
    for (n, c), (an, *_rest) in sorted(per.items()):
        for e in an["match"]["edges"]:
            L.append(f"- {n} {c}: pulse {e['pulse']} slot {e['slot']} (stage {e['stage']}): {e['error_ps']:+.2f} ps")
    L += ["", "## Rows", "", "| row | corner | value | limit | verdict | note |", "|---|---|---|---|---|---|"]
    for r in rows:
        lim = spec.row(r["id"])["limit"]
        ok = all((k != "max" or r["value"] <= v) and (k != "min" or r["value"] >= v) for k, v in lim.items())
        L.append(f"| {r['id']} | {r['corner']} | {r['value']:.4g} | {lim} | {'pass' if ok else 'FAIL'} | {r['note']} |")
    if mc:
        L += ["", f"Monte Carlo: {mc['runs']} runs, per-run largest |error| (ps): "
              + ", ".join(f"{v:.1f}" for v in mc["values"])]
    L += [""] + [f"![{n}](figures/{n})" for n in names] + [""]
    path = HERE / "datasheet.md"
    path.write_text("\n".join(L) + "\n")
    return path
