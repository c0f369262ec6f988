"""March C- on the Verilog model of the 16x16 SRAM (Icarus): every read word against Python's expectation."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "sram" / "macro"
READ = re.compile(r"^read addr=(\d+) data=([0-9a-fA-F]{4})$")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def march_c_minus(words: int = 16, ones: int = 0xFFFF) -> list[tuple[int, int]]:
    """(addr, expected word) for every read of up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)."""
    up, down = list(range(words)), list(range(words - 1, -1, -1))
    mem = [None] * words
    reads = []
    elements = [(up, None, 0), (up, 0, ones), (up, ones, 0), (down, 0, ones), (down, ones, 0), (up, 0, None)]
    for order, rval, wval in elements:
        for a in order:
            if rval is not None:
                assert mem[a] == rval
                reads.append((a, mem[a]))
            if wval is not None:
                mem[a] = wval
    return reads


def parse_reads(text: str) -> list[tuple[int, int]]:
    return [(int(m.group(1)), int(m.group(2), 16)) for m in map(READ.match, text.splitlines()) if m]


def mismatches(got: list[tuple[int, int]], want: list[tuple[int, int]]) -> list[str]:
    errs = []
    if len(got) != len(want):
        errs.append(f"{len(got)} reads, expected {len(want)}")
    for i, (g, w) in enumerate(zip(got, want)):
        if g != w:
            errs.append(f"read {i}: addr={g[0]} data={g[1]:04x}, expected addr={w[0]} data={w[1]:04x}")
    return errs


def run_march(tmp_path: Path) -> str:
    vvp = tmp_path / "march.vvp"
    subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(vvp), str(MACRO / "sram16x16.v"),
                    str(MACRO / "tb_sram16x16_march.v")], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=60).stdout


def test_expected_march_has_80_reads():
    want = march_c_minus()
    assert len(want) == 5 * 16
    assert want[:16] == [(a, 0) for a in range(16)]
    assert want[16] == (0, 0xFFFF) and want[32] == (15, 0)


def test_verilog_march_c_minus(tmp_path):
    out = run_march(tmp_path)
    got = parse_reads(out)
    assert mismatches(got, march_c_minus()) == []
    assert "march done" in out
    # dout holds the last read word (addr 15 read as 0000) through a deselected cycle
    assert "hold data=0000" in out


def test_comparison_catches_one_flipped_bit():
    want = march_c_minus()
    for i, bit in ((0, 0), (20, 15), (len(want) - 1, 7)):
        bad = list(want)
        bad[i] = (bad[i][0], bad[i][1] ^ (1 << bit))
        assert len(mismatches(bad, want)) == 1
    bad = list(want)
    bad[5] = (6, bad[5][1])          # right data, wrong address
    assert mismatches(bad, want)
    assert mismatches(want[:-1], want)  # a missing read


def verilog_ports() -> dict[str, str]:
    """The model's ports bit by bit (addr[2] -> addr2, the schematic's naming) with their directions."""
    text = (MACRO / "sram16x16.v").read_text()
    head = re.search(r"module\s+sram16x16\s*\((.*?)\);", text, re.S).group(1)
    out = {}
    for m in re.finditer(r"(input|output)\s+(?:wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", head):
        d, hi, lo, name = m.groups()
        bits = range(int(lo), int(hi) + 1) if hi else [None]
        for b in bits:
            out[name if b is None else f"{name}{b}"] = {"input": "in", "output": "out"}[d]
    return out


def test_verilog_ports_match_schematic_symbol():
    """Same port names (buses bit-blasted as the schematic names them) and directions as sram16x16.sym."""
    sym = (MACRO / "sram16x16.sym").read_text()
    pins = dict(re.findall(r"\{name=(\w+) dir=(\w+)\}", sym))
    supplies = {p for p, d in pins.items() if d == "inout"}
    assert supplies == {"vdd", "vss"}
    model = verilog_ports()
    assert len(model) == 3 + 4 + 16 + 16
    assert model == {p: d for p, d in pins.items() if d != "inout"}


def test_verilog_march_bench_clocking_matches_transistor_benches():
    """The Verilog bench's cycle (10 ns, inputs at the falling edge, csb back 1 ns after the rising edge) is
    the one sram/macro/benches.py gives the transistor benches."""
    from sram.macro import benches
    tb = (MACRO / "tb_sram16x16_march.v").read_text()
    half = float(re.search(r"always\s+#(\d+(?:\.\d+)?)\s+clk\s*=\s*~clk", tb).group(1))
    assert 2 * half == benches.T_NS
    assert re.search(r"@\(posedge clk\);\s*#1 csb = 1;", tb) and benches.T_NS / 10 == 1.0
    lines, _ = benches.stimulus([("r", 3, 0)])
    clk = next(l for l in lines if l.startswith("vclk"))
    assert f"{benches.T_NS / 2 - benches.TR_NS / 2:.4f}n '0*vdd'" in clk   # rising edge centred at T/2
