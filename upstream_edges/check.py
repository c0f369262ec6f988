"""Spec checker: hold every measured figure against its frozen limit.

    python -m upstream_edges.check [--results DIR] [--spec FILE] [--out DIR]

Prints one line per (row, corner, view) that the table asks for, with the
measured value, the frozen limit and the brief's figure; writes
build/report/spec.md and build/results.json; exits 1 when a measured row
fails (or a bench reported an id the table does not know), 0 otherwise.
A required point that no bench has measured yet prints "not measured". A failing point listed in
spec/open_failures.yaml (a known defect with its issue and reason) prints "FAIL (open, issue N)" and
does not fail the check; a listed point that is not measured, or not a point of the table, does.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import results as results_mod
from . import spec as spec_mod


def limit_text(lim: dict) -> str:
    lo, hi = lim.get("min"), lim.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "(none)"


def passes(value: float, lim: dict) -> bool:
    lo, hi = lim.get("min"), lim.get("max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def required_points(row: dict) -> list[tuple[str, str]]:
    cond = row.get("conditions", {})
    corners = cond.get("corners", ["all"])
    return [(c, v) for v in row.get("views", ["schematic"]) for c in corners]


def evaluate(spec: dict, measured: list[dict]) -> tuple[list[dict], list[str]]:
    """Return (table rows, errors). Each table row has pass True/False/None."""
    rows_by_id = {r["id"]: r for r in spec["rows"]}
    errors = [f"{m.get('source', '?')}: id '{m['id']}' is not a row of the table"
              for m in measured if m["id"] not in rows_by_id]
    table = []
    for row in spec["rows"]:
        lim = row["limit"]
        points = required_points(row)
        seen = set()
        for m in measured:
            if m["id"] != row["id"]:
                continue
            key = (m["corner"], m["view"])
            seen.add(key)
            if key not in points:
                errors.append(f"{row['id']}: measured at {key}, which the table does not ask for")
            table.append(dict(id=row["id"], corner=m["corner"], view=m["view"], measured=m["value"],
                              unit=row["unit"], limit=limit_text(lim), brief=row["brief"],
                              pass_=passes(m["value"], lim), note=m.get("note", "")))
        for corner, view in points:
            if (corner, view) not in seen:
                table.append(dict(id=row["id"], corner=corner, view=view, measured=None,
                                  unit=row["unit"], limit=limit_text(lim), brief=row["brief"],
                                  pass_=None, note=""))
    return table, errors


OPEN_FILE = spec_mod.ROOT / "spec" / "open_failures.yaml"


def load_open(path: Path) -> dict:
    """(id, corner, view) -> entry of the open-failures register (empty when the file is absent)."""
    if not path.exists():
        return {}
    import yaml
    entries = (yaml.safe_load(path.read_text()) or {}).get("open") or []
    out = {}
    for e in entries:
        for k in ("id", "corner", "view", "issue", "reason"):
            if k not in e:
                raise ValueError(f"{path}: entry {e} has no '{k}'")
        out[(e["id"], str(e["corner"]), e["view"])] = e
    return out


def apply_open(table: list[dict], register: dict) -> tuple[list[str], list[str]]:
    """Mark listed failing points open; return (errors, notices)."""
    errors, notices = [], []
    points = {(t["id"], t["corner"], t["view"]): t for t in table}
    for key, e in register.items():
        t = points.get(key)
        if t is None:
            errors.append(f"open_failures: {key} is not a point of the table")
        elif t["pass_"] is None:
            errors.append(f"open_failures: {key} is listed as open but not measured")
        elif t["pass_"]:
            notices.append(f"open_failures: {key} now passes ({fmt(t['measured'])}): remove it from the list")
        else:
            t["open"] = e["issue"]
    return errors, notices


def verdict(t: dict) -> str:
    if t["pass_"] is False and t.get("open") is not None:
        return f"FAIL (open, issue {t['open']})"
    return {True: "pass", False: "FAIL", None: "not measured"}[t["pass_"]]


def fmt(v) -> str:
    return "-" if v is None else f"{v:.4g}"


def render_text(table: list[dict]) -> str:
    head = ("id", "corner", "view", "measured", "unit", "frozen limit", "brief", "verdict")
    lines = [[t["id"], t["corner"], t["view"], fmt(t["measured"]), t["unit"], t["limit"], t["brief"], verdict(t)]
             for t in table]
    widths = [max(len(str(x)) for x in col) for col in zip(head, *lines)]
    out = ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip() for row in [head, *lines]]
    return "\n".join(out)


def render_md(table: list[dict], spec: dict) -> str:
    out = [f"# Specification check\n",
           f"Table frozen: {spec.get('frozen', 'not yet')}. Source: spec/specs.yaml.\n",
           "| id | corner | view | measured | unit | frozen limit | brief | verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for t in table:
        out.append(f"| {t['id']} | {t['corner']} | {t['view']} | {fmt(t['measured'])} | {t['unit']} | "
                   f"{t['limit']} | {t['brief']} | {verdict(t)} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=results_mod.RESULTS)
    ap.add_argument("--spec", type=Path, default=spec_mod.SPEC_FILE)
    ap.add_argument("--out", type=Path, default=spec_mod.ROOT / "build")
    ap.add_argument("--open", type=Path, default=OPEN_FILE, help="register of known failing points")
    args = ap.parse_args(argv)

    spec = spec_mod.load(str(args.spec))
    table, errors = evaluate(spec, results_mod.collect(args.results))
    open_errors, notices = apply_open(table, load_open(args.open))
    errors += open_errors
    print(render_text(table))
    (args.out / "report").mkdir(parents=True, exist_ok=True)
    (args.out / "report" / "spec.md").write_text(render_md(table, spec))
    (args.out / "results.json").write_text(json.dumps(
        [dict(id=t["id"], corner=t["corner"], view=t["view"], measured=t["measured"],
              limit=t["limit"], brief=t["brief"], pass_=t["pass_"], open_issue=t.get("open")) for t in table], indent=1)
        .replace('"pass_"', '"pass"') + "\n")
    counts = {v: sum(verdict(t) == v for t in table) for v in ("pass", "FAIL", "not measured")}
    n_open = sum(verdict(t).startswith("FAIL (open") for t in table)
    for e in errors:
        print(f"ERROR: {e}", file=sys.stderr)
    for n in notices:
        print(f"NOTE: {n}")
    for t in table:
        if t.get("open") is not None and t["pass_"] is False:
            print(f"OPEN FAIL: {t['id']} {t['corner']} {t['view']} = {fmt(t['measured'])} {t['unit']} "
                  f"(limit {t['limit']}, brief {t['brief']}; issue {t['open']})")
    print(f"check: {counts['pass']} pass, {counts['FAIL']} fail, {n_open} open fails (spec/open_failures.yaml), "
          f"{counts['not measured']} not measured, {len(errors)} errors")
    return 1 if counts["FAIL"] or errors else 0


if __name__ == "__main__":
    sys.exit(main())
