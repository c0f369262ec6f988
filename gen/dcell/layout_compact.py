"""Hand-compacted delay cell `dcell_c` (same devices as dcell.sch) and its abutted chain tile.

    python -m gen.dcell.layout_compact [--no-pex] [--cells N] [--sizes WP WL WT]

Writes gen/dcell/layout_compact.tcl (Magic draw procs dcell_c_draw and dcell_c_chain<N>_draw),
gen/dcell/figures/layout_dcell_c.png and layout_dcell_c_chain.png and
build/dcell/compact.json (full-deck DRC, netgen LVS, R+C extraction, wiring C per node); work files
in build/genlayout/dcell_c*/. Short form (CI): about 10 s, no ngspice (Magic and netgen only).
The extracted view of the cell is simulated by `python -m gen.dcell.layout --compact`. --sizes draws a
re-sized variant (Plan) into build/ only, checked against dcell.sch's netlist with those widths.

Plan (um, dcell.sch's widths; the cell is mirror-symmetric about y = H/2, half A below, half B above):

    y = H    vdd rail, n-tap                          half B: M2 (inn -> outp), ML3 (diode), ML4 (vbp)
             vbp pad row, p row ML4 | outp | ML3 (1.6)
             out gap: li from both drains to a poly contact on the diode's gate line
             n row  tail | M2 | outp (0.6)
             vbn bar and pad, MT row (2 x 0.6)
    y = H/2  vss rail, p-tap
             MT row (2 x 0.6), vbn bar and pad
             n row  tail | M1 | outn
             out gap
             p row ML2 | outn | ML1 (diode), vbp pad row
    y = 0    vdd rail, n-tap

Cells abut at a pitch of 1.26 um. The p row sits one gate pitch right of the n row, so that the gate
line of the diode load ML1 (x = 2.23) is also the input gate M1 of the next cell: a cell's output
node is its two drain columns, ~1 um of li1 in the gap and one poly contact on that shared line.
Straight abutment joins outn(k) to inp(k+1) and outp(k) to inn(k+1), so each cell of the chain
inverts (two cells, one clock element, do not). vbp, vbn and vdd run as met1 lines through every
cell, joined between the halves by met2 straps; vss is the middle rail. Taps under every rail.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from gen.netlist import netlist
from upstream_edges import runner
from upstream_edges.layout_flow import COLOURS, layout_png, netgen_lvs, parse_drc, run_magic
from upstream_edges.rowcell import MAGIC_CHECK, extract_rc, label_tcl

HERE = Path(__file__).resolve().parent
TCL = HERE / "layout_compact.tcl"
CELL = "dcell_c"
WORK = runner.BUILD / "genlayout"
PORTS = ["inp", "inn", "vbn", "vbp", "outp", "outn", "vdd", "vss"]

# ---- x plan (cell frame; abutment pitch P)
P = 1.26
X_TAIL, X_IN, X_NOUT = 0.63, 0.97, 1.31              # n row: tail | M (input gate) | drain
X_MT_VSS, X_MT_G = (0.0, 1.26), (0.315, 0.945)       # MT rows: vss | MT | tail | MT | vss
X_VDD, X_VBP, X_POUT, X_DIODE = (1.285, 2.545), 1.60, 1.915, 2.23   # p row: vdd | ML2 | drain | ML1 | vdd
GATE_HW = 0.175                                      # L = 0.35
COL_HW = 0.085                                       # licon / li1 column half width
DIFF_END = 0.145                                     # diffusion past an end column's centre
X_STRAP = {"vdd": 0.21, "vbp": 0.63, "vbn": 1.05}    # met2 straps joining the two halves
X_RAIL_CONT = 0.63                                   # n-tap contacts at 0.63 + 1.26 k
# ---- y plan (lower half, from the vdd rail centre); see Plan for the rows that follow the widths
RAIL_HW, TAP_HW = 0.24, 0.145
VBP_PC = (0.335, 0.505)          # 0.19 above the n-tap (licon.14)
VBP_M1 = (0.38, 0.64)            # 0.14 above the vdd rail
CONT_IN = 0.06
TARGET_FF = 1.0                  # wiring per node for dcell.current <= 14 uA (docs/analysis/dcell-wire-load.md)
W_MIN = 0.42                     # least finger width drawn


@dataclass(frozen=True)
class Plan:
    """Device widths (um) and the y plan of the rows they set (lower half; the upper half mirrors it).
    Defaults: dcell.sch. The tail MT is 4 fingers (2 per half) when WT/4 >= W_MIN, else 2 (1 per half)."""
    wp: float = 0.6                  # pair M1, M2
    wl: float = 1.6                  # loads ML1..ML4 (one finger each)
    wt: float = 2.4                  # tail MT

    @property
    def mt_per_half(self) -> int:
        return 2 if self.wt / 4 >= W_MIN - 1e-9 else 1

    @property
    def PD(self):                    # p row, 0.235 above the vbp contact (licon.9 + psdm.5a)
        return (0.74, r5(0.74 + self.wl))

    @property
    def OUT_PC(self):                # out contact, 0.235 above the p row
        return (r5(self.PD[1] + 0.235), r5(self.PD[1] + 0.405))

    @property
    def NWELL_TOP(self):             # >= p row + 0.18, <= n row - 0.34
        return r5(self.PD[1] + 0.215)

    @property
    def ND(self):                    # n row, 0.19 above the out contact (licon.14)
        return (r5(self.OUT_PC[1] + 0.19), r5(self.OUT_PC[1] + 0.19 + self.wp))

    @property
    def VBN_PC(self):                # 0.19 above the n row
        return (r5(self.ND[1] + 0.19), r5(self.ND[1] + 0.36))

    @property
    def VBN_M1(self):
        return (r5(self.VBN_PC[0] - 0.045), r5(self.VBN_PC[1] + 0.045))

    @property
    def BAR(self):                   # vbn poly bar, 0.21 above the input gate's end cap
        return (r5(self.ND[1] + 0.34), r5(self.ND[1] + 0.49))

    @property
    def MT(self):                    # MT row, 0.075 above the bar
        return (r5(self.BAR[1] + 0.075), r5(self.BAR[1] + 0.075 + self.wt / (2 * self.mt_per_half)))

    @property
    def H(self):                     # p-tap centre H/2 = MT top + 0.27 + 0.145
        return r5(2 * (self.MT[1] + 0.415))


def r5(v: float) -> float:
    return round(round(v / 0.005) * 0.005, 3)


H, OUT_PC = Plan().H, Plan().OUT_PC          # the drawn cell (dcell.sch's widths)


@dataclass
class Layout:
    """Rectangles and labels of one flat Magic cell."""
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)     # (net, layer, x1, y1, x2, y2)

    def R(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, r5(min(x1, x2)), r5(min(y1, y2)), r5(max(x1, x2)), r5(max(y1, y2))))

    def label(self, net, layer, x1, y1, x2, y2):
        self.labels.append((net, layer, r5(x1), r5(y1), r5(x2), r5(y2)))


def half(L: Layout, up: bool, x_lo: float, x_hi: float, net_in: str, net_out: str, labels: bool = True,
         pl: Plan = Plan()):
    """One half of the cell: half A (up=False, drawn from the vdd rail at y = 0 upwards) or its mirror
    half B (up=True, from the vdd rail at y = H downwards). x_lo..x_hi is the extent of the rails."""
    H, PD, OUT_PC, ND, MT, BAR, VBN_PC, VBN_M1 = pl.H, pl.PD, pl.OUT_PC, pl.ND, pl.MT, pl.BAR, pl.VBN_PC, pl.VBN_M1
    mt_gates = X_MT_G[:pl.mt_per_half]
    mt_vss = X_MT_VSS[:pl.mt_per_half]

    def R(layer, x1, y1, x2, y2):
        if up:
            y1, y2 = H - y2, H - y1
        L.R(layer, x1, y1, x2, y2)

    def lab(net, layer, x1, y1, x2, y2):
        if labels:
            if up:
                y1, y2 = H - y2, H - y1
            L.label(net, layer, x1, y1, x2, y2)

    # vdd rail: n-tap, li1 strip, met1; contacts on the 1.26 lattice shared by abutting cells
    R("nwell", x_lo - 0.18, -TAP_HW - 0.18, x_hi + 0.18, pl.NWELL_TOP)
    R("nsubdiff", x_lo, -TAP_HW, x_hi, TAP_HW)
    R("locali", x_lo, -COL_HW, x_hi, COL_HW)
    R("metal1", x_lo, -RAIL_HW, x_hi, RAIL_HW)
    x = X_RAIL_CONT
    while x - 0.3 < x_hi:
        if x - COL_HW >= x_lo + 0.04 and x + COL_HW <= x_hi - 0.04:
            R("nsubdiffcont", x - COL_HW, -COL_HW, x + COL_HW, COL_HW)
            R("viali", x - COL_HW, -COL_HW, x + COL_HW, COL_HW)
        x += P
    # p row: vdd | ML2 (vbp) | out | ML1 (diode) | vdd, one finger per load
    R("pdiff", X_VDD[0] - DIFF_END, PD[0], X_VDD[1] + DIFF_END, PD[1])
    for xg in (X_VBP, X_DIODE):
        R("pfetlvt", xg - GATE_HW, PD[0], xg + GATE_HW, PD[1])
    for xc in X_VDD + (X_POUT,):
        R("pdc", xc - COL_HW, PD[0] + CONT_IN, xc + COL_HW, PD[1] - CONT_IN)
    for xc in X_VDD:
        R("locali", xc - COL_HW, 0.0, xc + COL_HW, PD[1] - CONT_IN + 0.08)
    R("locali", X_POUT - COL_HW, PD[0] + CONT_IN - 0.08, X_POUT + COL_HW, OUT_PC[1])
    # ML2 gate down to its vbp contact under the p row; met1 vbp line
    R("poly", X_VBP - GATE_HW, VBP_PC[0] - 0.08, X_VBP + GATE_HW, PD[1] + 0.13)
    pc = (X_VBP - GATE_HW + 0.13, X_VBP - GATE_HW + 0.30)
    R("pc", pc[0], VBP_PC[0], pc[1], VBP_PC[1])
    R("locali", pc[0], VBP_PC[0] - 0.08, pc[1], VBP_PC[1] + 0.08)
    R("viali", pc[0], VBP_M1[0] + 0.03, pc[1], VBP_M1[1] - 0.06)
    R("metal1", x_lo, VBP_M1[0], x_hi, VBP_M1[1])
    # diode gate line: ML1's gate, continued up through the gap to its contact (the next cell's
    # input gate continues it into that cell's n row)
    R("poly", X_DIODE - GATE_HW, PD[0] - 0.13, X_DIODE + GATE_HW, OUT_PC[1] + 0.05)
    R("pc", X_DIODE - COL_HW, OUT_PC[0], X_DIODE + COL_HW, OUT_PC[1])
    # li.5 wants 0.08 past the contact in y; from the p drain on, so that no li notch is left
    R("locali", X_POUT - COL_HW, OUT_PC[0] - 0.08, X_DIODE + COL_HW, OUT_PC[1] + 0.08)
    # out: li in the gap from the n drain (left) past the p drain to the contact
    R("locali", X_NOUT - COL_HW, OUT_PC[0], X_DIODE + COL_HW, OUT_PC[1])
    lab(net_out, "locali", X_POUT - COL_HW, OUT_PC[0], X_POUT + COL_HW, OUT_PC[1])
    # n row: tail | M (input) | out
    R("ndiff", X_TAIL - DIFF_END, ND[0], X_NOUT + DIFF_END, ND[1])
    R("nfetlvt", X_IN - GATE_HW, ND[0], X_IN + GATE_HW, ND[1])
    # the tail contact starts higher: its li keeps 0.17 from the previous cell's out contact li
    R("ndc", X_TAIL - COL_HW, ND[0] + 0.14, X_TAIL + COL_HW, ND[1] - CONT_IN)
    R("ndc", X_NOUT - COL_HW, ND[0] + CONT_IN, X_NOUT + COL_HW, ND[1] - CONT_IN - 0.08)
    R("locali", X_NOUT - COL_HW, OUT_PC[0], X_NOUT + COL_HW, ND[1] - CONT_IN)
    # input gate: from the previous cell's out contact (y = OUT_PC) up over the n row
    R("poly", X_IN - GATE_HW, OUT_PC[0] - 0.05, X_IN + GATE_HW, ND[1] + 0.13)
    lab(net_in, "poly", X_IN - GATE_HW, OUT_PC[0] - 0.05, X_IN + GATE_HW, ND[0] - 0.08)
    # tail (li up to the middle, where it meets the other half's)
    R("locali", X_TAIL - COL_HW, ND[0] + 0.06, X_TAIL + COL_HW, H / 2)
    # MT row: vss | MT | tail (| MT | vss): a quarter (half) of the tail device, as many in the other half
    R("ndiff", X_MT_VSS[0] - DIFF_END, MT[0], (mt_vss[-1] if len(mt_gates) > 1 else X_TAIL) + DIFF_END, MT[1])
    for xg in mt_gates:
        R("nfetlvt", xg - GATE_HW, MT[0], xg + GATE_HW, MT[1])
        R("poly", xg - GATE_HW, BAR[0], xg + GATE_HW, MT[1] + 0.13)
    R("ndc", X_TAIL - COL_HW, MT[0] + CONT_IN, X_TAIL + COL_HW, MT[1] - CONT_IN)
    for xc in mt_vss:
        # contacts start higher: their li keeps 0.17 from the vbn pad's li
        R("ndc", xc - COL_HW, MT[0] + 0.10, xc + COL_HW, MT[1] - CONT_IN)
        R("locali", xc - COL_HW, MT[0] + 0.02, xc + COL_HW, H / 2)
    # vbn: poly bar over the MT gates, contact on the first gate, met1 vbn line
    R("poly", mt_gates[0] - GATE_HW, BAR[0], mt_gates[-1] + GATE_HW, BAR[1])
    xg = X_MT_G[0]
    R("poly", xg - GATE_HW, VBN_PC[0] - 0.08, xg + GATE_HW, BAR[1])
    pc = (xg - GATE_HW + 0.06, xg - GATE_HW + 0.23)
    R("pc", pc[0], VBN_PC[0], pc[1], VBN_PC[1])
    R("locali", pc[0], VBN_PC[0] - 0.08, pc[1], VBN_PC[1] + 0.08)
    R("viali", pc[0], VBN_PC[0], pc[1], VBN_PC[1])
    R("metal1", x_lo, VBN_M1[0], x_hi, VBN_M1[1])
    # met2 straps' vias on this half's lines
    for net, (y1, y2) in (("vdd", (-0.13, 0.13)), ("vbp", VBP_M1), ("vbn", VBN_M1)):
        xs = X_STRAP[net]
        R("via1", xs - 0.13, y1, xs + 0.13, y2)
    if not up:
        lab("vdd", "metal1", x_lo, -RAIL_HW, x_lo + 0.4, RAIL_HW)


def middle(L: Layout, x_lo: float, x_hi: float, labels: bool = True, pl: Plan = Plan()):
    """vss rail and p-tap at y = H/2; met2 straps joining the halves' vdd, vbp and vbn lines."""
    H = pl.H
    y = H / 2
    L.R("psubdiff", x_lo - 0.06, y - TAP_HW, x_hi, y + TAP_HW)      # licon.7 at the end contact
    for xc in X_MT_VSS[:pl.mt_per_half]:
        L.R("psubdiffcont", xc - COL_HW, y - COL_HW, xc + COL_HW, y + COL_HW)
        L.R("viali", xc - COL_HW, y - COL_HW, xc + COL_HW, y + COL_HW)
    L.R("metal1", x_lo, y - RAIL_HW, x_hi, y + RAIL_HW)
    spans = {"vdd": (-0.16, H + 0.16), "vbp": (VBP_M1[0] - 0.03, H - VBP_M1[0] + 0.03),
             "vbn": (pl.VBN_M1[0] - 0.03, H - pl.VBN_M1[0] + 0.03)}
    for net, (y1, y2) in spans.items():
        xs = X_STRAP[net]
        L.R("metal2", xs - 0.14, y1, xs + 0.14, y2)
        if labels and net != "vdd":
            L.label(net, "metal2", xs - 0.1, y - 0.1, xs + 0.1, y + 0.1)
    if labels:
        L.label("vss", "metal1", x_lo, y - RAIL_HW, x_lo + 0.4, y + RAIL_HW)


def unit(pl: Plan = Plan()) -> Layout:
    """The cell's rectangles, without labels."""
    L = Layout("unit")
    x_lo, x_hi = X_MT_VSS[0] - DIFF_END, X_VDD[1] + DIFF_END
    half(L, False, x_lo, x_hi, "", "", labels=False, pl=pl)
    half(L, True, x_lo, x_hi, "", "", labels=False, pl=pl)
    middle(L, x_lo, x_hi, labels=False, pl=pl)
    return L


def labels(n: int, pl: Plan = Plan()) -> list:
    """Labels of the cell (n = 0: inp inn outp outn vbn vbp vdd vss, all ports) or of the n-cell chain
    tile: node b<k> joins outn of cell k-1 to inp of cell k (lower half), a<k> outp to inn (upper
    half); ports b0 a0 (inputs of cell 0), b<n> a<n> (outputs of the last cell), vbn vbp vdd vss."""
    L = Layout("labels")
    x_lo, x_hi = X_MT_VSS[0] - DIFF_END, X_VDD[1] + DIFF_END
    names = ("inp", "outn", "inn", "outp") if n == 0 else ("b0", "b1", "a0", "a1")
    half(L, False, x_lo, x_hi, *names[:2], pl=pl)
    half(L, True, x_lo, x_hi, *names[2:], pl=pl)
    middle(L, x_lo, x_hi, pl=pl)
    if n == 0:
        return L.labels
    out = []
    for net, layer, x1, y1, x2, y2 in L.labels:
        if net in ("a1", "b1"):
            out += [(f"{net[0]}{k + 1}", layer, r5(x1 + k * P), y1, r5(x2 + k * P), y2) for k in range(n)]
        else:
            out.append((net, layer, x1, y1, x2, y2))
    return out


ORDER = ["nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "nfet", "nfetlvt", "pfet", "pfetlvt",
         "ndc", "pdc", "pc", "psubdiffcont", "nsubdiffcont", "locali", "viali", "metal1", "via1", "metal2"]


def tcl(n: int, pl: Plan = Plan()) -> str:
    """Magic Tcl: proc dcell_c_paint (the unit's rectangles at a list of x offsets, layer by layer so
    that a later cell's diffusion never paints over an earlier cell's shared contact column),
    dcell_c_draw and dcell_c_chain<n>_draw."""
    rects = sorted(set(unit(pl).rects), key=lambda r: (ORDER.index(r[0]), r[1:]))
    out = ["# dcell_c: generated by gen/dcell/layout_compact.py; do not edit (regenerated by its driver).",
           f"# abutment pitch {P} um, height {pl.H} um; widths pair {pl.wp}, loads {pl.wl}, tail {pl.wt} um",
           "proc dcell_c_paint {dxs} {",
           "  foreach {layer x1 y1 x2 y2} {"]
    out += [f"    {l} {a:.3f} {b:.3f} {c:.3f} {d:.3f}" for l, a, b, c, d in rects]
    out += ["  } {",
            "    foreach dx $dxs {",
            "      box values [expr {$x1 + $dx}]um ${y1}um [expr {$x2 + $dx}]um ${y2}um ; paint $layer",
            "    }", "  }", "}", ""]
    for name, k in ((CELL, 0), (f"{CELL}_chain{n}", n)):
        dxs = " ".join(f"{i * P:.3f}" for i in range(max(k, 1)))
        out += [f"proc {name}_draw {{}} {{", f"load {name} -force",
                "box values -100um -100um 100um 100um ; select area ; delete ; select clear",
                f"dcell_c_paint {{{dxs}}}",
                f"box values 0um 0um {max(k, 1) * P:.3f}um {pl.H:.3f}um",
                "property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]"]
        # port numbers in the schematic's pin order: the benches call the extracted subckt by position
        ports = PORTS if k == 0 else ["b0", "a0", f"b{k}", f"a{k}", "vbn", "vbp", "vdd", "vss"]
        out += label_tcl(labels(k, pl), {net: i + 1 for i, net in enumerate(ports)})
        out += ["select top cell", f"save {name}", "}", ""]
    return "\n".join(out)


def chain_netlist(n: int, cell_net: Path) -> str:
    """Schematic of the chain tile for LVS: n dcell instances, outn(k) -> inp(k+1), outp(k) -> inn(k+1)."""
    lines = [cell_net.read_text(), f".subckt {CELL}_chain{n} b0 a0 b{n} a{n} vbn vbp vdd vss"]
    lines += [f"x{k} b{k} a{k} vbn vbp a{k + 1} b{k + 1} vdd vss dcell" for k in range(n)]
    return "\n".join(lines + [".ends", ""])


def check(cell: str, schematic: str, tcl: Path = TCL, work: Path | None = None) -> tuple[dict, object]:
    """Full-deck DRC and netgen LVS of a cell drawn by a Tcl script against the schematic text (which
    holds a .subckt of the same name)."""
    work = (work or WORK / cell).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.mag"):
        f.unlink()
    out = run_magic(MAGIC_CHECK.format(tcl=tcl.resolve(), cell=cell), work, timeout=600)
    drc = parse_drc(out, cell)
    sch = work / f"{cell}_sch.spice"
    sch.write_text(schematic)
    return drc, netgen_lvs(work / f"{cell}_lvs.spice", sch, cell, work / f"{cell}_lvs.log")


def node_caps(spice: Path) -> dict[str, float]:
    """Sum of the parasitic capacitors (fF) on each net of an extracted netlist (resistor nodes
    <net>.n<k> folded into their net); a capacitor between two nets counts for both."""
    tot: dict[str, float] = {}
    for line in spice.read_text().splitlines():
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            v = float(re.sub(r"f$", "", w[3])) if w[3].endswith("f") else float(w[3]) * 1e15
            for node in {re.sub(r"\.[tn]\d+$", "", n).rstrip("#") for n in w[1:3]}:
                tot[node] = tot.get(node, 0.0) + v
    return tot


def resize(text: str, widths: dict, lengths: dict | None = None) -> str:
    """A netlist with the W (and L) of the named devices (X<name> lines) replaced."""
    for dev, w in widths.items():
        text = re.sub(rf"(?m)^(X{dev} .*?\bW=)[\d.]+", lambda m: m.group(1) + f"{w:g}", text)
    for dev, l in (lengths or {}).items():
        text = re.sub(rf"(?m)^(X{dev} .*?\bL=)[\d.]+", lambda m: m.group(1) + f"{l:g}", text)
    return text


def finger_true(text: str, pl: Plan) -> str:
    """dcell's (or dcell_bias's) netlist with every device drawn as the compact cell's fingers: the tail
    as mt_per_half x 2 fingers of WT / that, each load and pair device one finger; the replica (MR*) the
    same fingers, twice as many. The cell and its replica must share finger widths: the models are binned
    by W, so a 0.6 um finger carries another current per um than a 2.4 um device."""
    k = 2 * pl.mt_per_half
    fingers = {"M1": (pl.wp, 1), "M2": (pl.wp, 1), "MT": (pl.wt / k, k), **{f"ML{i}": (pl.wl, 1) for i in range(1, 5)},
               "MR1": (pl.wp, 2), "MRT": (pl.wt / k, 2 * k), "MRL1": (pl.wl, 2), "MRL2": (pl.wl, 2)}
    text = re.sub(r"\n\+", " ", text)
    for dev, (w, m) in fingers.items():
        text = re.sub(rf"(?m)^(X{dev} .*?\bW=)[\d.]+(.*?\bmult=)\d+( m=)\d+",
                      lambda g: f"{g.group(1)}{w:g}{g.group(2)}{m}{g.group(3)}{m}", text)
    return text


def cell_widths(pl: Plan) -> dict:
    return {"M1": pl.wp, "M2": pl.wp, "MT": pl.wt, "ML1": pl.wl, "ML2": pl.wl, "ML3": pl.wl, "ML4": pl.wl}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-pex", action="store_true", help="DRC and LVS only")
    ap.add_argument("--cells", type=int, default=16, help="cells in the chain tile")
    ap.add_argument("--sizes", nargs=3, type=float, metavar=("WP", "WL", "WT"),
                    help="a re-sized variant (pair, load, tail widths, um) drawn into build/genlayout/dcell_c_<sizes>/ "
                         "and checked against dcell.sch's netlist with those widths; the committed files stay")
    args = ap.parse_args(argv)
    t0 = time.time()
    n = args.cells
    tile = f"{CELL}_chain{n}"
    pl = Plan(*args.sizes) if args.sizes else Plan()
    variant = "_".join(f"{v:g}" for v in args.sizes) if args.sizes else ""
    base = WORK / f"{CELL}_{variant}" if variant else WORK
    tcl_path = (base / "layout_compact.tcl") if variant else TCL
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(tcl(n, pl))
    x_lo, x_hi = X_MT_VSS[0] - DIFF_END, X_VDD[1] + DIFF_END
    sch = netlist(HERE / "dcell.sch")
    sch_text = resize(sch.read_text(), cell_widths(pl)) if variant else sch.read_text()
    if variant:
        sch = base / "dcell_sch.spice"
        sch.write_text(sch_text)
    bad = 0
    res = {"widths_um": cell_widths(pl), "pitch_um": P, "height_um": pl.H, "cell_area_um2": round(P * pl.H, 3),
           "cell_extent_um": [round(x_hi - x_lo, 3), pl.H]}
    COLOURS.setdefault("nmoslvt", COLOURS["nmos"])
    COLOURS.setdefault("pmoslvt", COLOURS["pmos"])
    # the cell against dcell.sch under its own name; the tile against n dcell instances
    for name, schem in ((CELL, sch_text.replace(".subckt dcell ", f".subckt {CELL} ")),
                        (tile, chain_netlist(n, sch))):
        drc, lvs = check(name, schem, tcl_path, base / name)
        ok = not drc and lvs.ok
        bad += not ok
        detail = "; ".join(f"{c} x {why}" for why, c in sorted(drc.items()))
        print(f"DRC {name}: {sum(drc.values())} errors (drc(full), taps included)" + (f" [{detail}]" if detail else ""))
        print(f"LVS {name}: " + ("match" if lvs.ok else "MISMATCH: " + ", ".join(lvs.problems)) + f" (report {lvs.report})")
        res[name] = {"drc_errors": sum(drc.values()), "lvs_match": lvs.ok}
    w_tile = n * P + (x_hi - x_lo) - P
    print(f"{CELL}{' ' + variant if variant else ''} area: {P:.2f} x {pl.H:.2f} um = {P * pl.H:.2f} um2 (abutment pitch x "
          f"height); drawn extent {x_hi - x_lo:.2f} um wide; {n}-cell tile {w_tile:.2f} x {pl.H:.2f} um = {w_tile * pl.H:.1f} um2")
    if not variant:
        layout_png(WORK / CELL / f"{CELL}.mag", HERE / "figures" / "layout_dcell_c.png", P, pl.H,
                   f"{CELL}: pitch {P:.2f} um, height {pl.H:.2f} um\n(dashed: abutment box)", (4.2, 8.6),
                   xlim=(x_lo - 0.4, x_hi + 0.4))
        layout_png(WORK / tile / f"{tile}.mag", HERE / "figures" / "layout_dcell_c_chain.png", n * P, pl.H,
                   f"{tile}: {n} cells abutted, {w_tile:.2f} x {pl.H:.2f} um (dashed: abutment box)", (14.0, 6.4),
                   xlim=(x_lo - 0.4, (n - 1) * P + x_hi + 0.4))
    if not args.no_pex and not bad:
        for name in (CELL, tile):
            work = base / f"{name}_pex"
            pex, n_r, n_c = extract_rc(name, tcl_path, work)
            res[name]["pex"] = {"netlist": str(pex), "R": n_r, "C": n_c,
                                "caps_rc_fF": node_caps(pex), "caps_c_fF": node_caps(work / f"{name}_c.spice")}
            print(f"PEX {name}: {n_r} R, {n_c} C -> {pex}")
        caps = res[CELL]["pex"]["caps_rc_fF"]
        print("dcell_c wiring C per net (fF, RC netlist after fix_grounded_caps): " +
              ", ".join(f"{k} {caps.get(k, 0.0):.3f}" for k in ("outp", "outn", "inp", "inn", "vbn", "vbp")))
        tc = res[tile]["pex"]["caps_rc_fF"]
        inner = {k: tc.get(k, 0.0) for k in [f"{s}{i}" for i in range(1, n) for s in "ab"]}
        res["chain_node_caps_fF"] = inner
        lo, hi = min(inner.values()), max(inner.values())
        mid = [inner[f"a{n // 2}"], inner[f"b{n // 2}"]]
        print(f"chain wiring C per inner node (fF): {lo:.3f} .. {hi:.3f}; node {n // 2}: a {mid[0]:.3f}, "
              f"b {mid[1]:.3f} (target <= {TARGET_FF} fF: {'met' if hi <= TARGET_FF else 'NOT met'})")
    out = runner.BUILD / "dcell" / f"compact{'_' + variant if variant else ''}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    print(f"{CELL} layout: {'clean' if not bad else 'FAILED'} ({time.time() - t0:.1f} s); wrote {out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
