"""Measured figures as the benches write them, for the spec checker.

Every bench driver writes build/results/<name>.json: a list of
{"id", "corner", "view", "value", "note"} where id is a row of spec/specs.yaml,
corner a corner name of that file (or "all" for a figure over corners),
view "schematic" or "extracted" (or "model", "layout", "ci").
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import spec

RESULTS = spec.ROOT / "build" / "results"
# files in build/results that are not measurement lists (read by other tools)
NOT_ROWS = {"tau_corners.json"}
VIEWS = ("schematic", "extracted", "layout", "model", "ci")


def measurement(row_id: str, corner: str, view: str, value: float, note: str = "") -> dict:
    spec.row(row_id)                      # unknown ids fail here, at the bench
    if corner != "all":
        spec.corner(corner)
    if view not in VIEWS:
        raise ValueError(f"view '{view}' is not one of {VIEWS}")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{row_id} {corner} {view}: measured value is NaN")
    return {"id": row_id, "corner": corner, "view": view, "value": value, "note": note}


def write(name: str, rows: list[dict]) -> Path:
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    path.write_text(json.dumps(rows, indent=1) + "\n")
    return path


def collect(folder: Path = RESULTS) -> list[dict]:
    found = []
    for path in sorted(Path(folder).glob("**/*.json")):
        if path.name in NOT_ROWS:
            continue
        rows = json.loads(path.read_text())
        if not isinstance(rows, list) or not all(isinstance(r, dict) and "id" in r for r in rows):
            raise ValueError(f"{path}: not a list of measurements; figures that are not rows of the "
                             "table belong outside build/results/")
        for r in rows:
            found.append(dict(r, source=str(path.relative_to(folder))))
    return found
