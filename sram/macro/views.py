"""The macro's two views on one operation list: the Verilog model (Icarus) and the transistor netlist (ngspice).

An operation list is [("w"|"r", addr, data)], one per clock cycle (sram/macro/benches.py). Both
views return the reads as [(addr, word)]:

  verilog_reads(ops, model)        a testbench written from ops around a copy of sram16x16.v
  transistor_reads(ops, netlist)   a bench written from ops around a netlist (benches.stimulus),
                                   each read sampled 0.5 ns before the next clock edge, as tb_macro_march
  march_transistor_reads()         the reads of the March C- run sram.macro.measure made

ops_from_pattern() turns a pattern file of tests/cases (16 words of 16 bits; character m = bit m)
into writes of its words to addresses 0.. and reads back, so the macro stores the generator's
patterns from the same files as every other view.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from upstream_edges import runner
from upstream_edges.patterns import load_pattern
from sram.macro import benches

HERE = Path(__file__).resolve().parent
MODEL = HERE / "sram16x16.v"
NETLIST = runner.BUILD / "netlist" / "sram16x16.spice"
MARCH_LOG = runner.BUILD / "sim" / "tb_macro_march_tt" / "ngspice.log"
READ_RE = re.compile(r"^read addr=(\d+) data=([0-9a-fA-F]{4})$")
Ops = list[tuple[str, int, int]]


def ops_from_pattern(path: Path, words: int = 16) -> Ops:
    """Write the first `words` words of a pattern file to addresses 0.., then read them back."""
    pat = load_pattern(path)[:words]
    vals = [sum(bit << m for m, bit in enumerate(w)) for w in pat]
    return [("w", a, v) for a, v in enumerate(vals)] + [("r", a, 0) for a in range(len(vals))]


def reads_of(ops: Ops) -> list[int]:
    return [a for op, a, _ in ops if op == "r"]


def verilog_tb(ops: Ops, t_ns: float = benches.T_NS) -> str:
    """A testbench with the timing of tb_sram16x16_march.v that performs ops in order."""
    body = [f"        wr(4'd{a}, 16'h{d:04x});" if op == "w" else f"        rd(4'd{a});" for op, a, d in ops]
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb_ops;",
        "    reg clk = 0, csb = 1, web = 1;",
        "    reg [3:0] addr = 0;",
        "    reg [15:0] din = 0;",
        "    wire [15:0] dout;",
        "    sram16x16 dut (.clk(clk), .csb(csb), .web(web), .addr(addr), .din(din), .dout(dout));",
        f"    always #{t_ns / 2:g} clk = ~clk;",
        "    task wr(input [3:0] ad, input [15:0] d);",
        "        begin @(negedge clk); csb = 0; web = 0; addr = ad; din = d; @(posedge clk); #1 csb = 1; end",
        "    endtask",
        "    task rd(input [3:0] ad);",
        "        begin @(negedge clk); csb = 0; web = 1; addr = ad; @(posedge clk); #1 csb = 1;",
        '        $display("read addr=%0d data=%04h", ad, dout); end',
        "    endtask",
        "    initial begin",
        *body,
        "        $finish;",
        "    end",
        "endmodule",
        ""])


def verilog_reads(ops: Ops, model: Path = MODEL) -> list[tuple[int, int]]:
    with tempfile.TemporaryDirectory() as d:
        tb, vvp = Path(d) / "tb_ops.v", Path(d) / "tb_ops.vvp"
        tb.write_text(verilog_tb(ops))
        subprocess.run(["iverilog", "-g2005", "-o", str(vvp), str(model), str(tb)],
                       check=True, capture_output=True, text=True, timeout=120)
        out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=120).stdout
    return [(int(m.group(1)), int(m.group(2), 16)) for m in map(READ_RE.match, out.splitlines()) if m]


def transistor_bench(ops: Ops, netlist: Path = NETLIST, t_ns: float = benches.T_NS, title: str = "") -> str:
    """A tb_macro_march-like bench for ops around `netlist`; prints rd<k> = word of read k."""
    lines = benches.header(title or f"ops bench: {len(ops)} cycles of {t_ns} ns, reads sampled 0.5 ns before the next edge")
    inc = [i for i, l in enumerate(lines) if l.startswith(".include ")]
    if len(inc) != 1:
        raise runner.BenchError("benches.header() no longer has one .include line")
    lines[inc[0]] = f".include {Path(netlist).resolve()}"
    stim, t_end = benches.stimulus(ops, t_ns)
    lines += stim + [benches.OPTS, ".control", "  save clk " + " ".join(f"dout{c}" for c in range(16)),
                     f"  tran 50p {t_end:.1f}n 0 250p"]
    for i, k in enumerate(k for k, o in enumerate(ops) if o[0] == "r"):
        ts = benches.edge(k, t_ns) + t_ns - 0.5
        lines += [f"  meas tran s{i}_{c} find v(dout{c}) at={ts:.3f}n" for c in range(16)]
        lines.append(f"  let rd{i} = " + " + ".join(f"(s{i}_{c} gt vdd/2)*{1 << c}" for c in range(16)))
        lines.append(f"  echo rd{i} = $&rd{i}")
    return "\n".join(lines + [".endc", ".end", ""])


def words_read(run: dict, ops: Ops) -> list[tuple[int, int]]:
    """[(addr, word)] of the reads a run printed (a read it did not print ends the list)."""
    out = []
    for i, a in enumerate(reads_of(ops)):
        if f"rd{i}" not in run:
            break
        out.append((a, int(run[f"rd{i}"])))
    return out


def transistor_jobs(ops: Ops, netlists: dict[str, Path], folder: Path, corner: str = "tt") -> list[runner.Job]:
    """One job per named netlist, benches written to folder/tb_macro_ops_<name>.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for name, net in netlists.items():
        bench = folder / f"tb_macro_ops_{name}.spice"
        bench.write_text(transistor_bench(ops, net, title=f"tb_macro_ops_{name}: {len(ops)} operations"))
        jobs.append(runner.Job(bench, corner, timeout=3600))
    return jobs


def march_transistor_reads(log: Path = MARCH_LOG) -> list[tuple[int, int]]:
    """The reads of the transistor March C- that sram.macro.measure ran (tb_macro_march at tt)."""
    runs, done = runner.parse_output(log.read_text())
    if not done or len(runs) != 1:
        raise runner.BenchError(f"{log}: the march run did not finish")
    return words_read(runs[0], benches.march_ops())
