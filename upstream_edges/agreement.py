"""Agreement between two views of one block, and planted drifts that the agreement must catch.

A view is anything that turns one stimulus (from tests/cases) into a trace: a list of records in
the order the block produces them (the SRAM: (address, word) per read; the generator: output edges).
compare() holds two traces record by record; compare_edges() holds a transistor edge list against
the event model's after removing one fixed latency (rows gen.model_edges and gen.edge_error).

A Drift is a named change planted in a copy of one view (never in the sources): its `make`
returns the drifted view. check_drifts() runs, for each drift, the drifted view against the other
view and reports it caught when the agreement fails; the clean pair must agree, or nothing counts.
The count of drifts not caught is the row reg.view_drift.
"""
from __future__ import annotations

import statistics
from dataclasses import dataclass
from typing import Any, Callable, Sequence

Trace = Sequence[Any]


def compare(a: Trace, b: Trace, names: tuple[str, str] = ("a", "b"), limit: int = 20) -> list[str]:
    """Differences between two traces, one line each (at most `limit` record lines); [] = agree."""
    out = []
    if len(a) != len(b):
        out.append(f"{names[0]} has {len(a)} records, {names[1]} {len(b)}")
    bad = [(i, x, y) for i, (x, y) in enumerate(zip(a, b)) if x != y]
    out += [f"record {i}: {names[0]} {x}, {names[1]} {y}" for i, x, y in bad[:limit]]
    if len(bad) > limit:
        out.append(f"... {len(bad) - limit} more differing records")
    return out


def compare_edges(model: list[dict], measured: list[dict], tol_ps: float) -> dict:
    """Hold measured output edges against the model's, both as [{"t" (ps), "stage", "pulse", "level"}].

    Edges pair by (pulse, stage); one fixed latency (the median of the paired differences) is
    removed. Returns {"unmatched": edges in one list only or with another level, "out_of_order":
    paired edges whose order differs, "max_error_ps", "latency_ps", "ok"} where ok means no
    unmatched or reordered edge and every error within tol_ps.
    """
    km = {(e["pulse"], e["stage"]): e for e in model}
    kt = {(e["pulse"], e["stage"]): e for e in measured}
    if len(km) != len(model) or len(kt) != len(measured):
        raise ValueError("two edges with the same (pulse, stage) in one list")
    both = sorted(set(km) & set(kt), key=lambda k: km[k]["t"])
    unmatched = len(set(km) ^ set(kt)) + sum(km[k]["level"] != kt[k]["level"] for k in both)
    order_t = sorted(both, key=lambda k: kt[k]["t"])
    out_of_order = sum(x != y for x, y in zip(both, order_t))
    diffs = [kt[k]["t"] - km[k]["t"] for k in both]
    lat = statistics.median(diffs) if diffs else 0.0
    err = max((abs(d - lat) for d in diffs), default=0.0)
    return dict(unmatched=unmatched, out_of_order=out_of_order, max_error_ps=err, latency_ps=lat,
                ok=unmatched == 0 and out_of_order == 0 and err <= tol_ps and bool(both))


@dataclass
class Drift:
    name: str
    side: str                                  # which view is drifted: "behavioural" or "transistor"
    make: Callable[[], Callable[[Any], Trace]]  # builds the drifted copy, returns its view
    what: str = ""


@dataclass
class DriftResult:
    name: str
    side: str
    caught: bool
    differences: list[str]
    what: str = ""


def check_drifts(behavioural: Callable[[Any], Trace], transistor: Callable[[Any], Trace], stimulus: Any,
                 drifts: list[Drift], names=("behavioural", "transistor")) -> tuple[list[str], list[DriftResult]]:
    """(differences of the clean pair, one DriftResult per drift). A drift counts as caught only
    when the clean pair agrees and the drifted pair does not."""
    ref = {"behavioural": behavioural(stimulus), "transistor": transistor(stimulus)}
    clean = compare(ref["behavioural"], ref["transistor"], names)
    out = []
    for d in drifts:
        if d.side not in ref:
            raise ValueError(f"drift {d.name}: side '{d.side}' is not behavioural or transistor")
        other = "transistor" if d.side == "behavioural" else "behavioural"
        got = d.make()(stimulus)
        pair = (got, ref[other]) if d.side == "behavioural" else (ref[other], got)
        diff = compare(*pair, names)
        out.append(DriftResult(d.name, d.side, bool(diff) and not clean, diff, d.what))
    return clean, out
