"""16 clock elements (32 dcells) at 781.25 MHz (tb_dcell_chain): the tauC range the chain holds at the
DLL's clock, in a given view of the cell and its bias. Used by gen.dcell.layout for both views.

A sweep point is valid when every element passes the edge on (16 delays found), the last element's
delay is within 10 % of the first's (no decay along the chain) and tap 16 keeps at least 80 % of tap 1's
single-ended swing and at least 0.25 V. The range is the first to the last point of the first run of
valid points from the fast end (Vctl at the 0.43 V clamp) on; clamp_valid says whether the clamp point
itself is valid (gen.dcell.layout runs the chain at the clamp and at the tune bench's 320 ps and
368 ps points, so the range is between those).
"""
from __future__ import annotations

import re
from pathlib import Path

from upstream_edges import runner

HERE = Path(__file__).resolve().parent
BENCH = HERE / "tb_dcell_chain.spice"
NELEM = 16


def no_wire_estimate(text: str, view: str, cw: str | None = None) -> str:
    """The extracted view carries its own wiring: drop the benches' wiring estimate (cw) there; the
    schematic view keeps the bench's cw, or takes the given one (e.g. "0.85f" for the compact cell)."""
    value = "0" if view == "extracted" else cw
    return re.sub(r"(?m)^(\.param .*\bcw=)\S+", r"\g<1>" + value, text) if value else text


def at_period(text: str, per: str | None) -> str:
    """The chain bench at another clock period (e.g. "2.56n", the half-rate clock of
    docs/analysis/half-rate-clock.md): its .param per and its control-block per."""
    if not per:
        return text
    text = re.sub(r"(?m)^(\.param .*\bper=)\S+", r"\g<1>" + per, text)
    return re.sub(r"(?m)^(\s*let per = )\S+", r"\g<1>" + per, text)


def wire_estimate() -> str:
    """The benches' wiring estimate per cell output (the .param cw of tb_dcell_tune), e.g. "3.2f"."""
    return re.search(r"(?m)^\.param .*\bcw=(\S+)", (HERE / "tb_dcell_tune.spice").read_text()).group(1)


def bench(view: str, cell_net: Path, bias_net: Path, work: Path, per: str | None = None,
          cw: str | None = None) -> Path:
    text = at_period(no_wire_estimate(BENCH.read_text(), view, cw), per)
    text = text.replace("../../build/net/dcell.spice", str(cell_net)).replace(
        "../../build/net/dcell_bias.spice", str(bias_net))
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"tb_dcell_chain_{view}.spice"
    path.write_text(f"* {view} view of tb_dcell_chain.spice (written by gen.dcell.chain)\n" + text)
    return path


def job(tb: Path, corner: str, v0: float, dv: float, npts: int) -> runner.Job:
    return runner.Job(tb, corner, params=dict(v0=v0, dv=dv, npts=npts), tag=f"chain{v0:.3f}")


def points(run: dict) -> list[dict]:
    pts = []
    k = 0
    while f"vctl_{k}" in run:
        d = [run.get(f"d{j}_{k}", 0.0) for j in range(1, NELEM + 1)]
        p = dict(vctl=run[f"vctl_{k}"], d=d, sw1=run.get(f"sw1_{k}", 0.0), sw16=run.get(f"sw16_{k}", 0.0),
                 icell=run.get(f"icell_{k}", 0.0))
        found = all(x > 0 for x in d)
        p["tau"] = sum(d) / NELEM if found else None
        p["valid"] = (found and abs(d[-1] - d[0]) <= 0.1 * d[0] and p["sw16"] >= 0.8 * p["sw1"]
                      and p["sw16"] >= 0.25)
        pts.append(p)
        k += 1
    return pts


def tau_range(pts: list[dict]) -> dict:
    """Fast and slow end of the valid run from the first sweep point on, and the Vctl of 320 ps in it."""
    span = []
    for p in pts:
        if p["valid"]:
            span.append(p)
        elif span:
            break
    out = dict(fast=span[0]["tau"] if span else None, slow=span[-1]["tau"] if span else None,
               vfast=span[0]["vctl"] if span else None, vslow=span[-1]["vctl"] if span else None, v320=None,
               n_valid=len(span), clamp_valid=bool(pts) and pts[0]["valid"])
    for a, b in zip(span, span[1:]):
        if a["tau"] <= 320.0 <= b["tau"]:
            out["v320"] = a["vctl"] + (320.0 - a["tau"]) / (b["tau"] - a["tau"]) * (b["vctl"] - a["vctl"])
    return out
