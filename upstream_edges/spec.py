"""The specification table, spec/specs.yaml: the single source of truth.

Rows carry the brief's limit as written (`brief`, with the exact sentence it
comes from in `brief_quote`) beside the frozen limit (`limit`: min/max) that
the checker holds measurements against.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "specs.yaml"


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    data = yaml.safe_load(Path(path or SPEC_FILE).read_text())
    ids = [r["id"] for r in data["rows"]]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise ValueError(f"{path or SPEC_FILE}: duplicate row ids {sorted(dup)}")
    return data


def corner(name: str) -> dict:
    corners = load()["corners"]
    if name not in corners:
        raise KeyError(f"unknown corner '{name}'; spec/specs.yaml has {sorted(corners)}")
    return corners[name]


def rows() -> list[dict]:
    return load()["rows"]


def row(row_id: str) -> dict:
    for r in rows():
        if r["id"] == row_id:
            return r
    raise KeyError(f"no row '{row_id}' in spec/specs.yaml")


def limits_digest(data: dict | None = None) -> str:
    """Digest of every row's frozen limit: a changed limit must renew `frozen_digest` deliberately."""
    import hashlib
    import json

    rows_ = (data or load())["rows"]
    items = sorted((r["id"], r["limit"].get("min"), r["limit"].get("max")) for r in rows_)
    return hashlib.sha256(json.dumps(items).encode()).hexdigest()[:16]
