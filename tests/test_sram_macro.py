"""The transistor-level macro's March comparison and the Liberty view's reader, as sram.macro uses them."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from sram.macro import liberty, measure
from upstream_edges import runner

needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


@needs_iverilog
def test_march_compare_catches_one_flipped_bit():
    want = measure.verilog_reads()
    got = [w for _, w in want]
    assert measure.march_compare(got, want)[:2] == (0, 0)
    for i, bit in ((0, 0), (37, 9), (len(want) - 1, 15)):
        bad = list(got)
        bad[i] ^= 1 << bit
        words, bits, where = measure.march_compare(bad, want)
        assert (words, bits) == (1, 1) and where[0][0] == i
    assert measure.march_compare(got[:-1], want)[0] == 1     # a read missing from the transistor run


@needs_iverilog
@pytest.mark.parametrize("corner", ["tt", "ss_m20", "ff_85"])
def test_transistor_march_log_with_one_bit_flipped_fails(corner):
    """On the ngspice log of the last transistor March (if this checkout ran it): equal, and one flip is caught."""
    log = runner.BUILD / "sim" / f"tb_macro_march_{corner}" / "ngspice.log"
    if not log.exists():
        pytest.skip(f"no transistor March run at {corner} in build/sim")
    runs, done = runner.parse_output(log.read_text())
    assert done and len(runs) == 1
    got, want = measure.march_words(runs[0]), measure.verilog_reads()
    assert measure.march_compare(got, want)[0] == 0
    got[len(got) // 2] ^= 1 << 4
    assert measure.march_compare(got, want)[:2] == (1, 1)


def _fake_tables():
    clkq = {s: {(e, ld): (1.0 + s + 10 * ld + (0.1 if e == "fall" else 0), 0.05 + 5 * ld)
                for e in ("rise", "fall") for ld in liberty.LOADS} for s in liberty.CLK_SLEWS}
    # the dff_x2 tables sit 0.05 ns above the dff ones: a pin given the wrong flop's table reads back wrong
    cons = {s: {f: {(k, e, d): (0.3 if k == "hold" else -0.2) + 0.1 * s - 0.2 * d + (0.05 if f == "dff_x2" else 0)
                    for k in ("setup", "hold") for e in ("rise", "fall") for d in liberty.DATA_SLEWS}
                for f in liberty.FLOPS}
            for s in liberty.CLK_SLEWS}
    return clkq, cons


FLOPS = {**{p: "dff_x2" for p in ("csb", "web", "addr0", "addr1", "addr2", "addr3")},
         **{f"din{c}": "dff" for c in range(16)}}
CAPS = {"clk": 0.002, "dff": 0.003, "dff_x2": 0.004}


def test_liberty_written_and_read_back():
    clkq, cons = _fake_tables()
    text = liberty.liberty_text("tt", clkq, cons, CAPS, 1e-6, FLOPS)
    assert text.count("pin (") == 1 + 22 + 16 and text.count("{") == text.count("}")
    i1, i2, rows = liberty.read_table(text, "dout7", "cell_fall", "rising_edge")
    assert i1 == liberty.CLK_SLEWS and i2 == liberty.LOADS
    assert rows[1][3] == pytest.approx(clkq[liberty.CLK_SLEWS[1]][("fall", liberty.LOADS[3])][0], abs=1e-4)
    # the tables are linear here, so bilinear interpolation off the grid is exact
    s, ld = 0.2, 0.03
    assert liberty.interpolate(i1, i2, rows, s, ld) == pytest.approx(1.1 + s + 10 * ld, abs=2e-4)
    i1, i2, rows = liberty.read_table(text, "din3", "rise_constraint", "hold_rising")
    assert liberty.interpolate(i1, i2, rows, 0.2, 0.3) == pytest.approx(0.3 + 0.02 - 0.06, abs=2e-4)
    with pytest.raises(ValueError):
        liberty.interpolate(i1, i2, rows, 5.0, 0.3)


@pytest.mark.parametrize("pin", ["csb", "web", "addr2", "din0", "din15"])
def test_liberty_pin_tables_come_from_their_own_flop(pin):
    clkq, cons = _fake_tables()
    text = liberty.liberty_text("tt", clkq, cons, CAPS, None, FLOPS)
    f = FLOPS[pin]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            i1, i2, rows = liberty.read_table(text, pin, f"{edge}_constraint", f"{kind}_rising")
            want = [[cons[s][f][(kind, edge, d)] for d in liberty.DATA_SLEWS] for s in liberty.CLK_SLEWS]
            assert [x for r in rows for x in r] == pytest.approx([x for r in want for x in r], abs=1e-4)
    cap = re.search(r"pin \(" + pin + r"\) \{\s*direction : input ;\s*capacitance : ([\d.]+)", text)
    assert float(cap.group(1)) == pytest.approx(CAPS[f])


def test_pin_flops_read_from_the_macro_netlist():
    """The flop type behind each input pin, from the netlisted schematic: what the Liberty tables follow."""
    from sram.netlist import netlist
    netlist(liberty.HERE / "sram16x16.sch")
    assert liberty.pin_flops() == FLOPS


def test_pin_flops_follow_the_netlist(tmp_path):
    # a macro whose addr0 register were a plain dff must map addr0 to dff
    net = tmp_path / "m.spice"
    net.write_text(".subckt colperi din q vdd vss\nxdin din clk d db vdd vss dff\n.ends\n"
                   ".subckt sram16x16 clk addr0\n+ din0 vdd vss\nxra0 addr0 clk a a_b vdd vss dff\n"
                   "xcol0 din0 q vdd vss colperi\n.ends\n")
    assert liberty.pin_flops(net) == {"addr0": "dff", "din0": "dff"}


def test_committed_liberty_pins_carry_their_flop():
    for c in liberty.CORNERS:
        text = (liberty.HERE / "liberty" / f"sram16x16_{c}.lib").read_text()
        for pin, f in FLOPS.items():
            assert re.search(r"pin \(" + pin + r"\) \{[^}]*/\* input register: " + f + r" \*/", text), (c, pin)
        # the dff_x2 pins' tables differ from the dff pins' (they are measured on different flops)
        a = liberty.read_table(text, "addr0", "rise_constraint", "setup_rising")[2]
        d = liberty.read_table(text, "din0", "rise_constraint", "setup_rising")[2]
        assert a != d


def test_constraint_limit_interpolates_pushout():
    # clk->q clean at 0.20 ns, pushed out near the boundary, capture lost beyond it
    pts = [(-0.10, True, 0.20), (-0.05, True, 0.20), (0.00, True, 0.21), (0.05, True, 0.23), (0.10, False, 9.0)]
    o = liberty._limit(pts, 0.20, from_low=True)
    assert o == pytest.approx(0.0 + 0.05 * (0.22 - 0.21) / (0.23 - 0.21))
    with pytest.raises(runner.BenchError):
        liberty._limit([(0.0, True, 0.2), (0.1, True, 0.2)], 0.2, from_low=True)


def test_race_transitions_name_the_changing_predecoder_outputs():
    from sram.macro import benches
    tr = benches.race_transitions([0, 15, 0, 5])
    assert tr[0] == (1, 0, 15, ["pa0", "pa3", "pb0", "pb3"])
    assert tr[2] == (3, 0, 5, ["pa0", "pa1", "pb0", "pb1"])
    assert benches.race_transitions([4, 6])[0][3] == ["pa0", "pa2"]     # only the a1:a0 predecoder switches


def test_race_figures_and_the_3_sigma_criterion(tmp_path):
    nominal = runner.Result(runner.Job(Path("tb_macro_race.spice"), "ff_85", tag="race"),
                            [{"race1": 140e-12, "glitch1": 0.002, "race2": 100e-12, "glitch2": 0.003}], tmp_path)
    mc = [{"race1": 140e-12, "race2": r * 1e-12, "glitch1": 0.0, "glitch2": 0.004} for r in (90, 100, 110)]
    mcres = runner.Result(runner.Job(Path("tb_macro_race_mc.spice"), "ff_85", 3, tag="racemc"), mc, tmp_path)
    race = measure.race_figures([nominal, mcres])["ff_85"]
    assert race["min"] == pytest.approx(100) and race["glitch"] == pytest.approx(3)
    assert race["sigma"] == pytest.approx(10) and race["margin"] == pytest.approx(70) and race["mc_min"] == pytest.approx(90)
    assert measure.race_failures({"ff_85": race}) == []
    assert measure.race_failures({"ff_85": dict(race, margin=-1.0)}) == ["ff_85"]
    assert measure.race_failures({"tt": {"min": -5.0}}) == ["tt"]      # no MC: a negative nominal race still fails


def test_read_bench_writes_flip_every_probed_cell_both_ways():
    """tb_macro_read measures the write time on its own writes: each written row starts as the complement
    of its word, and the probed writes take every column both ways (0->1 and 1->0)."""
    from sram.macro import benches
    writes = [(a, d) for op, a, d in benches.READ_OPS if op == "w"]
    assert writes and all(benches.PRESET[a] ^ d == 0xFFFF for a, d in writes)
    ways = {c: {(d >> c) & 1 for _, _, d in benches.WRITE_PROBES} for c in range(16)}
    assert all(w == {0, 1} for w in ways.values())
    text = benches.read_bench()
    for _, a, _ in benches.WRITE_PROBES:
        assert sum(f"meas tran w{a}_{c}_at when v(xm.xarr.q{a}_{c})=v(xm.xarr.qb{a}_{c})" in text
                   for c in range(16)) == 16
        bit0 = benches.PRESET[a] & 1
        assert f"v(xm.xarr.q{a}_0)={{{bit0}*vdd}} v(xm.xarr.qb{a}_0)={{{1 - bit0}*vdd}}" in text
    for v in ("t_access", "dvmin", "word4", "word5", "t_w1", "t_w0", "t_write", "q_write", "q_read", "ileak"):
        assert f"echo {v} = " in text


def test_pex_bench_keeps_only_the_labelled_rows_presets():
    from sram.macro import benches, pex
    net = Path("/nowhere/sram16x16_pex.spice")
    text = pex.bench_text(benches.read_bench(), net, [4, 5, 6])
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    rows = {int(r) for line in ic for r in re.findall(r"xm\.xarr\.qb?(\d+)_\d+", line)}
    assert rows == {4, 5, 6} and not any("xcol" in line for line in ic)
    assert sum(line.count("v(") for line in ic) == 3 * 32
    assert f".include {net}" in text and "build/netlist/sram16x16.spice" not in text
    assert not [line for line in pex.bench_text(benches.read_bench(), net).splitlines() if line.startswith(".ic")]
