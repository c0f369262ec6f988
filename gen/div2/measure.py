"""Divide-by-2 (gen/div2) into the half-rate clock chain: duty cycle at tap0 and tap16, delay, swing, current.

    python -m gen.div2.measure [--long]

Netlists gen/div2/div2.sch (and dcell, dcell_bias, l2f), runs tb_div2_duty at tt (short form, CI: ~60 s on one
slot) or at tt, ss_m20 and ff_85 (--long) with each
corner's vctl (tauC = 320 ps) from build/results/tau_corners.json (gen.stage.measure), and finds the
differential zero crossings of the divider output, tap0 and tap16 over the last 8 half-rate periods.
Every edge of the half-rate clock is a clock event, so the figure that matters is the spacing of successive
events: high time - T (ps; 0 = 50 % duty). The driver fails (exit 1) when tap0's |high time - T| exceeds
DUTY_LIMIT_PS at a corner. Writes build/gen/div2.json (figures only: no spec row is assigned to the
divider), gen/div2/datasheet.md and gen/div2/figures/div2_taps.png.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from gen.core.measure import crossings, duty, element_delay, read_wave
from gen.netlist import netlist
from upstream_edges import runner
from upstream_edges.event_model import load_corner_taus
from upstream_edges.plots import save_figure

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_m20", "ff_85")
T_PS = 1280.0
DUTY_LIMIT_PS = 2.0            # event spacing error at tap0 (hand analysis 4: a few ps of the 20 ps budget)
TSTOP_NS, TSTEP_PS, T_SETTLE_NS = 24.0, 4.0, 10.0
COLS = ["ck_in", "dp", "dn", "tap0_p", "tap0_n", "tap16_p", "tap16_n", "i_div", "dmp", "dmn"]
TAU_CELLS = runner.BUILD / "results" / "tau_corners.json"
OUT = runner.BUILD / "gen" / "div2.json"


def analyse(w: dict) -> dict:
    t0 = T_SETTLE_NS * 1e3
    div = duty(w["t"], w["dp"] - w["dn"], t0)
    mid = duty(w["t"], w["dmp"] - w["dmn"], t0)
    tap0 = duty(w["t"], w["tap0_p"] - w["tap0_n"], t0)
    tap16 = duty(w["t"], w["tap16_p"] - w["tap16_n"], t0)
    ck, d = crossings(w["t"], w["ck_in"], 0.7)
    ckr = ck[d > 0]
    late = w["t"] > t0

    def delay(events):            # ck_in rising edge -> event (the latest rising edge at least 100 ps before it)
        return float(np.mean([e - ckr[ckr < e - 100][-1] for e in events]))

    # master output events against the slave's: T/2 apart when ck_in is 50 % (the core's ck against ckb)
    ev_s = np.sort(np.concatenate([div["rise"], div["fall"]]))
    ev_m = np.sort(np.concatenate([mid["rise"], mid["fall"]]))
    mid_lag = float(np.mean([m - ev_s[ev_s < m][-1] for m in ev_m if (ev_s < m).any()]))
    return {"div": {k: v for k, v in div.items() if k not in ("rise", "fall")}, "mid_after_out_ps": mid_lag,
            "tap0": {k: v for k, v in tap0.items() if k not in ("rise", "fall")},
            "tap16": {k: v for k, v in tap16.items() if k not in ("rise", "fall")},
            "ck_to_tap0_rise_ps": delay(tap0["rise"]), "ck_to_tap0_fall_ps": delay(tap0["fall"]),
            "tau_rise_ps": element_delay(tap0, tap16)["rise"], "tau_fall_ps": element_delay(tap0, tap16)["fall"],
            "swing_div_v": float(np.ptp(w["dp"][late])), "swing_tap0_v": float(np.ptp(w["tap0_p"][late])),
            "swing_tap16_v": float(np.ptp(w["tap16_p"][late])),
            "i_div_ua": float(-np.mean(w["i_div"][late]) * 1e6)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gen.div2.measure", description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="tt, ss_m20 and ff_85 (default: tt)")
    long = ap.parse_args(argv).long
    corners = CORNERS if long else ("tt",)
    t_start = time.time()
    for c in ("div2/div2", "dcell/dcell", "dcell/dcell_bias", "l2f/l2f"):
        netlist(HERE.parent / f"{c}.sch")
    if not TAU_CELLS.exists():
        print(f"{TAU_CELLS} missing: run python -m gen.stage.measure first", file=sys.stderr)
        return 2
    tau = {c: load_corner_taus(TAU_CELLS, c) for c in corners}
    jobs = [runner.Job(HERE / "tb_div2_duty.spice", c, params={
        "vctl": round(tau[c]["vctl_v"], 4), "cw": 0, "tstep": TSTEP_PS * 1e-12, "tstop": TSTOP_NS * 1e-9})
        for c in corners]
    res, waves = {}, {}
    for c, r in zip(corners, runner.run_jobs(jobs)):
        waves[c] = read_wave(r.workdir / "wave1", COLS)
        res[c] = dict(analyse(waves[c]), vctl_v=tau[c]["vctl_v"])
    bad = []
    for c, a in res.items():
        print(f"{c}: vctl {a['vctl_v']:.4f} V; high - T: divider {a['div']['skew_ps']:+.2f} ps, "
              f"tap0 {a['tap0']['skew_ps']:+.2f} ps, tap16 {a['tap16']['skew_ps']:+.2f} ps; "
              f"ck_in -> tap0 rise {a['ck_to_tap0_rise_ps']:.1f} / fall {a['ck_to_tap0_fall_ps']:.1f} ps; "
              f"tau per element rise {a['tau_rise_ps']:.1f} / fall {a['tau_fall_ps']:.1f} ps; swing divider "
              f"{a['swing_div_v']:.3f} tap0 {a['swing_tap0_v']:.3f} tap16 {a['swing_tap16_v']:.3f} V; "
              f"master events {a['mid_after_out_ps']:.1f} ps after the output's; "
              f"divider current {a['i_div_ua']:.1f} uA")
        if not abs(a["tap0"]["skew_ps"]) <= DUTY_LIMIT_PS:
            bad.append(c)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(res, indent=1) + "\n")
    from gen.div2 import datasheet
    datasheet.write(res, waves, time.time() - t_start, long)
    print(f"wrote {OUT}; {time.time() - t_start:.0f} s")
    if bad:
        print(f"tap0 duty off by more than {DUTY_LIMIT_PS} ps at {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
