"""Row-cell layout generator (upstream_edges/rowcell.py): finger widths keep W x m on the grid, the
parameter copy writes m in for netgen, and the generated delay cell passes DRC and LVS while a copy
with one via1 removed (an open) fails LVS, one whose bias track is widened onto the next track (a
short) fails LVS, and one whose bias track comes 0.06 um from the next track fails DRC only."""
import re
from pathlib import Path

import pytest

from gen.dcell.layout import dcell
from upstream_edges import runner
from upstream_edges.rowcell import Device, RowCell, check, rail_contacts, specialise


def test_fingers_keep_total_width_on_grid():
    fingers = RowCell._fingers(None, Device("x", "n", "nfet", "d", "g", "s", 0.42, 0.5, m=31), 1.0)
    assert len(fingers) == 14
    assert abs(sum(fingers) - 0.42 * 31) < 1e-9
    assert all(abs(f / 0.005 - round(f / 0.005)) < 1e-9 and f <= 1.0 for f in fingers)


def test_rail_contacts_on_grid_inside_cell():
    xs = rail_contacts(6.4)
    assert xs[0] == 0.6 and xs[-1] == 5.8
    assert all(abs((x - 0.2) / 0.4 - round((x - 0.2) / 0.4)) < 1e-9 for x in xs)


def test_specialise_writes_subckt_parameters(tmp_path):
    src = tmp_path / "h.spice"
    src.write_text(".subckt top a y vdd vss\nxi a y vdd vss inv mu=8\nxj a y vdd vss inv\n.ends\n"
                   ".subckt inv a y vdd vss mu=1\nXmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 m={mu}\n.ends\n")
    text = specialise(src, tmp_path / "o.spice").read_text()
    assert "xi a y vdd vss inv__mu_8" in text and "xj a y vdd vss inv__mu_1" in text
    assert "W=0.5 m=8" in text and "W=0.5 m=1" in text and "{mu}" not in text


@pytest.fixture(scope="module")
def cell():
    c, sch = dcell()
    work = runner.BUILD / "test_rowcell"
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "clean.tcl"
    tcl.write_text(c.tcl())
    return c, sch, work, tcl


def test_clean_cell_passes(cell):
    c, sch, work, tcl = cell
    v = check(c, tcl, sch, work / "clean")
    assert not v.drc, v.drc
    assert v.lvs.ok, v.lvs.problems


def test_missing_via_fails_lvs(cell):
    c, sch, work, tcl = cell
    lines = tcl.read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if l.endswith("paint via1"))
    (work / "open.tcl").write_text("\n".join(lines[:i] + lines[i + 1:]))
    v = check(c, work / "open.tcl", sch, work / "open")
    assert not v.lvs.ok


def widen_vbn(c, tcl: Path, by: float, out: Path) -> Path:
    """Copy of the cell's Tcl with the vbn track (track 0, the whole width) widened upwards."""
    text = tcl.read_text()
    y0 = c.track_y(c.assign["vbn"]) - 0.14
    assert any(t == 1 for t in c.assign.values())     # a neighbour on track 1
    pat = re.compile(r"^(box values \S+ (\S+)um \S+ (\S+)um ; paint metal2)$", re.M)
    m = next(m for m in pat.finditer(text) if abs(float(m.group(2)) - y0) < 1e-6)
    bad = m.group(1).replace(f"{m.group(3)}um ; paint", f"{float(m.group(3)) + by:.3f}um ; paint")
    out.write_text(text[:m.start()] + bad + text[m.end():])
    return out


def test_widened_bias_track_shorts_and_fails_lvs(cell):
    c, sch, work, tcl = cell
    v = check(c, widen_vbn(c, tcl, 0.42, work / "short.tcl"), sch, work / "short")
    assert not v.lvs.ok


def test_track_too_close_fails_drc_only(cell):
    c, sch, work, tcl = cell
    v = check(c, widen_vbn(c, tcl, 0.08, work / "close.tcl"), sch, work / "close")
    assert any("(met2.2)" in why for why in v.drc), v.drc
    assert v.lvs.ok

def test_fix_grounded_caps_removes_extresist_double_count(tmp_path):
    """extresist puts each coupling onto the grounded C as well (magic issue 550): the fix brings a
    net's grounded C back to the plain extraction's substrate C, and keeps a lost coupling grounded."""
    from upstream_edges.rowcell import fix_grounded_caps
    plain = tmp_path / "c.spice"
    plain.write_text("C0 a b 0.5f\nC1 a vss 0.3f\nC2 b vss 0.2f\nC3 a t# 0.1f\nC4 t# vss 0.05f\n")
    rc = tmp_path / "rc.spice"
    # a and b keep their coupling; a's nodes carry 0.3 + 0.5 + 0.1 (doubled couplings), t lost its coupling
    rc.write_text("C0 a b 0.5f\nC1 a.t0 vss 0.5f\nC2 a.n0 vss 0.4f\nC3 b.t0 vss 0.7f\nC4 t.t0 vss 0.15f\n")
    out = fix_grounded_caps(rc, plain)
    caps = {}
    for line in rc.read_text().splitlines():
        w = line.split()
        caps[w[1]] = caps.get(w[1], 0.0) + float(w[3].rstrip("f"))
    assert abs(caps["a.t0"] + caps["a.n0"] - (0.3 + 0.1)) < 1e-6     # substrate + the lost coupling to t
    assert abs(caps["b.t0"] - 0.2) < 1e-6
    assert abs(caps["t.t0"] - (0.05 + 0.1)) < 1e-6
    assert abs(caps["a"] - 0.5) < 1e-9                               # the kept coupling is untouched
    assert abs(out["a"][0] - 0.9) < 1e-9 and (tmp_path / "rc.raw").exists()
