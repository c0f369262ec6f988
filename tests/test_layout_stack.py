"""The netlist-driven stack generator (sram/stack.py): the output latch of the column periphery,
drawn on its own, is clean on the full DRC deck and matches its netlist in netgen LVS; the same cell
with one device resized must report a property error (so the LVS check can fail)."""
import shutil
from pathlib import Path

import pytest

from sram import stack
from sram.layout_cells import Cell, run_cells
from sram.netlist import netlist

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("netgen") is None,
                                reason="magic/netgen not installed")
ROOT = Path(__file__).resolve().parents[1]


def outlatch_cell(w_scale: float = 1.0) -> Cell:
    subs = stack.read_subckts(netlist(ROOT / "sram/periphery/outlatch.sch"))
    mos, _ = stack.flatten(subs, "outlatch")
    if w_scale != 1.0:
        m = mos[0]
        mos[0] = stack.Mos(m.name, m.kind, m.d, m.g, m.s, round(m.w * w_scale, 2), m.l)
    st = stack.build("outlatch", mos, exits={"sp": "top", "sn": "top", "dout": "bottom"})
    tcl = stack.clear_cell("outlatch") + stack.tcl_rects(st.rects)
    tcl += stack.tcl_rects([], st.labels, ["sp", "sn", "dout", "vdd", "vss"])
    tcl += stack.abut_box(0, 0, stack.W_COL, st.height) + "select top cell\nsave outlatch\n"
    return Cell("outlatch", tcl, ROOT / "sram/periphery/outlatch.sch")


def test_outlatch_stack_is_drc_and_lvs_clean(capsys):
    assert run_cells("test_stack", [outlatch_cell()], record=False)
    out = capsys.readouterr().out
    assert "DRC outlatch: 0 errors" in out and "LVS outlatch: match" in out


def test_resized_device_fails_lvs(capsys):
    assert not run_cells("test_stack_bad", [outlatch_cell(1.5)], record=False)
    assert "LVS outlatch: MISMATCH" in capsys.readouterr().out


def test_two_net_slots_are_drc_and_lvs_clean(capsys, tmp_path):
    """The periphery flip-flop as one gate group: bands with two different nets on one slot (the
    nfet's stub left, the pfet's right); the stack is still clean and matches. (Cell "ffsplit": a
    cell named dff picks up a library cell of that name in Magic.)"""
    subs = stack.read_subckts(netlist(ROOT / "sram/periphery/dff.sch"))
    mos, _ = stack.flatten(subs, "dff", prefix="xff.")
    bands = stack.chain(stack.pack(stack.fingers(mos)))
    two = [(a, b) for (n, p), _ in bands if n and p
           for a, b in zip(n[0].slots(n[1]), p[0].slots(p[1])) if a != b and a != "vss" and b != "vdd"]
    assert two
    st = stack.build("ffsplit", mos, exits={"d": "bottom", "clk": "bottom", "q": "top", "qb": "top"})
    tcl = stack.clear_cell("ffsplit") + stack.tcl_rects(st.rects)
    tcl += stack.tcl_rects([], st.labels, ["d", "clk", "q", "qb", "vdd", "vss"])
    tcl += stack.abut_box(0, 0, stack.W_COL, st.height) + "select top cell\nsave ffsplit\n"
    ref = tmp_path / "ffsplit.spice"
    ref.write_text(netlist(ROOT / "sram/periphery/dff.sch").read_text().replace(".subckt dff ", ".subckt ffsplit "))
    assert run_cells("test_stack_split", [Cell("ffsplit", tcl, ref)], record=False)
    out = capsys.readouterr().out
    assert "DRC ffsplit: 0 errors" in out and "LVS ffsplit: match" in out
