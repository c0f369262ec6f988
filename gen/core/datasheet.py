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
    "- Clock chain, the reason for missing edges at tt and ff_85: the chain's duty cycle is unstable at 781 MHz.",
    "  Each element multiplies a duty-cycle error by ~1.3-1.5 (near the cells' bandwidth, cf. gen/dll: the",
    "  16-element chain stops just above 320 ps), and the stage's l2f loads tap_p and tap_n unequally (output-",
    "  side Miller capacitance), so every element shortens the high phase by a few ps. Core clock path from an",
    "  ideal 50.0 % input: tap16 duty 0.317 at tt, chain stopped at tap 12 at ff_85; with the inverter/",
    "  transmission-gate input (tap0 0.492 at tt) it stopped at tap 15 at tt; ss_m20 0.499 -> 0.41 (runs).",
    "  Raw dcell chain without l2f: 0.500 at all 16 taps; with a mirrored (crossed-input) dummy l2f on every",
    "  tap: 0.500 to tap 8, 0.42 at tap 16. A dummy l2f per tap costs ~16 x 35 uA and slows the chain (it",
    "  moves vctl off the cells' 320 ps point): not kept. The fix belongs to the cells (issue 3: l2f input",
    "  symmetry, delay-cell bandwidth at 781 MHz); until then the core's rows at tt and ff_85 fail.",
    "- ck/ckb for the pointer and skew flops were first taken from ck_in (they led the TFF clocks by ~0.5 ns,",
    "  past the T/4 hold of a section's 2nd and 4th positions), then from tap0 through a dcell and an l2f",
    "  (they lagged ~0.5 ns, past the T/2 setup of the 1st and 3rd, and the pointer on that clock made stages 1",
    "  and 2, which read the column directly, take the next word). Now ckb = l2f on tap1 and ck = l2f on tap3",
    "  (rising edges only, so the chain's duty cycle does not move them), about T/2 and T after stage 1's clock.",
    "- Pattern register: the write (0.42 um pass gates against the latch) did not flip a bit at tt or ss_m20,",
    "  so the registers kept their power-up state, and the 16-bit read column took more than a period to swing",
    "  at ss_m20 (a 1 was read for 2-3 words). Now: pass gates 1.26 um, 4x data drivers, a 0.25 ns write slot,",
    "  select devices next to the column (0.84 / 1.68 um): a 1-0-0 pattern reads back word by word at ss_m20",
    "  (register bench, debug run).",
    "- ss_m20: the clock chain runs and the TFFs of pulse_train_640ps toggled exactly as the model's samples",
    "  (8 of 8), but tauX is 461 ps (the data trim cannot reach 400 ps there, issue 3), so the 8-slot pulses",
    "  become 8 x 141 = 1128 ps and 152 ps; the 152 ps pulses vanish in the data chain and the output misses",
    "  edges. The edge rows at ss_m20 need the cells' tauX at 400 ps first.",
    "- Logic check against the model (per-stage TFF toggles, wide_walk, pulses 8-11, debug run at ss_m20 where",
    "  the chain runs): 7 toggles, as many as the model, at pointer offset 12; stages 9 and 11 (section 3) toggled",
    "  at pulse 9 where the model has none and stages 13 and 15 (section 4) missed theirs at 11 and 10; from pulse",
    "  10 on only the section-4 misses remain. Not resolved in this session (candidates: skew-chain flush at the",
    "  first compared pulses, a section-4 skew-flop phase); stages 1-8 agree.",
    "- Input element: inverter + always-on transmission gate into two dcells (the DLL's reference twin is",
    "  dll_inv + two dcells from ck_ref); the pair keeps tap0 near 50 % (two inverters gave 51.7 %). The",
    "  residual difference between tap0 and the twin's output is a static offset the DLL spreads over 16",
    "  elements (offset / 16 per tauC); not measured yet (needs gen/top).", ""]


def write(tau, per, plan, mc, rows, long, seconds, chain=None) -> Path:
    corners = list(tau)
    names = _figures(per, corners)
    L = ["# core: 16-stage matched-delay generator core (schematic)", "",
         f"Generated by `python -m gen.core.measure{' --long' if long else ''}` ({seconds:.0f} s; sky130A, "
         "ngspice, 1.4 V). Schematics written by `python -m gen.core.mksch` (label-connected, machine-drawn).", "",
         "## Structure", "",
         "- `core.sch`: clock input element (inverter and always-on transmission gate into two dcells, the twin of",
         "  the DLL's reference element) -> tap0; 16 `gen/stage` cells (clock element of two dcells, l2f on the input",
         "  tap, TFF, XOR, data cell, switched-cap data trim tr0..tr2) chained on the clock taps tap0..tap16 and the",
         "  data chain a0..a16, all on one replica bias (`dcell_bias`: vbn, vbp = vctl); tap2 and tap16 go to the DLL.",
         "- t<i> = gen_en and bit (`nor2` of enb and the skew chain's inverted bit).",
         "- `preg.sch` x16: 16 `pbit` (6T latch written from load_data through load_we<k>, tri-state read onto one",
         "  column per stage, col = not bit); `jcount.sch`: 8 TSPC flops on ckb, synchronous reset",
         "  (one ckb edge with rst = 1 clears it), 16 one-hot sel/selb lines shared by all 16 registers.",
         "- 32 section skew flops (`tspc_dff`) placed by `upstream_edges.event_model.skew_arrangement`:",
         "  24 on ckb (opposite phase), 8 on ck (in phase, last layer, second half of each section).",
         "- ck/ckb (registers, pointer, skew flops) come from tap0: a buffer dcell, one l2f per phase (each uses",
         "  its fast rising edge) and inverters. They trail stage 1's TFF clock by about a dcell and two inverters,",
         "  so the data windows keep their place against the TFF clocks at every corner (ck from ck_in directly",
         "  led the TFF clocks by ~0.5 ns, more than the T/4 hold of the event model's 2nd and 4th positions).",
         "- Output: a buffer dcell on a16, two `l2f` of opposite polarity and inverters -> out_p/out_n; edges are",
         "  the differential zero crossings.",
         "- Supplies split by block (vdda stages and input element, vddc ck/ckb generation, vddd registers and",
         "  logic, vddo output) so the current is measured by block; the top ties them.",
         "- No ideal element in any core cell; the bench (core_bench.cir) holds the sources; vctl is a bench source",
         "  at the cells' 320 ps point per corner (what the DLL sets; gen/top runs the core with the DLL).",
         "",
         "## Operating point per corner (from gen.stage.measure, build/results/tau_corners.json)", "",
         "| corner | vctl (V) | trim | model tauC (ps) | model tauX (ps) | model t_ff (ps) |", "|---|---|---|---|---|---|"]
    for c in corners:
        o = tau[c]
        L.append(f"| {c} | {o['vctl_v']:.4f} | {o['trim']} | {o['tauC_ps']:.1f} | {o['tauX_ps']:.1f} | {o['t_ff_ps']:.1f} |")
    L += [""]
    if chain:
        L += ["Core clock path alone (tb_core_chain: input element, 16 stages, t = 0), at the cells' vctl and 40 mV",
              "below; a tap16 duty outside 0..1 or a tauC below 0 means no tap16 edge (the chain stopped):", "",
              "| corner | vctl (V) | tap0 duty | tauC (ps) | tap16 duty |", "|---|---|---|---|---|"]
        for c, pts in chain.items():
            for p in pts:
                L.append(f"| {c} | {p['vctl']:.4f} | {p['duty0']:.3f} | {p['tauc']:.1f} | {p['duty16']:.3f} |")
        L += [""]
    L += FINDINGS
    L += ["## Patterns", "",
          "Edge-error rows apply to patterns whose narrowest pulse is at least gen.min_pulse_width (8 slots,",
          "hand analysis section 4): in tests/cases that is pulse_train_640ps (8 slots), wide_walk (8 and 9 slots,",
          "every stage and every register word) and single_edge (one edge). all_toggle (1-slot pulses) serves the",
          "current row, width_sweep the pulse-width row; random_1/2 have 1-slot pulses and are not edge-error cases.",
          "The short form (CI) runs wide_walk and pulse_train_640ps at tt over 4 periods, side by side; --long runs",
          "every case at the three corners over the full 16-period loop.", "",
          "| pattern | corner | periods | edges | missed | extra | latency (ps) | pointer offset | max abs error (ps) | step (ps) | tauC in core (ps) | TFF toggles (model) | stages off the model |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (n, c), (an, _, role, periods, w) in sorted(per.items()):
        m = an["match"]
        L.append(f"| {n} | {c} | {periods} | {len(m['edges'])} | {m['missed']} | {m['extra']} | {m['latency']:.1f} | "
                 f"{m['shift']} | {an['max_abs_error']:.2f} | {an['step']:.2f} | {an['tauC_core_ps']:.1f} | "
                 f"{an['tff']['toggles']} ({an['tff']['model_toggles']}) | "
                 f"{', '.join(map(str, an['tff']['wrong_stages'])) or 'none'} |")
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
