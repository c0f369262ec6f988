"""Extracted macro: parasitic extraction of the drawn 16x16 macro and the macro benches re-run on it.

    python -m sram.macro.pex [--c-only] [--cthresh 0.1] [--march-rows 0,5,10,15] [--long]

Needs the layout (python -m sram.macro.layout writes build/macro/*.mag). Magic flattens the macro in one
session (the top cell's labels and ports drawn again, plus labels on the storage nodes of rows 4-6, which
tb_macro_read presets and probes), extracts area and coupling capacitance (`ext2spice cthresh`, default 0.1 fF: all 17k
couplings of cthresh 0 made the read bench 7x slower for 5 % more access time) and, with extresist,
resistor networks on every signal net (not on vdd/vss) into build/pex/sram16x16_pex.spice, with each
coupling capacitor counted once (extresist also adds it to the net's grounded C: magic issue 550, corrected
by upstream_edges.rowcell.fix_grounded_caps against a plain C extraction of the same flat cell); the run
stops unless the netlist holds R and C (--c-only: C alone). The schematic benches of
sram/macro/benches.py are re-run with that netlist in place of the xschem one (same subckt name and
pin order; bitlines, se, rbl, wl5 and rows 4-6's q/qb carry labels so the probes keep their names; the
benches' .ic presets are kept only for the labelled storage nodes of rows 4-6):

  tb_macro_read at tt, ss_m20, ff_85 -> sram.read_access, sram.sense_margin (bitline differential at
  sense enable minus 3 sigma of the sense-amplifier offset, sigma from build/results/senseamp.json);
  the second word is sampled 9 ns after its clock edge instead of 4.5 ns (the extracted macro is slower);
  the same runs' writes of rows 4 and 5 (every cell flips) -> sram.write_time at every corner;
  the March C- (rows MARCH_ROWS at tt; --march-rows: other rows; --long: all rows at every corner),
  compared with the Icarus run of sram16x16.v on the same operations -> sram.march_mismatch,
  sram.write_read_errors (tt).

Writes build/results/macro_pex.json (view "extracted").
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from upstream_edges import results, runner
from upstream_edges.layout_flow import run_magic
from upstream_edges.runner import Job
from sram.bitcell.pex import grounded_caps_fixed, pex_counts
from sram.macro import benches, views
from sram.macro.measure import CORNERS, sa_sigma

HERE = Path(__file__).resolve().parent
LAYOUT = runner.BUILD / "macro"
WORK = runner.BUILD / "pex"
MARCH_ROWS = [15]        # CI: the row farthest from the sense amplifiers (time: ~5 min of CPU per row)

SCRIPT_C = """\
load sram16x16
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh {cthresh}
ext2spice -o sram16x16_pex_c.spice
"""
# R+C: Magic's extresist on the hierarchical macro did not finish within 15 minutes; on a flat copy
# (flatten -nolabels, then the top cell's own labels and ports put back) it takes ~10 s.
SCRIPT_FLAT = """\
load sram16x16
flatten -nolabels sram16x16_flat
load sram16x16_flat
save sram16x16_flat
"""
# R+C: Magic's extresist on the hierarchical macro did not finish within 15 minutes. On a flat copy made
# in the same session (flatten -nolabels: the children's labels would short equal names of different
# instances; the top cell's labels and ports are drawn again) it extracts every net in ~30 s. (A flat
# copy saved and loaded again got R on its ports only.) vdd and vss get no R: their 7000 resistors made
# the read bench run >19 minutes instead of ~2 (the supply grid's IR drop is not what the benches check).
SCRIPT_RC = """\
select top cell
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh {cthresh}
ext2spice -o sram16x16_flat_c.spice
ext2sim labels on
ext2sim
extresist tolerance {tolerance}
extresist ignore vdd
extresist ignore vss
extresist all
ext2spice lvs
ext2spice cthresh {cthresh}
ext2spice extresist on
ext2spice -o sram16x16_pex_rc.spice
"""
PINS = (["clk", "csb", "web"] + [f"addr{i}" for i in range(4)] + [f"din{c}" for c in range(16)] +
        [f"dout{c}" for c in range(16)] + ["vdd", "vss"])


def flat_tcl(mag: Path) -> str:
    """Tcl: flatten the macro into sram16x16_flat without the children's labels, then redraw the top
    cell's own labels and ports (the << labels >> section of its .mag, internal units)."""
    lines = mag.read_text().splitlines()
    i = lines.index("<< labels >>")
    j = next(k for k in range(i + 1, len(lines)) if lines[k].startswith(("<<", "use ")))
    out = ["load sram16x16", "flatten -nolabels sram16x16_flat", "load sram16x16_flat"]
    for k in range(i + 1, j):
        tok = lines[k].split()
        if tok[0] == "rlabel":
            layer, x1, y1, x2, y2, name = tok[1], *tok[2:6], tok[7]
            out += [f"box values {x1}i {y1}i {x2}i {y2}i", f"label {name} c {layer}"]
        elif tok[0] == "port":
            out.append(f"port make {tok[1]}")
    return "\n".join(out) + "\n" + cell_node_labels(lines)


LABEL_ROWS = sorted(benches.PRESET)    # rows tb_macro_read presets (.ic) and writes; 4 and 5 are probed


def cell_node_labels(mag_lines: list[str], rows: list[int] = LABEL_ROWS) -> str:
    """Tcl: labels xarr.q<row>_<c> / xarr.qb<row>_<c> on the storage nodes of the rows, so the flat
    netlist has the nodes tb_macro_read presets and probes (xm.xarr.q5_0 ...). Drawn on the flat copy only: on
    the bitcell's q and qb pin squares (li1, bitcell layout.tcl), placed as sram.array.layout places
    the cells (odd rows mirrored in y, even columns in x) at the array instance's offset."""
    from sram.array import layout as arr
    k = mag_lines.index("use array16x16  array16x16_0")
    tr = mag_lines[k + 2].split()
    if tr[:6] != ["transform", "1", "0", tr[3], "0", "1"]:
        raise RuntimeError(f"array16x16 placed with {tr}: only a translation is handled")
    x0, y0 = int(tr[3]) * 0.005, int(tr[6]) * 0.005        # internal units (magscale 1 2)
    pins = {"q": (1.425, 0.24), "qb": (arr.W - 1.425, arr.H - 0.24)}    # pin centres in the cell
    out = []
    for row in rows:
        for c in range(arr.N):
            for name, (x, y) in pins.items():
                yy = (row + 1) * arr.H - y if row % 2 else row * arr.H + y
                xx, yy = x0 + arr.col_map(c, x), y0 + yy
                out += [f"box values {xx - 0.02:.3f}um {yy - 0.02:.3f}um {xx + 0.02:.3f}um {yy + 0.02:.3f}um",
                        f"label xarr.{name}{row}_{c} c locali"]
    return "\n".join(out) + "\n"


def extract(rc: bool, cthresh: float = 0.1, tolerance: float = 10) -> Path:
    if not (LAYOUT / "sram16x16.mag").exists():
        raise RuntimeError("no build/macro/sram16x16.mag: run python -m sram.macro.layout first")
    WORK.mkdir(parents=True, exist_ok=True)
    if rc:
        script = flat_tcl(LAYOUT / "sram16x16.mag") + SCRIPT_RC.format(cthresh=cthresh, tolerance=tolerance)
    else:
        script = SCRIPT_C.format(cthresh=cthresh)
    run_magic(script + "quit -noprompt\n", LAYOUT, timeout=3000)
    src = LAYOUT / ("sram16x16_pex_rc.spice" if rc else "sram16x16_pex_c.spice")
    dst = WORK / "sram16x16_pex.spice"
    body = [ln for ln in src.read_text().splitlines() if ln.strip().lower() != ".end"]
    if rc:
        # the flat cell keeps the top cell's ports; its subckt line lists them in Magic's order
        head = [k for k, ln in enumerate(body) if ln.lower().startswith(".subckt")]
        if len(head) != 1:
            raise RuntimeError(f"{src}: expected one subckt, found {len(head)}")
        k = head[0]
        while k + 1 < len(body) and body[k + 1].startswith("+"):
            k += 1
        ports = " ".join([body[head[0]]] + [ln[1:] for ln in body[head[0] + 1:k + 1]]).split()[2:]
        if sorted(ports) != sorted(PINS):
            raise RuntimeError(f"{src}: ports {ports} are not the macro's pins")
        body = body[:head[0]] + [f".subckt sram16x16 {' '.join(PINS)}"] + body[k + 1:]
        dst.write_text("\n".join(body) + "\n")
        grounded_caps_fixed(dst, LAYOUT / "sram16x16_flat_c.spice")
    else:
        # the flat netlist has no .subckt line: wrap it with the schematic's pin order
        dst.write_text(f".subckt sram16x16 {' '.join(PINS)}\n" + "\n".join(body) + "\n.ends\n")
    n = pex_counts(dst)
    if n["C"] == 0 or (rc and n["R"] == 0) or n["X"] < 1500:
        raise RuntimeError(f"{dst}: extracted netlist lacks R or C or devices: {n}")
    if rc:
        # the long wires the benches depend on carry resistor networks, not a lumped node
        r_nodes = {t.split(".")[0] for ln in dst.read_text().splitlines() if ln[:1] in "Rr"
                   for t in ln.split()[1:3]}
        lacking = [w for w in ("bl0", "blb15", "wl5", "se", "rbl") if w not in r_nodes]
        if lacking:
            raise RuntimeError(f"{dst}: no resistors on {lacking}")
    return dst


def bench_text(text: str, netlist: Path, labelled_rows: list[int] = ()) -> str:
    """A schematic macro bench on the extracted netlist. Its .ic presets name hierarchical nodes, which the flat
    netlist lacks (ngspice stops on them): only those of the rows whose storage nodes carry labels on the flat
    copy (cell_node_labels) are kept; the other cells and the output latches start at the DC solution."""
    inc = ".include ../../build/netlist/sram16x16.spice"
    if inc not in text:
        raise RuntimeError("the macro benches changed their include line; update sram/macro/pex.py")
    keep = re.compile(r"v\(xm\.xarr\.qb?(\d+)_\d+\)=\S+")
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".ic "):
            terms = [m.group(0) for m in keep.finditer(line) if int(m.group(1)) in labelled_rows]
            if not terms:
                continue
            line = ".ic " + " ".join(terms)
        out.append(line)
    return "\n".join(out).replace(inc, f".include {netlist}") + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--c-only", action="store_true", help="capacitance only (no extresist)")
    ap.add_argument("--cthresh", type=float, default=0.1, help="smallest capacitance kept (fF)")
    ap.add_argument("--march-rows", default=None, help="rows of the March C-, e.g. 0,5,10,15 (default: MARCH_ROWS)")
    ap.add_argument("--long", action="store_true",
                    help="the March C- on every row at tt, ss_m20 and ff_85")
    args = ap.parse_args(argv)
    t0 = time.time()
    rc = not args.c_only
    net = extract(rc, args.cthresh)
    n = pex_counts(net)
    kind = ("R+C" if rc else "C") + f", coupling included, cthresh {args.cthresh} fF"
    counts = f"{n['R']} R, {n['C']} C"
    print(f"PEX sram16x16: {n['X']} devices, {counts} ({net}) in {time.time() - t0:.0f} s")
    read = WORK / "tb_macro_read_pex.spice"
    text = benches.read_bench()
    e5 = benches.edge(4) + 4.5
    if f"at={e5}n" not in text:
        print("note: the read bench no longer samples word 5 at 4.5 ns; left as it is")
    read.write_text(bench_text(text.replace(f"at={e5}n", f"at={benches.edge(4) + 9.0}n"), net,
                               LABEL_ROWS if rc else []))
    rows = list(range(16)) if args.long else MARCH_ROWS
    if args.march_rows:
        rows = [int(v) for v in args.march_rows.split(",")]
    ops = benches.march_ops(rows)
    mtext = views.transistor_bench(ops, net, title=f"tb_macro_march_pex: March C- on rows {rows} of the extracted macro")
    mpath = WORK / "tb_macro_march_pex.spice"
    mpath.write_text(mtext)
    # the March runs longest: first, so that the benches fill the other slot meanwhile
    jobs = [Job(mpath, c, timeout=4 * 3600) for c in (CORNERS if args.long else ["tt"])]
    jobs += [Job(read, c, timeout=3600) for c in CORNERS]
    done = runner.run_jobs(jobs)
    sig = sa_sigma()
    m = results.measurement
    rows_out = []
    x = benches.X
    for r in done:
        c, v, stem = r.job.corner, r.runs[0], Path(r.job.bench).stem
        if stem == "tb_macro_read_pex":
            ok = int(v["word4"]) == x ^ 0xFFFF and int(v["word5"]) == x
            s, src = sig[c]
            dv = v["dvmin"] * 1e3
            note = f"extracted {kind} ({counts}); words {int(v['word4']):04x}/{int(v['word5']):04x}"
            rows_out.append(m("sram.read_access", c, "extracted", v["t_access"] * 1e9 if ok else 99.0,
                              note + ("" if ok else " WRONG WORDS")))
            rows_out.append(m("sram.sense_margin", c, "extracted", dv - 3 * s,
                              f"min bitline differential at se {dv:.0f} mV - 3 x {s:.2f} mV ({src}); {note}"))
            print(f"  read {c:7s}: t_access {v['t_access'] * 1e9:.3f} ns, t_se {v['t_se'] * 1e9:.3f} ns, "
                  f"dv_min {dv:.0f} mV, words {int(v['word4']):04x}/{int(v['word5']):04x}")
            # the rows written are read back: a wrong word fails the write as well as the read
            note = (f"tb_macro_read's writes of rows 4 and 5 on the extracted macro ({kind}, {counts}), each "
                    f"flipping all 16 cells (8 each way): clk 50 % to the last cell's q/qb crossing, 0->1 "
                    f"{v['t_w1'] * 1e9:.3f} ns, 1->0 {v['t_w0'] * 1e9:.3f} ns; words read back "
                    f"{int(v['word4']):04x}/{int(v['word5']):04x}")
            rows_out.append(m("sram.write_time", c, "extracted", v["t_write"] * 1e9 if ok else 99.0,
                              note + ("" if ok else " WRONG WORDS")))
            print(f"  write {c:7s}: t_write {v['t_write'] * 1e9:.3f} ns (0->1 {v['t_w1'] * 1e9:.3f}, "
                  f"1->0 {v['t_w0'] * 1e9:.3f})")
    want = [w for _, w in views.verilog_reads(ops)]
    for r in done:
        if Path(r.job.bench).stem != "tb_macro_march_pex":
            continue
        c = r.job.corner
        got = [int(r.runs[0][f"rd{i}"]) for i in range(len(want))]
        words = sum(a != b for a, b in zip(got, want)) + abs(len(got) - len(want))
        bits = sum(bin(a ^ b).count("1") for a, b in zip(got, want))
        note = (f"March C- on rows {rows if len(rows) < 16 else 'all'} of the extracted macro ({kind}, {counts}), "
                f"{len(got)} reads vs the Icarus run of sram16x16.v on the same operations")
        rows_out.append(m("sram.march_mismatch", c, "extracted", words, note))
        if c == "tt":
            rows_out.append(m("sram.write_read_errors", "tt", "extracted", bits, note))
        print(f"  march {c}: {len(got)} reads, {words} words differ, {bits} bits wrong")
    out = results.write("macro_pex", rows_out)
    from sram.layout_summary import write_datasheet
    print(f"wrote {out}, {write_datasheet()} ({time.time() - t0:.0f} s)")
    return 0

if __name__ == "__main__":
    sys.exit(main())
