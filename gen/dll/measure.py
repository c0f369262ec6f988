"""DLL: phase detector, charge pump, loop capacitor, the DLL top and its closed loop (issue 4).

    python -m gen.dll.measure [--long]

1. netlists gen/dll/dll_pd.sch, dll_cp.sch, dll_loopcap.sch, dll.sch and clkchain16.sch with xschem into
   build/netlist/dll/ and checks them device by device against the *.spice drawings the schematics were
   made from (the cells of gen/dcell and gen/l2f come from their own schematics);
2. runs tb_dll_pd (vernier phase sweep), tb_dll_cp (charge per decision over Vctl), tb_dll_loopcap (C per
   um2 at the lock voltage, Vctl step per decision) and tb_dll_chain (the clock-chain fixture against a
   fixed vctl: tauC and the swing left at tap16) at tt, ss_m20, ff_85, and tb_dll_lock (the DLL closing the
   loop over the fixture): the short form one start (SHORT_LOCK, to SHORT_TSTOP), --long every start of
   LOCK_STARTS at every corner to 300 ns (~10 min per run), and their rows;
3. writes build/results/dll.json, build/analysis/dll_figures.json, gen/dll/datasheet.md and figures.

default (CI short form): 1 ps phase steps over +-25 ps; --long: 0.5 ps over +-50 ps and the lock runs.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import time
from pathlib import Path

from gen.dll import loop
from upstream_edges import results, runner
from upstream_edges.netlist import netlist as upstream_netlist
from upstream_edges.plots import save_figure

HERE = Path(__file__).resolve().parent
NETDIR = runner.BUILD / "netlist" / "dll"
CORNERS = ("tt", "ss_m20", "ff_85")
# static vctl for tauC = 320 ps on the half-rate clkchain16 fixture (tb_dll_chain, interpolated: tt 0.85 V
# 309.9 ps / 0.88 V 361.0; ss_m20 0.65 V 298.6 / 0.68 V 352.4; ff_85 1.04 V 289.1 / 1.07 V 325.6); the loop
# capacitor row is read at the lock runs' own vctl where they ran (long form)
VLOCK = {"tt": 0.856, "ss_m20": 0.662, "ff_85": 1.065}
VOUT = ["0.55", "0.65", "0.75", "0.85", "0.95", "1.05"]   # tb_dll_cp foreach list
CV_BIAS = ["0.3", "0.4", "0.5", "0.55", "0.6", "0.65", "0.7", "0.75", "0.8", "0.85", "0.9", "0.95", "1.0",
           "1.05", "1.1", "1.2"]
PUMP = ("fine", "medium", "coarse")
TRST_NS = round(loop.TRST * 1e9)
TOPS = ("dll_pd", "dll_cp", "dll_loopcap", "dll", "clkchain16")
EXTERNAL = ("dcell", "dcell_bias", "l2f")     # other blocks' cells, netlisted from their own .sch
SKIP = 2          # first vernier cycles: start-up of the dynamic flip-flops, not a decision
# lock bench (long form only: ~10 min per run): vctl at both rails and at points favouring 3T / 5T
# (tauC about 240 / 400 ps on the tb_dll_chain curves of the dcell re-size 9e8664d; at 400 ps the chain
# does not run at all)
LOCK_STARTS = {c: {"low_rail": 0.0, "high_rail": 1.4, "2T_point": v2, "6T_point": v6}
               for c, v2, v6 in (("tt", 0.66, 0.925), ("ss_m20", 0.46, 0.725), ("ff_85", 0.82, 1.155))}
LOCK_TSTOP = 300e-9       # 215 periods after the 25 ns reset
# CI short form: one lock transient (a rail start at the corner where the chain reaches 320 ps), shorter
SHORT_LOCK = {"ss_m20": {"low_rail": 0.0}}
SHORT_TSTOP = 150e-9      # 97 periods after the reset


def netlist() -> None:
    for top in TOPS:
        # gen/dcell and gen/l2f on the symbol path: the DLL top places dcell, dcell_bias and l2f by name
        upstream_netlist(HERE / f"{top}.sch", NETDIR, cwd=HERE, keep_end=True, timeout=120,
                         symbol_dirs=[HERE.parent / d for d in ("dll", "dcell", "l2f")])


def devices(text: str) -> dict:
    """{subckt: sorted [(inst, nets..., cell, W, L, m)]} from a netlist, lower case."""
    subs, cur = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        w = line.lower().split()
        if not w:
            continue
        if w[0] == ".subckt":
            cur = w[1]; subs[cur] = []
        elif w[0] == ".ends":
            cur = None
        elif cur and w[0].startswith("x"):
            kv = dict(x.split("=", 1) for x in w if "=" in x)
            pos = [x for x in w[1:] if "=" not in x]
            subs[cur].append((w[0], *pos, kv.get("w"), kv.get("l"), kv.get("m", kv.get("mu"))))
    return {k: sorted(v) for k, v in subs.items()}


def check_netlists() -> int:
    drawn = {}
    for f in sorted([*HERE.glob("dll_*.spice"), HERE / "dll.spice", HERE / "clkchain16.spice"]):
        drawn.update(devices(f.read_text()))
    made = {}
    for top in TOPS:
        made.update({k: v for k, v in devices((NETDIR / f"{top}.spice").read_text()).items() if k not in EXTERNAL})
    bad = [s for s in drawn if made.get(s) != drawn[s]]
    if bad or set(made) != set(drawn):
        raise runner.BenchError(f"xschem netlist differs from the drawings in {bad or set(made) ^ set(drawn)}")
    return sum(len(v) for v in made.values())


def classify(run: dict, k: int, vdd: float = 1.4) -> str:
    """A decision counts only if the flip-flops (Table 1) and add/rmv all agree at full levels."""
    hi, lo = 0.7 * vdd, 0.3 * vdd
    a, r, p1, p2 = (run[f"{n}_{k}"] for n in ("add", "rmv", "p1", "p2"))
    if a > hi and r < lo and p1 > hi and p2 < lo:
        return "+"
    if r > hi and a < lo and p2 > hi and p1 < lo:
        return "-"
    if a < lo and r < lo:
        return "0"
    return "?"


def dead_zone(dec: str, dts: list[float], step: float) -> tuple[float, float, float]:
    """Window between the last dt up to which every decision is 'rmv' and the first dt from which
    every decision is 'add' (everything inside, 0-0, filtered 1-1 or undecided, counts)."""
    lo = next(i for i in range(len(dec)) if dec[i] != "-") - 1
    hi = max(i for i in range(len(dec)) if dec[i] != "+") + 1
    return (hi - lo - 1) * step, dts[lo], dts[hi]


def lock_vctl(corner: str, locks: dict) -> list[float] | None:
    """End vctl of the corner's lock runs that locked at 4T (None if none ran or locked)."""
    v = [r["vctl_end"] for k, r in locks.items() if k.split(" ", 1)[0] == corner
         and r.get("harmonic") == 4 and r["periods_to_lock"] is not None]
    return v or None


def cv_at(lc: dict, v: float) -> float:
    """Loop-capacitor density (fF/um2) at vctl v, linear between the C-V points of tb_dll_loopcap."""
    import numpy as np
    xs = [float(x) for x in CV_BIAS]
    return float(np.interp(v, xs, [lc[f"cv_{x}"] for x in CV_BIAS]))


def lock_rows(locks: dict) -> list[dict]:
    """Rows of the lock bench per corner, worst over the start points; a start that ends anywhere but
    a 4T lock (another harmonic, a stopped chain, no lock) counts in dll.harmonic_locks."""
    m, rows = results.measurement, []
    for c in CORNERS:
        runs = {k.split(" ", 1)[1]: v for k, v in locks.items() if k.split(" ", 1)[0] == c}
        if not runs:
            continue
        bad = [s for s, r in runs.items() if r.get("harmonic") != 4 or r["periods_to_lock"] is None]
        rows.append(m("dll.harmonic_locks", c, "schematic", len(bad),
                      f"starts {', '.join(runs)}; not at 4T: {', '.join(bad) or 'none'}"))
        good = {s: r for s, r in runs.items() if s not in bad}
        if len(good) != len(runs):
            continue                     # no lock figure where a start did not lock
        worst = max(good.values(), key=lambda r: abs(r["tau_mean"] - loop.TARGET))
        rows.append(m("gen.lock_tauc", c, "schematic", worst["tau_mean"], "mean of the last 40 periods, worst start"))
        rows.append(m("gen.lock_periods", c, "schematic", max(r["periods_to_lock"] for r in good.values()),
                      "clock periods T (tap0 edges) from the end of the reset, worst start"))
        rows.append(m("dll.dither", c, "schematic", max(r["dither_pp"] for r in good.values()), "pp over 40 periods"))
        rows.append(m("dll.static_phase_error", c, "schematic", max(abs(r["phase_error_ps"]) for r in good.values()),
                      "|16 tauC - 4T|, mean of the last 40 periods"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="long form: 0.5 ps steps over +-50 ps and the lock transients (default: the CI short form)")
    ap.add_argument("--lock", default="", help="long form: only these lock runs, e.g. tt:high_rail,ss_m20:low_rail")
    args = ap.parse_args(argv)
    only = {tuple(x.split(":")) for x in args.lock.split(",") if x}
    t0 = time.time()
    netlist()
    ndev = check_netlists()
    step, dt0, ncyc = (1.0, -25.0, 51 + SKIP) if not args.long else (0.5, -50.0, 201 + SKIP)
    # a quarter-step offset keeps the two sources' edges from coinciding (ngspice 'timestep too small')
    dt0 += step / 4 - SKIP * step
    pd_par = {"dt0": dt0 * 1e-12, "dstep": step * 1e-12, "ncyc": ncyc}
    jobs = [runner.Job(HERE / "tb_dll_pd.spice", c, params=pd_par) for c in CORNERS]
    jobs += [runner.Job(HERE / "tb_dll_cp.spice", c) for c in CORNERS]
    jobs += [runner.Job(HERE / "tb_dll_loopcap.spice", c, params={"vlock": VLOCK[c]}) for c in CORNERS]
    jobs += loop.chain_jobs()
    if args.long:
        starts = {c: {k: v for k, v in LOCK_STARTS[c].items() if not only or (c, k) in only} for c in CORNERS}
        lock_jobs = [j for c in CORNERS for j in loop.lock_jobs([c], starts[c], LOCK_TSTOP, 20e-12)]
    else:
        lock_jobs = [j for c, st in SHORT_LOCK.items() for j in loop.lock_jobs([c], st, SHORT_TSTOP, 20e-12)]
    # the lock transients (the longest runs) start first, beside the short benches (runner slots cap the total)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(1) as pool:
        locks_done = pool.submit(loop.run_locks, lock_jobs)
        done = runner.run_jobs(jobs)
        done += locks_done.result()
    pd = {r.job.corner: r.runs[0] for r in done[0:3]}
    cp = {r.job.corner: r.runs[0] for r in done[3:6]}
    lc = {r.job.corner: r.runs[0] for r in done[6:9]}
    chain = {r.job.corner: loop.chain_points(r.runs[0]) for r in done[9:12]}
    locks = {f"{r.job.corner} {r.job.tag}": r.analysis for r in done[12:]}

    m = results.measurement
    rows, fig = [], {"pd": {}, "cp": cp, "loopcap": lc, "vlock": VLOCK, "netlist_devices": ndev,
                     "chain": chain, "lock": locks}
    for c in CORNERS:
        dts = [dt0 + k * step for k in range(ncyc)][SKIP:]
        dec = "".join(classify(pd[c], k) for k in range(ncyc))[SKIP:]
        p12 = ["%d%d" % (pd[c][f"p1_{k}"] > 0.7, pd[c][f"p2_{k}"] > 0.7) for k in range(ncyc)][SKIP:]
        dz, lo, hi = dead_zone(dec, dts, step)
        fig["pd"][c] = {"dt_ps": dts, "decision": dec, "p1p2": p12, "dead_zone_ps": dz, "rmv_until_ps": lo,
                        "add_from_ps": hi, "n00": p12.count("00"), "n11": p12.count("11")}
        rows.append(m("dll.pd_dead_zone", c, "schematic", dz,
                      f"vernier {step} ps steps; rmv up to {lo:+.1f} ps, add from {hi:+.1f} ps"))
    for c in CORNERS:
        v, dens = lock_vctl(c, locks), lc[c]["c_density"]
        where = f"static 320 ps point {VLOCK[c]} V"
        if v is not None:                 # the C-V curve at the vctl the lock runs ended at (lowest density)
            dens, where = min((cv_at(lc[c], x), f"lock run end vctl {x:.3f} V") for x in v)
        rows.append(m("dll.loopcap_density", c, "schematic", dens,
                      f"{where}; 225 um2 pfet_01v8_lvt to vdd + 225 um2 nfet_01v8_lvt to vss"))
        fig["loopcap"][c]["row_density"], fig["loopcap"][c]["row_where"] = dens, where
    rows += lock_rows(locks)
    out = results.write("dll", rows)
    an = runner.BUILD / "analysis"
    an.mkdir(parents=True, exist_ok=True)
    (an / "dll_figures.json").write_text(json.dumps(fig, indent=1) + "\n")
    wall = time.time() - t0
    write_datasheet(fig, step, not args.long, wall)
    for r in rows:
        print(f"{r['id']} {r['corner']} = {r['value']:.3g}  ({r['note']})")
    print(f"dll: {len(rows)} figures -> {out.relative_to(runner.ROOT)}; {ndev} devices netlisted; "
          f"wall {wall:.0f} s on UE_JOBS={runner.workers()}")
    return 0


NOTES = """## Design notes and limitations

- Blocks (all transistors, no ideal element inside a subckt; ideal sources, the 1 uA bias references, the
  Vctl hold source / 200 kohm and the 5 fF output loads only in the benches): dll_inv, dll_invm (mu units),
  dll_and3, dll_ff (positive-edge TSPC + 3 inverters, q = d), dll_pdlogic (add = p1 & !p2 & en,
  rmv = p2 & !p1 & en), dll_pd, dll_cpcell, dll_cp, dll_loopcap. Logic in nfet/pfet_01v8 L = 0.15 um.
- Phase detector: the setup time of the TSPC flip-flop (about 37 ps at tt) alone gave a 74 ps 'together'
  window; each clock therefore reaches the D pins through four inverters and the clock pins through two
  inverters plus a 0.5/0.15 nfet gate load, which cancels most of it. The residue does not track the corners:
  the window is 1-1 (filtered) at ss_m20 and 0-0 at ff_85. The window depends on the simulator settings by
  a few ps: with trap integration or a 20 ps step ff_85 read 4.0-8.5 ps, with a 2 ps step 6.0 (trap) /
  6.5 (gear, used) ps. Sampling instant 0.6 T after the edge; a later decision strobe resolves more of the
  window. No mismatch (Monte Carlo) run of the dead zone yet: a systematic offset between the two
  flip-flops shifts the window centre, mismatch in one widens it.
- en (decision strobe / pulse width) is an input of dll_pd; the 0.5 ns add/rmv pulse that sets the charge
  per decision is made by the bench here and belongs to the loop's top level (not built yet).
- Charge pump: the paper's gate-switching form (M3/M4 switching charge_add between VDD and Vadd_bias)
  was simulated first: at tt the coarse pump delivered 1 fC instead of 8 fC per 0.5 ns and the fine pump
  at ss_m20 0.015 fC (the pump gates cannot slew through the pass gate in 0.5 ns). The built pump keeps
  M1/M2 at the bias voltage and switches their drains; the up/down currents stay adjustable by the two
  reference currents (Vadd_bias / Vrmv_bias). Rev 1 switched the drains off between decisions: n1 rose to
  VDD and n2 fell to 0 and each decision dumped C(n1)(VDD - Vctl) or C(n2) Vctl into Vctl, more than the
  0.25 fC fine charge: fine mismatch +36 % at 0.43 V to -70 % at 1.05 V (tt), -94 % at 1.05 V (ff_85).
  Rev 2 (dll_cpcell) steers instead: M1/M2 conduct all the time, into Vctl through M3/M5 during a decision
  and into vrep through M4/M6 otherwise (make before break: each 'off' gate switches one inverter after the
  'on' gate). vrep (dll_vrep) is the replica half-cell of dcell_bias on the DLL's own vbn: the replica
  loop holds it at Vctl, so n1/n2 no longer swing. The mismatch no longer runs away with Vctl (table above:
  tt -25..+6 %, ff_85 +3..+63 % with the worst at the clamp end), but a corner offset stays (ss_m20 up
  ~35 % below down: charge injection of the regular-vt switches, whose overdrive is small at -20C);
  pfet_01v8_lvt steering switches (tried) made ff_85 worse (+40..+100 %). A bang-bang loop tolerates an
  up/down ratio away from 1 (it changes the limit-cycle pattern, not the lock point); the fine step sizes
  are in the loop-capacitor table.
- Loop capacitor: 225 um2 of pfet_01v8_lvt; density from a 1 MHz AC current at the lock voltage.
- In the loop the pump runs from dll_pbias (no bench reference); its coarse part is 15 units (was 31: with
  the replica bias lagging vctl by several periods the coarse loop ended far past 2 tauC = T/2;
  upstream_edges.dll_model now has a `latency` setting that shows the same overshoot).

## Open problems found by closing the loop (state after the dcell re-size 9e8664d, l2f rev 5, pump rev 2)

- Chain (gen/dcell, issue 3): with the re-sized cell at schematic level the 16-element chain holds
  tauC up to ~310 ps at tt (0.85 V; 392 ps at 0.90 V: tap16 stopped), ~300 ps at ss_m20 (0.65 V; stopped
  at 0.70 V) and only ~250 ps at ff_85 (1.00 V; stopped at 1.05 V) (table above; the cell is sized for the
  extracted wiring). So 320 ps is at or past the stop at tt, and out of reach at ff_85: no 4T lock is
  possible at ff_85 in this view, and at tt only within a few mV of the stop.
- Converters (dll_cvt): with l2f rev 5 the converter path switches rail to rail at the lock voltages of
  every corner (a scratch bench, tap -> dcell -> lsbuf -> dll_cvt at fixed vctl: l2f output 0.0-1.5 V at
  ss_m20 0.50/0.58 V, tt 0.75/0.79 V, ff_85 0.94/0.99 V with the old cell; 0.09-1.47 V at ss_m20 0.62 V and
  0.24-1.44 V at tt 0.84 V with the re-sized cell and lsbuf); rev 4 stopped switching there. The saved
  lock run above confirms it: t2_r, ref_r and ref_f toggle 0-1.46 V every period.
- Lock (short form, ss_m20 from the low rail, 150 ns): the coarse loop ramps vctl from the clamp
  (0.435 V) at ~3-8 mV per period and tauC rises monotonically 153 -> 320 ps in ~68 periods, but the coarse
  detector does not leave coarse when 2 tauC passes T/2: vctl runs on to 0.80 V, tauC past 329 ps and the
  chain stops (dll.harmonic_locks = 1, listed in spec/open_failures.yaml). A rerun with the detector nodes
  saved (scratch, 110 ns) shows why: the converted tap2 edge (t2_r) reaches the coarse detector 380 ps
  before the converted reference falling edge (ref_f) at vctl 0.43 V, 160 ps before at 0.65 V and still
  120 ps before at 0.69 V, where the fixture's tauC is already ~310-330 ps (2 tauC = T/2 would put them
  together). So every coarse decision is 'add' (rmv_c never fires): the tap2 path runs ~100 ps ahead of
  the reference twin at the lock point while vctl ramps. Candidates: the chain's replica bias (34 cells on
  one dcell_bias) lagging vctl differently from the DLL's own bias, or a static skew between the reference
  twin and tap0; to be separated with vctl held (no loop) next.
- Loop capacitor: the pfet_01v8_lvt cap (gate vctl, source VDD) holds 3.85 fF/um2 at the new tt lock
  voltage 0.86 V (Vsg 0.54 V, near the collapse) and 4.1 / 4.3 at ss_m20 / ff_85: dll.loopcap_density
  fails at tt (listed). An nfet_01v8_lvt cap to vss for part of the area (in inversion above ~0.6 V) would
  hold it at the higher lock voltages; not done.
- Pump: rev 2 (current steering into vrep) removes the Vctl-dependent charge sharing (table above); a
  corner offset of the up/down ratio remains (ss_m20 ~ -35 %, ff_85 ~ +25 %). dll.pd_dead_zone 2 / 6 / 7 ps
  (limit 8), not changed.
""".splitlines()


TOP_NOTES = """## The DLL top (dll.sch) and the bench fixture (clkchain16.sch)

Ports: vdd vss ck_ref rst tap2_p tap2_n tap16_p tap16_n vctl locked. Inside (all transistors and poly
resistors, no ideal element):
- reference twin: ck_ref and its complement through one clock element (2 dcells on the DLL's own
  dcell_bias) = the twin of the chain's input element, so the loop sets t(tap16) - t(tap0) = 4T. The core
  must make its tap0 the same way (inverter + 2 dcells from ck_ref, as clkchain16 does).
- each compared clock (reference twin, tap2, tap16) passes one dcell (a tap sees one cell input), a
  dll_lsbuf (4 fingers a device, the tail / load ratio of the re-sized dcell so its low level is vctl) and
  dll_cvt: two l2f (gen/l2f rev 5, shared with the stage) whose fast rising edges set and reset a nand latch
  through short pulses, so the full-swing clock has ~50 % duty (the l2f alone is high ~300 ps too long,
  which puts a 1-1 (no action) band into the detector's range). q rises at the input's rise, qb at its
  fall, through the same path.
- coarse detector: dll_pd(tap2 q, reference qb): tap 2 against the reference's FALLING edge; fine detector:
  dll_pd(tap16 q, reference q). Strobes: fine from 6 slow inverters after the reference edge until the
  opposite edge (~0.4 ns), coarse from 10 (~0.2 ns, half the coarse charge).
- control: NOR SR latch 'fine' cleared by rst and set by the first strobed coarse decision that is not
  'add' (rmv, or together / 1-1 inside the detector's window: with rmv alone the coarse loop stalled in its
  window for good, seen in a run); crs = !(fine | rst) enables the coarse detector and the coarse pump
  units; add/rmv = OR of both detectors; locked = fine. (The lock transients below ran before this change.)
- pump reference without an external source: dll_pbias (nfet W 0.42 L 20, gate at vdd, sinking from the
  pump's vbp diode; a pfet mirror sources the same current into the vbn diode). The pump steers its idle
  current into vrep (dll_vrep: a quarter-size replica half-cell on the DLL's vbn, held at vctl).
- dll_clamp: while rst is high two switches connect a poly divider (xhigh_po 0.69 um, L 2.4 / 1.2 um) with
  its tap on vctl: vctl reaches 0.43-0.48 V in 20 ns from either rail at all three corners (measured on a
  clamp bench during the design). A diode-connected nfet_lvt clamp gave 0.49-0.58 V, above the ss_m20 lock
  point; a clamp to VSS stops the replica bias (the chain does not toggle at vctl = 0).
""".splitlines()


def loop_section(fig: dict, figs: Path, ci: bool = False) -> list[str]:
    loop.plot_chain(fig["chain"], figs / "chain_tau_swing.png")
    L = [*TOP_NOTES, "", "## Clock chain at half rate against vctl (tb_dll_chain, clkchain16, period 2T = 2.56 ns)", "",
         "tauC = (t(tap16) - t(tap0)) / 16 (the tap16 edge chosen by the tap4 estimate); 'stopped' = tap16 no "
         "longer crosses near the expected time; swing = peak differential voltage left at tap16.", "",
         "| corner | vctl (V) | tauC from tap16 (ps) | tauC from tap4 (ps) | tap16 swing (V) |", "|---|---|---|---|---|"]
    for c, pts in fig["chain"].items():
        for p in pts:
            t16 = "stopped" if p["tau_ps"] is None else f"{p['tau_ps']:.1f}"
            t4 = "-" if p["tau4_ps"] is None else f"{p['tau4_ps']:.1f}"
            L.append(f"| {c} | {p['vctl']:.3f} | {t16} | {t4} | {p['swing16']:.3f} |")
    L += ["", "![chain](figures/chain_tau_swing.png)", ""]
    if fig["lock"]:
        loop.plot_lock(fig["lock"], figs / "lock_transient.png")
        n_all = sum(len(v) for v in LOCK_STARTS.values())
        tstop = SHORT_TSTOP if ci else LOCK_TSTOP
        L += ["## Lock transients (tb_dll_lock" + (", CI short form: SHORT_LOCK" if ci else ", long form") + ")", "",
              f"{len(fig['lock'])} of the {n_all} start points were run for this datasheet; each run: "
              f"{TRST_NS} ns reset, then to {tstop * 1e9:.0f} ns, max time step {fig.get('lock_tmax_ps', 20):.0f} ps. "
              "tauC per clock period T (every tap0 edge, rising and falling) from tap0/tap16 (tap16's edge of the same "
              "polarity chosen by the tap4 estimate); periods counted in T from the end of the reset; medium / fine "
              "= time the coarse and medium gears ended.", "",
              "| corner, start | periods simulated | periods to lock | medium from (ns) | fine from (ns) | "
              "mean tauC last 40 (ps) | dither pp (ps) | 16 tauC - 4T (ps) | harmonic (16 tauC / T) | vctl at end (V) | "
              "locked flag | chain toggling at end |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for k, r in fig["lock"].items():
            f = lambda x, fmt: "-" if x is None else fmt.format(x)
            L.append(f"| {k} | {r['periods']} | {f(r['periods_to_lock'], '{}')} | {f(r.get('medium_from_ns'), '{:.1f}')} | "
                     f"{f(r.get('fine_from_ns'), '{:.1f}')} | {f(r.get('tau_mean'), '{:.1f}')} | "
                     f"{f(r.get('dither_pp'), '{:.2f}')} | {f(r.get('phase_error_ps'), '{:+.1f}')} | "
                     f"{f(r.get('harmonic'), '{}')} | {r['vctl_end']:.3f} | {r['locked_flag_end']} | {r['chain_alive_end']} |"
                     + (f" (simulation stopped: {r['sim_error'].split('; log')[0]})" if r.get("sim_error") else ""))
        L += ["", "![lock](figures/lock_transient.png)", ""]
    else:
        L += ["Lock transients: long form only (`python -m gen.dll.measure --long`, ~10 min per start point).", ""]
    return L


def write_datasheet(fig: dict, step: float, ci: bool, wall: float) -> None:
    import matplotlib.pyplot as plt

    figs = HERE / "figures"
    code = {"+": 1, "-": -1, "0": 0, "?": 0.5}
    f, ax = plt.subplots(figsize=(7, 3.6))
    for i, c in enumerate(CORNERS):
        d = fig["pd"][c]
        ax.step(d["dt_ps"], [code[x] + 0.04 * (i - 1) for x in d["decision"]], where="mid", label=c)
    ax.set_xlabel("phase difference t(phi2) - t(phi1) (ps)")
    ax.set_ylabel("-1 rmv, 0 none, 0.5 undecided, +1 add")
    ax.set_xlim(-15, 15)
    ax.grid(alpha=0.3); ax.legend()
    save_figure(f, figs / "pd_decision.png")

    f, axs = plt.subplots(1, 3, figsize=(12, 3.6))
    for c in CORNERS:
        v = [float(x) for x in VOUT]
        for kind, ax in zip(PUMP, axs):
            up = [fig["cp"][c][f"qup_{kind}_{x}"] for x in VOUT]
            l, = ax.plot(v, up, "-o", ms=3, label=f"{c} up")
            if kind != "coarse":          # the coarse pump only adds
                dn = [fig["cp"][c][f"qdn_{kind}_{x}"] for x in VOUT]
                ax.plot(v, dn, "--s", ms=3, color=l.get_color(), label=f"{c} down")
            ax.set_title(f"{kind} pump, 1 ns decision")
    for ax in axs:
        ax.set_xlabel("Vctl (V)"); ax.set_ylabel("charge per decision (fC)"); ax.grid(alpha=0.3)
    axs[2].legend(fontsize=7)
    save_figure(f, figs / "cp_charge.png")

    f, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        l, = ax.plot([float(x) for x in CV_BIAS], [fig["loopcap"][c][f"cv_{x}"] for x in CV_BIAS], "-o", ms=3, label=c)
        ax.plot([VLOCK[c]], [fig["loopcap"][c]["c_density"]], "*", ms=12, color=l.get_color())
    ax.axhline(4.0, color="k", ls=":", label="spec min 4.0")
    ax.set_xlabel("Vctl (V)"); ax.set_ylabel("C / gate area, pfet + nfet parts (fF/um2)")
    ax.grid(alpha=0.3); ax.legend()
    save_figure(f, figs / "loopcap_cv.png")

    L = ["# DLL: phase detector, charge pump, loop capacitor, the DLL top and its closed loop", "",
         f"Generated by `python -m gen.dll.measure{'' if ci else ' --long'}` ({wall:.0f} s wall, "
         f"UE_JOBS={runner.workers()}); schematic view, schematics gen/dll/*.sch netlisted by xschem "
         f"({fig['netlist_devices']} device/instance lines checked against the dll_*.spice drawings).", "",
         "## Phase detector (dll_pd: two TSPC flip-flops + 1-1 filter, paper Table 1)", "",
         f"Vernier bench tb_dll_pd: phi1 at 781.25 MHz, phi2 with period T + {step} ps, so the phase "
         "difference dt = t(phi2) - t(phi1) steps by one step per clock; add/rmv sampled 0.6 T after each edge. "
         "Dead zone = window between the last dt up to which every decision is rmv and the first dt from "
         "which every decision is add (0-0, filtered 1-1 and undecided all count).", "",
         "| corner | dead zone (ps) | rmv up to (ps) | add from (ps) | 0-0 samples | 1-1 samples | early (dt=-20) p1,p2 | late (dt=+20) p1,p2 |",
         "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        d = fig["pd"][c]
        i_e = min(range(len(d["dt_ps"])), key=lambda i: abs(d["dt_ps"][i] + 20))
        i_l = min(range(len(d["dt_ps"])), key=lambda i: abs(d["dt_ps"][i] - 20))
        L.append(f"| {c} | {d['dead_zone_ps']:.1f} | {d['rmv_until_ps']:+.1f} | {d['add_from_ps']:+.1f} | "
                 f"{d['n00']} | {d['n11']} | {d['p1p2'][i_e]} (rmv) | {d['p1p2'][i_l]} (add) |")
    L += ["", "Table 1 as measured: phi1 first (dt > window) gives p1first,p2first = 1,0 -> add; phi2 first gives "
          "0,1 -> rmv; inside the window the flip-flops read 0,0 (together) or 1,1 (invalid), and the control "
          "logic turns both into no action. Spec dll.pd_dead_zone <= 8 ps.", "",
          "![PD decision](figures/pd_decision.png)", "",
          "## Charge pump (dll_cp)", "",
          "Source-switched pump: M1/M2 held at Vadd_bias/Vrmv_bias from bias diodes fed by 1 uA references "
          "(bench sources), series switches steer the current; fine = 1 unit (0.5 uA), medium = 1 + 8 units, "
          "coarse = 1 + 60 units. Charge per 1 ns add or rmv pulse (the loop's strobe window is ~1 ns), Vctl held "
          "by a source (tb_dll_cp), idle leakage subtracted; up / down in fC, mismatch = (up - down) / mean.", "",
          "| corner | Vctl (V) | fine up / down | medium up / down | coarse up (add only) | mismatch fine / medium (%) |",
          "|---|---|---|---|---|---|"]
    for c in CORNERS:
        q = fig["cp"][c]
        for x in VOUT:
            ud = [(q[f"qup_{k}_{x}"], q[f"qdn_{k}_{x}"]) for k in PUMP[:2]]
            L.append(f"| {c} | {x} | " + " | ".join(f"{u:.3f} / {d:.3f}" for u, d in ud)
                     + f" | {q[f'qup_coarse_{x}']:.2f} | " + " / ".join(f"{200 * (u - d) / (u + d):+.0f}" for u, d in ud) + " |")
    L += ["", "![charge](figures/cp_charge.png)", "",
          "## Loop capacitor (dll_loopcap: pfet_01v8_lvt to VDD + nfet_01v8_lvt to VSS, 2 x 225 um2)", "",
          "| corner | static Vlock (V) | C density there (fF/um2) | C total (fF) | row value (fF/um2), where | "
          "fine step up/down (mV) | medium step up/down (mV) | coarse step up, per ns of addp (mV) | start Vctl (V) | "
          "pump idle leakage into Vctl (nA) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        l = fig["loopcap"][c]
        L.append(f"| {c} | {VLOCK[c]} | {l['c_density']:.2f} | {l['c_total_ff']:.0f} | "
                 f"{l['row_density']:.2f}, {l['row_where']} | "
                 + " | ".join(f"{l[f'step_up_{k}_mv']:.3f} / {l[f'step_dn_{k}_mv']:.3f}" for k in PUMP[:2])
                 + f" | {l['step_up_coarse_mv']:.2f}"
                 + f" | {l['v_start']:.3f} | {l['leak_na']:.1f} |")
    L += ["", "Steps: dll_cp driving dll_loopcap from the static lock voltage (tb_dll_loopcap), one 1 ns decision "
          "each. Spec dll.loopcap_density >= 4.0 fF/um2 (total C / total gate area). Leakage = (start Vctl - "
          "Vlock) / 200 kohm hold resistor (bench).",
          "", "![C-V](figures/loopcap_cv.png)", "", *loop_section(fig, figs, ci), *NOTES]
    (HERE / "datasheet.md").write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    raise SystemExit(main())
