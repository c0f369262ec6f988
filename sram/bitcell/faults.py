"""Planted faults on copies of the 6T bitcell: each must be caught by its own check.

    python -m sram.bitcell.faults

Every fault is made on a copy under build/faults/<fault>/ (the sources are never touched):

  poly_spacing    layout: a poly stub (0.10 x 0.11 um) grown from the lower middle poly pad up to
                  0.10 um from the upper one (poly.2 asks 0.21); full-deck DRC of the cell
                  (well-tap rules excluded, as in layout.py) must report errors. Same net, so LVS
                  must still match.
  open_bitline    layout: the BL met1 track cut between the BL contact and the bl pin; LVS must fail.
  short           layout: a met1 bridge from the BL track to the VSS track; LVS must fail.
  missized        layout: the left pass gate's diffusion widened to W = 0.60 (schematic 0.42, poly
                  extended past it); LVS must report a property error with the topology matching.
  short_pulldown  schematic: the netlisted sram_half copy with the pull-down's L 0.15 -> PD_L um
                  (a gross "shortened", i.e. weakened, pull-down); read SNM at ss_m20 nominal must fall
                  below 120 mV.

Each layout fault also runs the clean cell through the same script, so a check that cannot fail
is visible. Writes build/results/faults.json (reg.fault_poly_spacing, reg.fault_open_bitline,
reg.fault_short, reg.fault_missized: corner "all", view "layout"; reg.fault_short_pulldown: corner
ss_m20, view "schematic").
"""
from __future__ import annotations

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from upstream_edges import faults, results, runner
from upstream_edges.faults import Fault, LayoutCheck, Target
from sram.netlist import netlist
from sram.bitcell.layout import TAP_RULES

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "faults"
SNM_BENCH = HERE / "tb_bitcell_snm.spice"
# um, the weakened pull-down's channel length (drawn 0.15). Boxed read SNM at ss_m20 nominal (both
# pull-downs): L 2 / 3 / 4 / 8 / 12 um -> 159 / 146 / 137 / 119 / 108 mV (clean 289); a 2-4 um pull-down
# does not reach the 120 mV limit, 8 um only by 1 mV, so the planted fault is 12 um.
PD_L = 12.0

# layout edits (Magic commands, um) applied to the freshly drawn bitcell; "" = the clean cell
EDITS = {
    "clean": "",
    # lower middle poly pad spans y 0.105..0.375, upper one y 0.585..0.855 (x 1.79..2.12, nwell, no diff)
    "poly_spacing": "box values 1.90um 0.375um 2.00um 0.485um ; paint poly",
    # BL track x 0.37..0.60; BL contact at y -0.085..0.085, bl pin label at y 0.3..0.6; the cut leaves
    # the lower stub at the met1 minimum area and keeps the label on the upper part
    "open_bitline": "box values 0.37um 0.22um 0.60um 0.36um ; erase metal1",
    # BL track x 0.37..0.60, VSS track x 0.845..1.075: a met1 bridge at y 0.65..0.80
    "short": "box values 0.55um 0.65um 0.90um 0.80um ; paint metal1",
    # left PG: ndiff x 0.275..0.695 (W 0.42), gate y 0.14..0.39, poly to x 0.825.
    # widen the diffusion around the gate to x 0.875 (W 0.60) and the gate poly to x 1.005 (end cap)
    "missized": "box values 0.275um 0.0um 0.875um 0.44um ; paint ndiff ; "
                "box values 0.80um 0.14um 1.005um 0.39um ; paint poly",
}

# each edit with the check that must catch it (run by upstream_edges.faults)
FAULTS = [
    Fault("poly_spacing", "drc", EDITS["poly_spacing"], what="poly stub 0.10 um from the next poly"),
    Fault("open_bitline", "lvs", EDITS["open_bitline"], what="BL met1 track cut"),
    Fault("short", "lvs", EDITS["short"], what="met1 bridge BL-VSS"),
    Fault("missized", "lvs_property", EDITS["missized"], what="left pass gate W 0.42 -> 0.60"),
]


def target(schematic: Path) -> Target:
    """The bitcell as upstream_edges.faults sees it: layout.tcl copied and run in each work folder."""
    return Target("bitcell", schematic, [HERE / "layout.tcl"], draw="source layout.tcl\nbitcell_draw",
                  drc_ignore=TAP_RULES, timeout=300)


def layout_check(name: str, schematic: Path) -> LayoutCheck:
    """Draw the bitcell in build/faults/<name>/, apply EDITS[name], DRC, extract, LVS."""
    return faults.layout_check(target(schematic), name, WORK / name, EDITS[name])


def snm_check(pd_l: float | None, schematic: Path) -> dict[str, float]:
    """Read and hold SNM (mV) at ss_m20, nominal models, of a copy of the netlisted cell with the
    pull-down's L set to pd_l (None: the clean copy)."""
    tag = "clean" if pd_l is None else "short_pulldown"
    work = WORK / f"snm_{tag}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    text = schematic.read_text()
    if pd_l is not None:
        text, k = re.subn(r"^(Xxpd .*? sky130_fd_pr__nfet_01v8 )L=0\.15 ", rf"\g<1>L={pd_l} ", text,
                          flags=re.M)
        if k != 1:
            raise RuntimeError("pull-down line 'Xxpd ... L=0.15' not found once in the netlist copy")
    cell = work / "bitcell.spice"
    cell.write_text(text)
    bench = SNM_BENCH.read_text()
    inc = ".include ../../build/netlist/bitcell.spice"
    if inc not in bench:
        raise RuntimeError(f"{SNM_BENCH} no longer includes {inc}")
    deck = work / f"tb_bitcell_snm_fault_{tag}.spice"
    deck.write_text(boxed_snm(bench.replace(inc, f".include {cell}")))
    r = runner.run_job(runner.Job(deck, "ss_m20"))
    return {k: r.value(k) * 1e3 for k in ("snm_read", "snm_hold", "snm_read_box", "snm_hold_box")}


BOX = """\
  let okm = (v(in1) ge 0) * (v(in1) le vdd) * (v(in2) ge 0) * (v(in2) le vdd)
  let dm = d * okm
  let snm_{kind}_box = min(vecmax(dm), vecmax(-dm)) / 1.41421356
  echo snm_{kind}_box = $&snm_{kind}_box
"""


def boxed_snm(bench: str) -> str:
    """The bench's butterfly SNM also over only the sweep points whose inputs lie inside [0, vdd].

    The bench's u sweep runs each half's input past vdd once the other node no longer reaches 0
    (x - y = sqrt(2) u with y > 0 at u = umax); a cell whose read low level is high then gets its
    largest 'square' outside the box of real voltages. snm_read_box / snm_hold_box discard those
    points (the bench's own snm_read / snm_hold are kept for comparison).
    """
    out, n = [], 0
    for line in bench.splitlines():
        out.append(line)
        m = re.match(r"\s*let snm_(read|hold) = min\(lobe_a, lobe_b\)", line)
        if m:
            out.append(BOX.format(kind=m.group(1)).rstrip("\n"))
            n += 1
    if n != 2:
        raise RuntimeError("tb_bitcell_snm.spice: read/hold SNM lines not found")
    return "\n".join(out) + "\n"


def run_all(pd_l: float = PD_L) -> dict:
    schematic = netlist(HERE / "bitcell.sch")
    sch = WORK / "bitcell_sch.spice"             # a private copy for LVS and the SNM fault
    WORK.mkdir(parents=True, exist_ok=True)
    shutil.copy(schematic, sch)
    with ThreadPoolExecutor(max_workers=2) as ex:
        snm = {"clean": ex.submit(snm_check, None, sch), "short_pulldown": ex.submit(snm_check, pd_l, sch)}
        out = faults.plant(target(sch), FAULTS, WORK)
        out["snm"] = {n: f.result() for n, f in snm.items()}
    out["pd_l"] = pd_l
    return out


def build_rows(r: dict) -> tuple[list[dict], bool]:
    """The reg.* rows of a run_all() result, printing one line per fault; ok = every fault caught
    and every clean copy passing."""
    c = r["clean"]
    m = results.measurement
    rows = []
    ok = True

    got, _ = faults.report(FAULTS, r)

    def verdict(x: LayoutCheck) -> str:
        return x.verdict

    ps = r["poly_spacing"]
    poly2 = sum(v for why, v in ps.drc.items() if "poly.2" in why)
    caught = got["poly_spacing"]
    ok &= caught
    print(f"fault poly_spacing: DRC {ps.drc_errors} errors ({poly2} poly.2) vs clean {c.drc_errors}; "
          f"LVS {verdict(ps)} -> {'caught' if caught else 'NOT CAUGHT'}")
    rows.append(m("reg.fault_poly_spacing", "all", "layout", ps.drc_errors,
                  f"bitcell copy, poly stub 0.10 um from the next poly; {poly2} x poly.2; clean cell "
                  f"{c.drc_errors}; well-tap rules of the lone cell excluded; LVS {verdict(ps)}"))

    for name, rid, what in (("open_bitline", "reg.fault_open_bitline", "BL met1 track cut"),
                            ("short", "reg.fault_short", "met1 bridge BL-VSS")):
        x = r[name]
        val = int(got[name])
        ok &= bool(val)
        print(f"fault {name}: LVS {verdict(x)} vs clean {verdict(c)} -> {'caught' if val else 'NOT CAUGHT'}")
        rows.append(m(rid, "all", "layout", val,
                      f"bitcell copy, {what}: LVS {verdict(x)}; clean copy {verdict(c)} "
                      "(bitcell layout, not the macro)"))

    x = r["missized"]
    val = int(got["missized"])
    ok &= bool(val)
    print(f"fault missized: LVS {verdict(x)} vs clean {verdict(c)} -> {'caught' if val else 'NOT CAUGHT'}")
    rows.append(m("reg.fault_missized", "all", "layout", val,
                  f"bitcell copy, left pass gate W 0.42 -> 0.60: LVS {verdict(x)}; clean {verdict(c)}"))

    f, c0, pd_l = r["snm"]["short_pulldown"], r["snm"]["clean"], r["pd_l"]
    sr, cr = f["snm_read_box"], c0["snm_read_box"]
    ok &= sr < 120 <= cr
    print(f"fault short_pulldown: read SNM {sr:.1f} mV (PD L 0.15 -> {pd_l} um; bench's unrestricted "
          f"figure {f['snm_read']:.1f}) vs clean {cr:.1f} mV at ss_m20 -> "
          f"{'below 120 mV' if sr < 120 else 'NOT below 120 mV'}")
    rows.append(m("reg.fault_short_pulldown", "ss_m20", "schematic", round(sr, 2),
                  f"netlist copy, both pull-downs L 0.15 -> {pd_l} um (W 0.42), nominal ss_m20; "
                  f"clean copy {cr:.1f} mV; SNM over sweep points with inputs in [0, vdd] (the bench's "
                  f"unrestricted figure: fault {f['snm_read']:.1f}, clean {c0['snm_read']:.1f} mV); hold SNM "
                  f"{f['snm_hold_box']:.1f} (clean {c0['snm_hold_box']:.1f}) mV"))
    return rows, bool(ok)


def main() -> int:
    t0 = time.time()
    rows, ok = build_rows(run_all())
    path = results.write("faults", rows)
    print(f"wrote {path.relative_to(runner.ROOT)} ({time.time() - t0:.1f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
