"""Planted bitcell faults (sram/bitcell/faults.py): each fault makes its own check fail on the faulty
copy, the same check passes on the clean copy, and (where the fault allows) the other check still
passes on the faulty copy."""
import re

import pytest

from upstream_edges import spec
from sram.bitcell import faults


@pytest.fixture(scope="module")
def run():
    return faults.run_all()


def test_clean_copy_passes_drc_and_lvs(run):
    c = run["clean"]
    assert c.drc_errors == 0, c.drc
    assert c.lvs_match and c.pins_ok and not c.property_errors, c.report


def test_poly_spacing_fails_drc_only(run):
    x = run["poly_spacing"]
    assert sum(n for why, n in x.drc.items() if "(poly.2)" in why) >= 1, x.drc
    assert x.drc_errors >= 1
    assert run["clean"].drc_errors == 0
    assert x.lvs_match, f"the poly stub is on the same net; LVS must still match ({x.report})"


def test_open_bitline_fails_lvs_only(run):
    x = run["open_bitline"]
    assert not x.lvs_match and not x.pins_ok, x.report
    assert run["clean"].lvs_match
    assert x.drc_errors == 0, x.drc


def test_short_fails_lvs_with_a_net_fewer(run):
    x = run["short"]
    assert not x.lvs_match, x.report
    m = re.search(r"^Number of nets: (\d+) \*\*Mismatch\*\* +\|Number of nets: (\d+)", x.lvs_text, re.M)
    assert m and int(m.group(1)) == int(m.group(2)) - 1, "expected the layout to have one net fewer"
    assert run["clean"].lvs_match
    assert x.drc_errors == 0, x.drc


def test_missized_is_a_property_error_not_a_topology_mismatch(run):
    x = run["missized"]
    assert x.topology_match and x.pins_ok, x.report
    assert x.property_errors and not x.lvs_match
    assert re.search(r"^\s*w circuit1: 0\.6\s+circuit2: 0\.42", x.lvs_text, re.M), x.report
    assert not run["clean"].property_errors


def test_weak_pulldown_drops_read_snm_below_limit(run):
    lim = spec.row("reg.fault_short_pulldown")["limit"]["max"]
    f, c = run["snm"]["short_pulldown"], run["snm"]["clean"]
    assert f["snm_read_box"] < lim, f
    assert c["snm_read_box"] >= spec.row("sram.read_snm")["limit"]["min"], c
    # the boxed figure is the bench's own on the clean cell
    assert c["snm_read_box"] == pytest.approx(c["snm_read"], abs=0.5)
    # the cell still holds: hold SNM stays far above its limit
    assert f["snm_hold_box"] >= spec.row("sram.hold_snm")["limit"]["min"]


def test_rows_are_the_table_asks_and_all_caught(run):
    rows, ok = faults.build_rows(run)
    assert ok
    ids = {r["id"] for r in rows}
    assert ids == {"reg.fault_poly_spacing", "reg.fault_open_bitline", "reg.fault_short",
                   "reg.fault_missized", "reg.fault_short_pulldown"}
    for r in rows:
        row = spec.row(r["id"])
        assert r["view"] in row["views"], r
        assert r["corner"] in row["conditions"]["corners"], r
        lim = row["limit"]
        assert lim.get("min", -1e99) <= r["value"] <= lim.get("max", 1e99), r


def test_planter_on_a_mag_copy_catches_its_fault_and_passes_the_clean_copy(run, tmp_path):
    """upstream_edges.faults on a cell given as .mag files (as an array or macro layout would be):
    the clean copy's saved bitcell.mag, copied again, with the bitline cut planted by a Python
    mutation of the copied .mag text instead of a Magic edit."""
    from upstream_edges import faults as planter
    mag = faults.WORK / "clean" / "bitcell.mag"
    target = planter.Target("bitcell", faults.WORK / "bitcell_sch.spice", [mag], drc_ignore=faults.TAP_RULES)

    def cut_bitline(work):
        # the BL met1 track (x 0.37..0.60 um = 74..120 internal units) loses its rectangle(s); the
        # contact below and the pin label stay, so the bl pin no longer reaches the pass gate
        text = (work / "bitcell.mag").read_text().splitlines()
        out, layer, cut = [], None, 0
        for line in text:
            if line.startswith("<< "):
                layer = line[3:-3].strip()
            if layer == "metal1" and line.startswith("rect ") and line.split()[1] == "74" and line.split()[3] == "120":
                cut += 1
                continue
            out.append(line)
        assert cut >= 1, "no BL met1 rectangle found in the .mag copy"
        (work / "bitcell.mag").write_text("\n".join(out) + "\n")

    fault = planter.Fault("open_bitline_mag", "lvs", mutate=cut_bitline)
    checks = planter.plant(target, [fault], tmp_path)
    got, lines = planter.report([fault], checks)
    assert checks["clean"].lvs_match and checks["clean"].drc_errors == 0, checks["clean"].report
    assert got == {"open_bitline_mag": True}, lines
    assert mag.read_text() != (tmp_path / "open_bitline_mag" / "bitcell.mag").read_text()


def test_a_fault_needs_a_known_check_and_a_change():
    from upstream_edges.faults import Fault
    with pytest.raises(ValueError):
        Fault("x", "erc", edit="paint poly")
    with pytest.raises(ValueError):
        Fault("x", "lvs")
