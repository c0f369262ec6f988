"""DLL: phase detector, charge pump, loop capacitor, the DLL top and its closed loop (issue 4).

    python -m gen.dll.measure [--long] [--lock corner:start,...]

1. netlists gen/dll/dll_pd.sch, dll_cp.sch, dll_loopcap.sch, dll.sch and clkchain16.sch with xschem into
   build/netlist/dll/ and checks them device by device against the *.spice drawings the schematics were
   made from (the cells of gen/dcell and gen/l2f come from their own schematics);
2. runs tb_dll_pd (vernier phase sweep), tb_dll_cp (charge per decision over Vctl), tb_dll_loopcap (C per
   um2 over Vctl, Vctl step per decision) and tb_dll_chain (the half-rate clock-chain fixture against a
   fixed vctl: tauC and the swing left at tap16) at tt, ss_m20, ff_85, and tb_dll_lock (the DLL closing the
   loop over the fixture): the short form one start (SHORT_LOCK, to SHORT_TSTOP), --long every start of
   LOCK_STARTS at every corner to LOCK_TSTOP, and their rows;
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
# lock bench starts: vctl at both rails and at points favouring the false lock points 16 tauC = 2T and 6T
# (tauC 160 / 480 ps on the half-rate tb_dll_chain curves); the reset clamp brings every start to ~0.53 V
LOCK_STARTS = {c: {"low_rail": 0.0, "high_rail": 1.4, "2T_point": v2, "6T_point": v6}
               for c, v2, v6 in (("tt", 0.66, 0.925), ("ss_m20", 0.46, 0.725), ("ff_85", 0.82, 1.155))}
LOCK_TSTOP = 380e-9       # 277 periods T after the 25 ns reset (the fine gear settles by ~330 ns at ff_85)
LOCK_TMAX = 20e-12
# CI short form: one lock transient from a rail at the corner with the slowest chain bias, the long form's
# time step (so it is the long-form run of that start, cut at SHORT_TSTOP)
SHORT_LOCK = {"ss_m20": {"low_rail": 0.0}}
SHORT_TSTOP = 300e-9      # 215 periods T after the reset: lock (<= 200) and the last 40 periods
SHORT_TMAX = LOCK_TMAX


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
                      "clock periods T from the end of the reset (by time), worst start"))
        rows.append(m("dll.dither", c, "schematic", max(r["dither_pp"] for r in good.values()), "pp over 40 periods"))
        rows.append(m("dll.static_phase_error", c, "schematic", max(abs(r["phase_error_ps"]) for r in good.values()),
                      "|16 tauC - 4T|, mean of the last 40 periods"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="long form: 0.5 ps steps over +-50 ps and the lock transients (default: the CI short form)")
    ap.add_argument("--lock", default="", help="long form: only these lock runs, e.g. tt:high_rail,ss_m20:low_rail")
    ap.add_argument("--reanalyse", action="store_true",
                    help="no simulation: rows and datasheet from the saved figures and the lock waveforms in build/sim")
    args = ap.parse_args(argv)
    if args.reanalyse:
        return reanalyse(not args.long)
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
        lock_jobs = [j for c in CORNERS for j in loop.lock_jobs([c], starts[c], LOCK_TSTOP, LOCK_TMAX)]
    else:
        lock_jobs = [j for c, st in SHORT_LOCK.items() for j in loop.lock_jobs([c], st, SHORT_TSTOP, SHORT_TMAX)]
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

    fig = {"pd": {}, "cp": cp, "loopcap": lc, "vlock": VLOCK, "netlist_devices": ndev, "chain": chain,
           "lock": locks, "lock_tmax_ps": (LOCK_TMAX if args.long else SHORT_TMAX) * 1e12, "pd_step_ps": step}
    for c in CORNERS:
        dts = [dt0 + k * step for k in range(ncyc)][SKIP:]
        dec = "".join(classify(pd[c], k) for k in range(ncyc))[SKIP:]
        p12 = ["%d%d" % (pd[c][f"p1_{k}"] > 0.7, pd[c][f"p2_{k}"] > 0.7) for k in range(ncyc)][SKIP:]
        dz, lo, hi = dead_zone(dec, dts, step)
        fig["pd"][c] = {"dt_ps": dts, "decision": dec, "p1p2": p12, "dead_zone_ps": dz, "rmv_until_ps": lo,
                        "add_from_ps": hi, "n00": p12.count("00"), "n11": p12.count("11")}
    return report(fig, not args.long, time.time() - t0)


def report(fig: dict, ci: bool, wall: float) -> int:
    """Rows, build/results/dll.json, build/analysis/dll_figures.json and the datasheet from the figures."""
    m = results.measurement
    rows, lc, locks, step = [], fig["loopcap"], fig["lock"], fig["pd_step_ps"]
    for c in CORNERS:
        d = fig["pd"][c]
        rows.append(m("dll.pd_dead_zone", c, "schematic", d["dead_zone_ps"],
                      f"vernier {step} ps steps; rmv up to {d['rmv_until_ps']:+.1f} ps, add from {d['add_from_ps']:+.1f} ps"))
    for c in CORNERS:
        v, dens = lock_vctl(c, locks), lc[c]["c_density"]
        where = f"static 320 ps point {VLOCK[c]} V"
        if v is not None:                 # the C-V curve at the vctl the lock runs ended at (lowest density)
            dens, where = min((cv_at(lc[c], x), f"lock run end vctl {x:.3f} V") for x in v)
        rows.append(m("dll.loopcap_density", c, "schematic", dens,
                      f"{where}; 225 um2 pfet_01v8_lvt to vdd + 225 um2 nfet_01v8_lvt to vss"))
        lc[c]["row_density"], lc[c]["row_where"] = dens, where
    rows += lock_rows(locks)
    fig["wall_s"] = wall
    out = results.write("dll", rows)
    an = runner.BUILD / "analysis"
    an.mkdir(parents=True, exist_ok=True)
    (an / "dll_figures.json").write_text(json.dumps(fig, indent=1) + "\n")
    write_datasheet(fig, step, ci, wall)
    for r in rows:
        print(f"{r['id']} {r['corner']} = {r['value']:.3g}  ({r['note']})")
    print(f"dll: {len(rows)} figures -> {out.relative_to(runner.ROOT)}; {fig['netlist_devices']} devices netlisted; "
          f"wall {wall:.0f} s on UE_JOBS={runner.workers()}")
    return 0


def reanalyse(ci: bool) -> int:
    """Rows and datasheet again from build/analysis/dll_figures.json, the lock runs re-read from their
    waveforms in build/sim (after a change of the lock analysis, without simulating again)."""
    fig = json.loads((runner.BUILD / "analysis" / "dll_figures.json").read_text())
    # every lock run of the table's starts simulated on the present netlist (waveform newer than it)
    made, old = (NETDIR / "dll.spice").stat().st_mtime, fig["lock"]
    fig["lock"] = {}
    for c in CORNERS:
        for start in LOCK_STARTS[c]:
            wave = runner.BUILD / "sim" / f"tb_dll_lock_{c}_{start}" / "wave.txt"
            if wave.exists() and wave.stat().st_mtime > made:
                err = old.get(f"{c} {start}", {}).get("sim_error")
                fig["lock"][f"{c} {start}"] = loop.analyse_lock(wave.parent) | ({"sim_error": err} if err else {})
    fig["reanalysed"] = True
    fig.setdefault("pd_step_ps", 1.0 if ci else 0.5)
    return report(fig, ci, fig.get("wall_s", 0.0))


NOTES = """## Design notes and limitations

- Blocks (all transistors, no ideal element inside a subckt; ideal sources, the 1 uA bias references, the
  Vctl hold source / 200 kohm and the 5 fF output loads only in the benches): dll_inv, dll_invm (mu units),
  dll_and3, dll_nand2, dll_nor2, dll_ff (positive-edge TSPC + 3 inverters, q = d), dll_pdlogic
  (add = p1 & !p2 & en, rmv = p2 & !p1 & en), dll_pd, dll_cpcell, dll_cpfine, dll_cp, dll_loopcap,
  dll_lsbuf, dll_cvt, dll_vrep, dll_rbias, dll_pbias, dll_clamp. Logic in nfet/pfet_01v8 L = 0.15 um.
  Design history and the trial runs behind each choice: docs/analysis/dll-half-rate.md.
- Phase detector: each clock reaches the flip-flop D pins through four inverters and the clock pins
  through two plus a 0.5/0.15 nfet gate load, which cancels most of the TSPC setup time (alone it gave a
  74 ps 'together' window). The residue does not track the corners (1-1 at ss_m20, 0-0 at ff_85). The
  vernier bench runs at 781.25 MHz: the window is a property of the flip-flops' setup, not of the clock
  period (in the loop the inputs are the half-rate converter outputs, high ~T). No mismatch run yet.
- Odd multiples are traps, not repellers: with the half-rate clock at 50 % duty, 16 tauC = 3T or 5T puts
  tap16's rising edge on the reference's falling edge, so both detector flip-flops sample a moving edge and
  read 1-1 or 0-0 (no action). A trial run whose medium gear was pushed past 400 ps by the chain's lag sat
  at tauC = 405.9 ps (5.07 T) with vctl constant for 200 ns. The gears keep the fine detector inside
  (3T, 5T) instead: the pre-lock holds the settled tauC near 300-320 ps and the medium gear starts only
  when the chain itself has caught up (tap4 at tap0's fall less 2 inverter delays).
- Charge pump (rev 2, current steering into vrep): M1/M2 conduct all the time, into vctl during a decision
  and into vrep (dll_vrep, a replica of vctl on the DLL's bias) otherwise, so n1/n2 do not swing and share
  no charge with vctl (rev 1 switched the sources off: fine mismatch +36 % to -94 % over vctl). The coarse
  banks only add. A pump whose coarse pulse was proportional to the phase error (t4 high and tap0's fall
  not yet come) stalled at ff_85: below ~100 ps the charge injection of the 60 steering gates outweighed the
  pumped charge and vctl drifted down by ~1 mV per decision.
- Loop capacitor: 225 um2 pfet_01v8_lvt (gate vctl, source VDD: the chain's loads are referred to VDD) +
  225 um2 nfet_01v8_lvt to VSS. The pfet part alone held 3.85 fF/um2 at the full-rate tt lock voltage (its
  collapse starts near Vsg = |Vth|, vctl above ~0.8 V at tt and ~0.65 V at ss_m20); the nfet part holds
  6.8-7.5 fF/um2 over 0.6-1.1 V at every corner (C-V table of the design: scratch AC bench, 25 um2 each).
  The larger C (2.5-2.9 pF) also lowers the fine step.
- Reset clamp (dll_clamp): a poly divider (xhigh_po 0.69 um, two in parallel, L 2.4 / 1.8 um) through two
  switches: vctl is ~0.52 V at the end of the 25 ns reset from either rail (lock figure). After a rail start
  the chain's own dcell_bias needs up to ~100 ns (ss_m20) to come back (its OTA slews); the pre-lock does
  not wait for it, the gear change does.
- Current: the replica line (12 dcells, 3 lsbufs, 3 converters, its bias) adds about as much as the three
  compared paths; it could be switched off once fine1 is set (not done). No DLL current row exists.
- ff_85 does not lock (table above): the pre-lock holds the settled tauC at ~302 ps there (the replica line
  runs ~18 ps slower than the chain at ff_85), and the gear change needs the chain's tap4 within 2 inverter
  delays (~50 ps at ff_85) of tap0's fall, 4 tauC >= ~1230 ps, tauC >= ~307 ps: the chain never gets there
  and coarse never ends (dll.harmonic_locks ff_85 = 4, no lock figures). Fix under trial: the gear change 4
  inverter delays early (tauC >= ~295 ps at ff_85; ss_m20 then changes gear at ~275 ps, where the guard
  and the medium gear take over).
- tt from the high rail: dither 1.04 ps pp over the last 40 periods (limit 1.0), still settling (the fine
  gear started at 215 ns); the other three tt starts 0.42-0.60 ps.
- The top (gen/top) needs the core to export tap0 and tap4 (branch s4-core); gen/top/mksch.py connects
  them, top.sch is to be regenerated once the core's symbol has those pins.
""".splitlines()


TOP_NOTES = """## The DLL top (dll.sch) and the bench fixture (clkchain16.sch)

Ports: vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked (was ck_ref and tap2: the chain
now carries the half-rate clock, so the reference is the chain's own tap0, which the core exports; the
reference twin on the DLL's bias is gone and with it its 5-16 ps of bias skew against tap0). Inside (all
transistors and poly resistors, no ideal element):
- each compared tap (tap0, tap4, tap16) passes one dcell (a tap sees one cell input; a dummy dcell on a4
  and a16 matches the replica line's load on a0), a dll_lsbuf and dll_cvt (two l2f whose fast rising edges
  set and reset a nand latch: q rises at the tap's rise, qb at its fall, through the same path). Every
  compared converter output drives one detector input and one inverter only: with the strobe gates on
  ref_r / ref_f the fine loop settled 37 ps (at tap16) late and the coarse hand-over came after T.
- coarse (pre-lock on a replica): a line of 12 dcells from the reference buffer on its own fast replica
  bias (dll_rbias: OTA tail 4x, a quarter of the compensation cap; settles in ~5-10 ns where the chain's
  dcell_bias takes 10-20 ns, and ~100 ns at ss_m20 after a start from a rail, slew-limited). Detector pdr
  (8 dcells = 4 tauC against tap0's fall, both delayed 2 inverters) holds vctl at 4 tauC = T in settled
  tauC on the medium pump; flip-flops 'far' (10 dcells rise before tap0's fall) and 'very far' (12) add
  15 and 45 coarse units. The chain's own coarse detector, dll_pd(tap4 q delayed 2 inverters, tap0 qb),
  only ends the gear: its first strobed decision that is not 'add' (the chain has caught up to 4 tauC ~ T)
  sets fine1. Every decision taken on the chain's taps while its bias was still moving ran vctl 40-95 ps of
  tauC past the lock (trial runs).
- guard: the gear latches are held reset while 'far' (settled tauC below ~270 ps) or 'slow' (8 dcells not
  yet risen 6 inverters after tap0's fall: above ~360-390 ps) is set, so a gear change taken on a chain
  that is not up yet (high-rail start at ss_m20: its bias needs ~90 ns) falls back to the pre-lock.
- medium, then fine: dll_pd(tap16 q, tap0 q), 16 tauC = 4T. Medium (4 units + the fine half unit) until the
  detector has said both add and rmv, or a strobed decision finds tap16 within ~2 inverter delays of tap0;
  then the fine half unit alone. locked = fine.
- strobes: a detector acts from 6 inverters after its reference edge to 2 after the opposite one (~1 ns of
  the 1.28 ns half period, once per 2T). The old strobe lines of slow inverters (dll_invs, L 0.5) did not
  switch at ss_m20 and are gone.
- pump reference without an external source: dll_pbias (nfet W 0.42 L 20, gate at vdd).
- clkchain16 (bench fixture): a 16-element chain (2 dcells per element) on its own replica bias, driven
  through its input element by an ideal half-rate differential clock (bench source, tanh of a sine: the
  pulse source made ngspice abort near 130 ns with 'timestep too small' at one of its edges); tap0, tap4 and
  tap16 each carry two cell inputs.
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
         + ("lock waveforms re-read by `--reanalyse`, " if fig.get("reanalysed") else "")
         + f"UE_JOBS={runner.workers()}); schematic view, schematics gen/dll/*.sch netlisted by xschem "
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
