"""The table keeps every brief row, with the brief's figure exactly as written."""
import re
from pathlib import Path

import pytest

from upstream_edges import spec

BRIEF = spec.ROOT.parent / "shared" / "brief.md"
NUMBER = re.compile(r"\d+(?:\.\d+)?(?:\+/-\d+)?\s*(?:ps|ns|mA|mm2|um2|mV|%|minutes|clock periods|sigma)")


@pytest.fixture(scope="module")
def brief() -> str:
    if not BRIEF.is_file():
        pytest.fail(f"{BRIEF} is missing: the table is checked against the brief")
    return BRIEF.read_text()


def acceptance_bullets(text: str) -> list[str]:
    """The '- ' acceptance lines of the use cases."""
    return [line[2:].strip() for line in text.splitlines() if line.startswith("- ")]


def brief_rows():
    return [r for r in spec.rows() if r["brief"] != "derived"]


def test_every_acceptance_bullet_has_a_row(brief):
    bullets = acceptance_bullets(brief)
    assert len(bullets) >= 15, "the brief's acceptance lists were not found"
    quotes = [r["brief_quote"] for r in brief_rows()]
    missing = [b for b in bullets if not any(q in b for q in quotes)]
    assert not missing, f"brief rows missing from spec/specs.yaml: {missing}"


def test_every_brief_figure_is_in_some_row(brief):
    """Each number of a bullet (20 ps, 320+/-8 ps, 2.5 mA ...) is a row's brief figure."""
    for bullet in acceptance_bullets(brief):
        rows = [r for r in brief_rows() if r["brief_quote"] in bullet]
        for figure in NUMBER.findall(bullet):
            if figure.startswith("16") or figure in ("640 ps",):   # scale of the design, not limits
                continue
            assert any(figure.replace(" ", "") in r["brief"].replace(" ", "") for r in rows), \
                f"figure '{figure}' of '{bullet}' is not printed in any row"


def test_ci_paragraph_rows(brief):
    ci = next(p for p in brief.split("\n\n") if p.startswith("CI must run"))
    quoted = [r for r in brief_rows() if r["brief_quote"] in ci]
    for needed in ("60 minutes", "full DRC deck", "LVS with pins and device sizes",
                   "write-and-read pattern test", "mis-sized", "net shorted", "short form of every test bench"):
        assert any(needed in r["brief_quote"] for r in quoted), f"CI paragraph item '{needed}' has no row"


def test_quotes_and_figures_are_verbatim(brief):
    for r in brief_rows():
        assert r["brief_quote"] in brief, f"{r['id']}: brief_quote is not verbatim from the brief"
        assert r["brief"] in r["brief_quote"], f"{r['id']}: brief figure '{r['brief']}' not in its quote"


def test_rows_are_complete():
    ids = set()
    for r in spec.rows():
        for field in ("id", "block", "figure", "unit", "brief", "limit", "conditions", "bench", "views"):
            assert field in r, f"{r.get('id')}: missing {field}"
        assert r["id"].split(".")[0] == r["block"], f"{r['id']}: id not prefixed by its block"
        assert r["limit"].get("min") is not None or r["limit"].get("max") is not None, r["id"]
        for c in r["conditions"]["corners"]:
            assert c == "all" or spec.corner(c)
        ids.add(r["id"])


def test_revised_limits_have_reasons():
    for r in brief_rows():
        if r.get("limit_from"):     # a limit that is another row's limit ("below its limit")
            other = spec.row(r["limit_from"])["limit"]
            assert r["limit"].get("max") == other.get("min") or r["limit"].get("min") == other.get("max"), r["id"]
            continue
        nums = [float(x) for x in re.findall(r"\d+(?:\.\d+)?", r["brief"])]
        for a, b in re.findall(r"(\d+(?:\.\d+)?)\+/-(\d+(?:\.\d+)?)", r["brief"]):
            nums += [float(a) - float(b), float(a) + float(b)]
        lim = [v for v in (r["limit"].get("min"), r["limit"].get("max")) if v is not None]
        same = all(any(abs(v - n) < 1e-9 for n in nums) or v == 0 or v == 1 for v in lim)
        if not same:
            assert r.get("revision"), f"{r['id']}: limit {r['limit']} differs from the brief '{r['brief']}' without a written reason"


def test_simulated_corners_cover_typical_and_two_extremes():
    names = {spec.corner(c)["section"] + str(spec.corner(c)["temp"])
             for r in spec.rows() for c in r["conditions"]["corners"] if c != "all"}
    assert {"tt27", "ss-20", "ff85"} <= names
    assert all(spec.corner(c)["vdd"] == 1.4 for c in spec.load()["corners"])


def test_table_is_frozen_and_limits_unchanged():
    data = spec.load()
    assert str(data["frozen"]) == "2026-12-16", "the table was frozen at the first milestone"
    assert spec.limits_digest(data) == data["frozen_digest"], \
        "a frozen limit changed: a revision needs its written reason in docs/hand-analysis.md and a renewed digest"


def test_hand_analysis_names_every_brief_row():
    text = (spec.ROOT / "docs" / "hand-analysis.md").read_text()
    for r in brief_rows():
        if r["block"] in ("gen", "sram"):
            assert r["id"] in text, f"{r['id']} not stated in docs/hand-analysis.md"
