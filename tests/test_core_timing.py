"""Core clocking (issue 4): the pattern columns must not change while anything reads them, and the core
schematic wires every stage's skew flops as upstream_edges.event_model.skew_arrangement places them."""
import re
from pathlib import Path

import pytest

from gen.core.measure import COLUMN_MARGIN_MIN_PS, COLUMN_READERS, T_PS, column_margins
from gen.core.mksch import pins_of
from upstream_edges.event_model import IN_PHASE, skew_arrangement

CORE = Path(__file__).resolve().parents[1] / "gen" / "core"
GEN = CORE.parent


def readers(ckb, ck):
    return {"stage 1": 0.0, "stage 2": T_PS / 4, "first opposite flops": ckb, "stage 3-4 in-phase flops": ck}


def test_column_margin_geometry():
    m = column_margins((700.0, 900.0), {"a": 1000.0, "b": 650.0, "c": 800.0, "d": 100.0 + T_PS})
    assert m["a"] == pytest.approx(100.0) and m["b"] == pytest.approx(50.0)
    assert m["c"] < 0                                   # inside the change range: word undefined
    assert m["d"] == pytest.approx(T_PS - 800.0)


def test_session3_pointer_on_ckb_is_caught():
    # The unexplained issue-4 finding (stages 9/11 one pulse early, 13/15 missing toggles at ss_m20): the pointer
    # was on ckb, and its column settled 1.0-1.27 ns after ckb at ss_m20 (tb_core_reg, old nor2 decode), i.e. the
    # column changed just before the first skew flops of stages 5-16 (on the same ckb) sampled it: each stage took
    # the old or the new word depending on its own column's delay. ckb ~530 ps after stage 1's TFF clock.
    ckb, ck = 530.0, 1040.0
    m = column_margins((ckb + 1000.0, ckb + 1270.0), readers(ckb, ck))
    assert m["first opposite flops"] < COLUMN_MARGIN_MIN_PS      # 10 ps before the skew flops on ckb sample
    assert m["stage 2"] < 0                                       # and across stage 2's direct read


def test_pointer_on_ck_without_output_flops_fails_at_ss_m20():
    # measured in the core at ss_m20 (wide_walk, old stage converter, pointer on ck, columns read directly):
    # ckb 558 ps and ck 39 ps after stage 1's TFF clock, column 1 changing 955-1215 ps after ck; 2 of 64
    # TFF-input samples (stages 3 and 4, whose in-phase flops on ck read the column) differed from the model
    ckb, ck = 558.0, 39.0
    m = column_margins((ck + 955.0, ck + 1215.0), readers(ckb, ck))
    assert m["stage 3-4 in-phase flops"] < COLUMN_MARGIN_MIN_PS and m["stage 1"] < COLUMN_MARGIN_MIN_PS


def test_register_output_flops_take_the_column_at_every_corner():
    # measured in the core with the register output flops (wide_walk, single-edge stage, tb_core_edges probes):
    # ckb / ck after stage 1's TFF clock and column 1's change after ck, at tt / ss_m20 / ff_85; 0 of 64
    # TFF-input samples differed from the model at tt and ss_m20
    for ckb, ck, lo, hi in ((546.0, 3.0, 802.0, 979.0), (580.0, 35.0, 929.0, 1154.0), (520.0, 118.0, 722.0, 935.0)):
        m = column_margins((ck + lo, ck + hi), COLUMN_READERS(ckb, ck))
        assert min(m.values()) >= 2 * COLUMN_MARGIN_MIN_PS


def sch_nets(name: str) -> dict:
    """instance -> {pin: net} of a machine-drawn schematic (gen/core/mksch.block)."""
    inst, out = {}, {}
    for line in (CORE / f"{name}.sch").read_text().splitlines():
        m = re.match(r"C \{(\S+)\.sym\} (\S+) (\S+) 0 0 \{name=(\S+)\}", line)
        if m:
            sym, x, y, iname = m.groups()
            folder = next(f for f in [CORE] + sorted(d for d in GEN.iterdir() if d.is_dir()) if (f / f"{sym}.sym").exists())
            pins = pins_of(folder / f"{sym}.sym")
            inst[iname] = (float(x), float(y), {(round(px), round(py)): p for p, (px, py) in pins.items()})
            out[iname] = {}
            continue
        m = re.match(r"C \{lab_pin\.sym\} (\S+) (\S+) \S+ \S+ \{name=l_(\S+)_(-?\d+)_(-?\d+) lab=(\S+)\}", line)
        if m:
            x, y, iname, px, py, net = m.groups()
            out[iname][inst[iname][2][(int(px), int(py))]] = net
    return out


def test_core_skew_chains_follow_the_model():
    nets = sch_nets("core")
    for i in range(1, 17):
        chain = sorted((f for f in skew_arrangement() if f.stage == i), key=lambda f: f.layer)
        ro = nets[f"xro{i}"]
        assert (ro["d"], ro["clk"]) == (f"col{i}", "ckb")   # the register's output flop, on the register's phase
        d = ro["q"]
        for f in chain:
            flop = nets[f"xs{i}_{f.layer}"]
            assert flop["d"] == d, (i, f.layer)
            assert flop["clk"] == ("ck" if f.phase == IN_PHASE else "ckb"), (i, f.layer)
            d = flop["q"]
        assert nets[f"xg{i}"]["b"] == d and nets[f"xg{i}"]["y"] == f"t{i}"
        assert nets[f"xst{i}"]["t"] == f"t{i}"
        assert nets[f"xr{i}"]["col"] == f"col{i}"
    assert nets["xj"]["clk"] == "ck"                     # the pointer is on ck, its column read on ckb
