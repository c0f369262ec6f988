"""Extracted bitcell: R and C extraction of the drawn cell, then the read SNM and write margin benches of
the schematic view re-run on the extracted netlist at ss_m20 and ss_85 with the 40-run mismatch MC.

    python -m sram.bitcell.pex [--mc 40]

Magic draws the cell from layout.tcl and extracts it twice into build/pex/: with coupling and area C
(`ext2spice cthresh 0`) and with `extresist` resistor networks on every net (`ext2spice extresist on`).
extresist also adds every coupling capacitor to its nets' grounded C (magic issue 550): the RC netlist's
grounded capacitors are scaled back to the plain extraction's (upstream_edges.rowcell.fix_grounded_caps).
The run stops unless the RC netlist holds both R and C elements (pex_counts()).

The write-margin bench is tb_bitcell_wm.spice with the extracted `bitcell` included instead of the
schematic's. The SNM bench needs the loop broken: bitcell_cut is the extracted cell whose inverter gates
are moved off the q/qb networks onto two new ports (q_in, qb_in); the storage nodes keep all their R and
C. tb_bitcell_snm.spice then runs with its two sram_half instances replaced by one bitcell_cut
(half a: input q_in, output qb; half b: input qb_in, output q).

The read-current bench (tb_bitcell_read.spice) runs on the extracted cell too.

Writes build/results/bitcell_pex.json: sram.read_snm, sram.write_margin, sram.hold_snm (worst of the
runs) and sram.cell_read_current (mean - 3 sigma, ss_m20), view "extracted".
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from upstream_edges import driver, results, runner
from upstream_edges.layout_flow import run_magic
from upstream_edges.rowcell import fix_grounded_caps, net_total_caps
from upstream_edges.runner import Job

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "pex"
MC_CORNERS = ["ss_m20", "ss_85"]
MC_CHUNKS = 4

PEX_SCRIPT = """\
source {layout}
bitcell_draw
load bitcell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o bitcell_pex_c.spice
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o bitcell_pex_rc.spice
quit -noprompt
"""


def pex_counts(path: Path) -> dict[str, int]:
    """Number of R, C and transistor elements in an extracted netlist."""
    n = {"R": 0, "C": 0, "X": 0}
    for line in path.read_text().splitlines():
        k = line[:1].upper()
        if k in n:
            n[k] += 1
    return n


def grounded_caps_fixed(rc: Path, c_only: Path, ground: str = "vss", rails: tuple = ("vdd",)) -> dict:
    """fix_grounded_caps on an extresist netlist, then hold every net's total C (grounded + couplings) against
    the plain C extraction of the same layout: extresist counts a net's couplings twice where ext2spice keeps
    them and drops them where it renamed the net's nodes (magic issue 550). Raises if no grounded capacitor
    was found (a renamed ground net would skip the fix) or a net's total is off by more than 1 %. The rails
    are not held: they carry no R (their couplings to renamed nets are lost) and an ideal source drives them."""
    raw = net_total_caps(rc, ground)
    fixed = fix_grounded_caps(rc, c_only, ground=ground)
    if not fixed or sum(b for b, _ in fixed.values()) <= 0:
        raise RuntimeError(f"{rc}: no capacitor to '{ground}' found: the extresist double count is not corrected")
    plain, now = net_total_caps(c_only, ground), net_total_caps(rc, ground)
    nets = [n for n in now if plain.get(n, 0.0) > 0.1 and n not in rails]
    off = {n: now[n] / plain[n] - 1 for n in nets if abs(now[n] / plain[n] - 1) > 0.01}
    if off:
        raise RuntimeError(f"{rc}: total C of {len(off)} nets differs from the plain extraction by over 1 %: "
                           f"{dict(list(off.items())[:5])}")
    dev = sorted(raw.get(n, 0.0) / plain[n] - 1 for n in nets)
    print(f"{rc.name}: each of {len(nets)} nets' total C now equals the plain extraction's (as extresist wrote "
          f"them: {100 * dev[0]:+.0f} % to {100 * dev[-1]:+.0f} %, median {100 * dev[len(dev) // 2]:+.0f} %; "
          f"upstream_edges.rowcell.fix_grounded_caps)")
    return fixed


def extract() -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    for f in WORK.glob("bitcell*"):
        f.unlink()
    run_magic(PEX_SCRIPT.format(layout=HERE / "layout.tcl"), WORK, timeout=300)
    rc = WORK / "bitcell_pex_rc.spice"
    grounded_caps_fixed(rc, WORK / "bitcell_pex_c.spice")
    n = pex_counts(rc)
    if n["R"] == 0 or n["C"] == 0 or n["X"] != 6:
        raise RuntimeError(f"{rc}: extracted netlist lacks R or C or devices: {n}")
    return rc


def cut_loop(rc: Path) -> Path:
    """bitcell_cut: the extracted cell with the inverter gates on new ports q_in / qb_in."""
    text = rc.read_text()
    body = re.search(r"^\.subckt bitcell (.*?)$(.*?)^\.ends", text, re.M | re.S)
    ports, lines = body.group(1).split(), body.group(2).splitlines()
    # the q and qb networks: the port node and every node extresist split off it (q.n1, ...)
    def net_of(node: str) -> str | None:
        base = node.split(".")[0]
        return base if base in ("q", "qb") else None
    out = []
    moved = 0
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].upper().startswith("X") and "fet" in ln:
            d, g, s, b = tok[1:5]
            model = tok[5]
            # inverter devices: source on a supply; pass gates have the word line as gate
            if net_of(g) and not g.startswith("wl"):
                tok[2] = net_of(g) + "_in"
                moved += 1
            ln = " ".join(tok)
        out.append(ln)
    if moved != 4:
        raise RuntimeError(f"expected 4 inverter gates on q/qb in {rc}, moved {moved}")
    cut = WORK / "bitcell_cut.spice"
    cut.write_text(f".subckt bitcell_cut {' '.join(ports)} q_in qb_in\n" + "\n".join(out) + "\n.ends\n")
    return cut


def benches(rc: Path, cut: Path) -> tuple[Path, Path, Path]:
    wm = (HERE / "tb_bitcell_wm.spice").read_text()
    wm = wm.replace("../../build/netlist/bitcell.spice", str(rc))
    snm = (HERE / "tb_bitcell_snm.spice").read_text()
    snm = snm.replace("../../build/netlist/bitcell.spice", str(cut))
    a = "xa in1 out1 bl wl vdd 0 sram_half"
    b = "xb in2 out2 bl wl vdd 0 sram_half"
    if a not in snm or b not in snm or str(rc) not in wm:
        raise RuntimeError("the schematic SNM/WM benches changed shape; update sram/bitcell/pex.py")
    # bitcell_cut ports: <extracted ports: q qb bl blb wl vdd vss> q_in qb_in
    order = re.search(r"^\.subckt bitcell_cut (.*)$", cut.read_text(), re.M).group(1).split()
    conn = {"q": "out2", "qb": "out1", "bl": "bl", "blb": "bl", "wl": "wl", "vdd": "vdd", "vss": "0",
            "q_in": "in1", "qb_in": "in2"}
    snm = snm.replace(a, "xcut " + " ".join(conn[p] for p in order) + " bitcell_cut").replace(b, "")
    p_snm, p_wm = WORK / "tb_bitcell_snm_pex.spice", WORK / "tb_bitcell_wm_pex.spice"
    p_snm.write_text(snm)
    p_wm.write_text(wm)
    rd = (HERE / "tb_bitcell_read.spice").read_text().replace("../../build/netlist/bitcell.spice", str(rc))
    p_rd = WORK / "tb_bitcell_read_pex.spice"
    p_rd.write_text(rd)
    return p_snm, p_wm, p_rd


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=40)
    ap.add_argument("--long", action="store_true", help="same as the short form (40 runs)")
    args = ap.parse_args(argv)
    t0 = time.time()
    rc = extract()
    n = pex_counts(rc)
    print(f"PEX bitcell: {n['X']} devices, {n['R']} R, {n['C']} C ({rc})")
    snm, wm, rd = benches(rc, cut_loop(rc))
    jobs = []
    for c in MC_CORNERS:
        for bench in (snm, wm):
            jobs += runner.split_mc(Job(bench, c, args.mc, 1, tag="mc"), MC_CHUNKS, driver.ONE_PROCESS)
    jobs += runner.split_mc(Job(rd, "ss_m20", args.mc, 1, tag="mc"), MC_CHUNKS, driver.ONE_PROCESS)
    done = runner.run_jobs(jobs)
    vals: dict = {}
    for r in done:
        vals.setdefault((Path(r.job.bench).stem, r.job.corner), []).extend(r.runs)
    rows = []
    tag = f"{args.mc}-run MC seed 1 ss_mm, extracted R+C ({n['R']} R, {n['C']} C)"
    for c in MC_CORNERS:
        for rid, bench, key in (("sram.read_snm", snm, "snm_read"), ("sram.write_margin", wm, "wm"),
                                ("sram.hold_snm", snm, "snm_hold")):
            v = [x[key] * 1e3 for x in vals[(bench.stem, c)]]
            assert len(v) == args.mc, (bench, c, len(v))
            rows.append(results.measurement(rid, c, "extracted", min(v),
                                            f"worst of {tag}; mean {sum(v) / len(v):.1f} mV"))
            print(f"  {rid:18s} {c:7s} extracted worst {min(v):7.1f} mV  mean {sum(v) / len(v):7.1f} mV")
    v = [x["iread"] * 1e6 for x in vals[(rd.stem, "ss_m20")]]
    mean = sum(v) / len(v)
    sig = (sum((a - mean) ** 2 for a in v) / (len(v) - 1)) ** 0.5
    rows.append(results.measurement("sram.cell_read_current", "ss_m20", "extracted", mean - 3 * sig,
                                    f"mean-3sigma of {tag}; mean {mean:.2f}, sigma {sig:.2f}, worst {min(v):.2f} uA"))
    print(f"  sram.cell_read_current ss_m20 extracted mean-3sigma {mean - 3 * sig:.2f} uA (mean {mean:.2f})")
    out = results.write("bitcell_pex", rows)
    print(f"wrote {out} ({time.time() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
