"""Compact delay cell (gen/dcell/layout_compact.py): the drawing is on the 5 nm grid and mirror-
symmetric between its halves (equal outp/outn wiring), the diode gate line is the next cell's input
gate, and Magic/netgen pass the cell and a 3-cell tile while a copy without the out poly contact (an
open) and a tile schematic without the per-cell twist both fail LVS."""
import re

import pytest

from gen.dcell import layout_compact as lc
from gen.netlist import netlist
from upstream_edges import runner


def test_unit_on_grid_and_mirror_symmetric():
    rects = set(lc.unit().rects)
    assert all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for r in rects for v in r[1:])
    mirrored = {(l, x1, lc.r5(lc.H - y2), x2, lc.r5(lc.H - y1)) for l, x1, y1, x2, y2 in rects}
    assert mirrored == rects


def test_diode_gate_line_is_next_input_gate():
    assert abs(lc.X_DIODE - (lc.X_IN + lc.P)) < 1e-9
    polys = [r for r in lc.unit().rects if r[0] == "poly"]
    # the diode line reaches the out contact's row, where the next cell's input gate line starts
    diode = [r for r in polys if abs((r[1] + r[3]) / 2 - lc.X_DIODE) < 1e-6 and r[2] < lc.H / 2]
    inp = [r for r in polys if abs((r[1] + r[3]) / 2 - lc.X_IN) < 1e-6 and r[2] < lc.H / 2]
    assert diode and inp and max(r[4] for r in diode) > min(r[2] for r in inp)


def test_node_caps_fold_resistor_nodes(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text("C1 a.n1 vss 0.2f\nC2 a.n2 b 0.1f\nC3 b vss 0.05f\nR1 a.n1 a.n2 10\n")
    caps = lc.node_caps(f)
    assert abs(caps["a"] - 0.3) < 1e-9 and abs(caps["b"] - 0.15) < 1e-9 and abs(caps["vss"] - 0.25) < 1e-9


@pytest.fixture(scope="module")
def drawn():
    work = runner.BUILD / "test_dcell_compact"
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "clean.tcl"
    tcl.write_text(lc.tcl(3))
    sch = netlist(lc.HERE / "dcell.sch")
    return work, tcl, sch


def test_cell_and_tile_clean(drawn):
    work, tcl, sch = drawn
    for cell, text in (("dcell_c", sch.read_text().replace(".subckt dcell ", ".subckt dcell_c ")),
                       ("dcell_c_chain3", lc.chain_netlist(3, sch))):
        drc, lvs = lc.check(cell, text, tcl, work / cell)
        assert not drc, drc
        assert lvs.ok, lvs.problems
    # the benches call the extracted cell by position: its pins in the schematic's order
    head = next(l for l in (work / "dcell_c" / "dcell_c_lvs.spice").read_text().splitlines() if l.startswith(".subckt"))
    assert head.split()[2:] == lc.PORTS


def test_missing_out_contact_fails_lvs(drawn):
    work, tcl, sch = drawn
    # the out contact on the lower diode gate line: without it outn no longer reaches the diode gate
    pc = f"    pc {lc.X_DIODE - lc.COL_HW:.3f} {lc.OUT_PC[0]:.3f} "
    text = tcl.read_text()
    assert pc in text
    (work / "open.tcl").write_text("\n".join(l for l in text.splitlines() if not l.startswith(pc)))
    drc, lvs = lc.check("dcell_c", sch.read_text().replace(".subckt dcell ", ".subckt dcell_c "),
                        work / "open.tcl", work / "open")
    assert not lvs.ok


def test_untwisted_tile_schematic_fails_lvs(drawn):
    work, tcl, sch = drawn
    text = lc.chain_netlist(3, sch).replace("x1 b1 a1 vbn vbp a2 b2", "x1 a1 b1 vbn vbp a2 b2")
    drc, lvs = lc.check("dcell_c_chain3", text, tcl, work / "straight")
    assert not lvs.ok


def test_chain_bench_period_and_wire_estimate():
    from gen.dcell import chain
    text = chain.BENCH.read_text()
    half = chain.at_period(chain.no_wire_estimate(text, "schematic", "0.85f"), "2.56n")
    assert ".param per=2.56n" in half and "let per = 2.56n" in half and "1.28n" not in half
    assert "cw=0.85f" in half and "cw=3.2f" not in half
    assert re.search(r"(?m)^\.param .*\bcw=0$", chain.no_wire_estimate(text, "extracted", "0.85f"))
    assert chain.at_period(chain.no_wire_estimate(text, "schematic"), None) == text


def test_plan_default_is_the_drawn_cell():
    pl = lc.Plan()
    assert (pl.wp, pl.wl, pl.wt, pl.mt_per_half, pl.H) == (0.6, 1.6, 2.4, 2, lc.H)
    assert lc.Plan(0.42, 1.0, 1.5).mt_per_half == 1         # 1.5 / 4 < 0.42: one tail finger per half
    assert lc.Plan(0.42, 1.0, 1.5).H < lc.H


def test_resized_variant_clean(tmp_path):
    pl = lc.Plan(0.42, 1.0, 1.5)
    tcl = tmp_path / "v.tcl"
    tcl.write_text(lc.tcl(2, pl))
    text = lc.resize(netlist(lc.HERE / "dcell.sch").read_text(), lc.cell_widths(pl))
    drc, lvs = lc.check("dcell_c", text.replace(".subckt dcell ", ".subckt dcell_c "), tcl, tmp_path / "c")
    assert not drc, drc
    assert lvs.ok, lvs.problems
    # against the unchanged schematic the widths differ: netgen reports property errors
    drc, lvs = lc.check("dcell_c", netlist(lc.HERE / "dcell.sch").read_text().replace(".subckt dcell ", ".subckt dcell_c "),
                        tcl, tmp_path / "w")
    assert lvs.property_errors and not lvs.ok


def test_finger_true_netlists():
    pl = lc.Plan()
    cell = lc.finger_true(netlist(lc.HERE / "dcell.sch").read_text(), pl)
    bias = lc.finger_true(netlist(lc.HERE / "dcell_bias.sch").read_text(), pl)
    line = lambda t, d: next(l for l in t.splitlines() if l.startswith(d + " "))
    assert "W=0.6 " in line(cell, "XMT") and " m=4" in line(cell, "XMT")
    assert "W=0.6 " in line(bias, "XMRT") and " m=8" in line(bias, "XMRT")
    assert "W=1.6 " in line(bias, "XMRL1") and " m=2" in line(bias, "XMRL1")
    assert " m=1" in line(bias, "XMA1")                      # the OTA is left alone


def test_compact_extracted_view_is_a_dcell_with_r_and_c(tmp_path):
    from gen.dcell import layout
    net, n_r, n_c = layout.compact_cell(tmp_path)
    text = net.read_text()
    assert ".subckt dcell inp inn vbn vbp outp outn vdd vss" in text
    assert n_r > 0 and n_c > 0
    assert re.search(r"(?m)^R\S* ", text) and re.search(r"(?m)^C\S* ", text)
