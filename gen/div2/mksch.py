"""Writes gen/div2/{cml_latch,div2}.{sch,sym} (label-connected, machine-drawn):

    python -m gen.div2.mksch

cml_latch: a current-mode latch built like gen/xor: a tracking pair (d) on source node sa and a cross-coupled
hold pair (q) on sb, both on the delay cell's symmetric loads at vbp, tail at vbn; full-swing select switches
(ck -> sa tracks, ckb -> sb holds) at the bottom. With the tail current in one branch whether it tracks or
holds, its swing is the delay cell's (the replica bias sets the low level to vbp).
div2: master-slave divide-by-2 for the half-rate clock chain (docs/analysis/half-rate-clock.md). The slave
tracks while ck_in is high, so BOTH output transitions are made at ck_in's rising edge by the same latch:
the output's duty cycle is 50 % by symmetry (no rise/fall difference of a single-ended gate reaches it).
The master's input is the slave's output crossed (toggle); its output (midp/midn) is a second half-rate
clock whose events are T/2 after out's (ck_in's falling edges), used by the core for its full-rate ck. ck/ckb for the select switches from ck_in
through an inverter and an always-on transmission gate (about the same delay, so the two latches' switches
change together).
"""
from __future__ import annotations

from pathlib import Path

from gen.core.mksch import X, block
from gen.xschem_draw import sch, sym

HERE = Path(__file__).resolve().parent
N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
WPAIR, LPAIR = 0.6, 0.35      # both pairs as the dcell pair: same gain and swing as a chain cell
WSEL, LSEL = 2.4, 0.15        # select switches as gen/xor's
WLOAD, WTAIL, L = 1.6, 2.4, 0.35   # as gen/dcell

LATCH_PORTS = [("dp", "in"), ("dn", "in"), ("ck", "in"), ("ckb", "in"), ("vbn", "in"), ("vbp", "in"),
               ("qp", "out"), ("qn", "out"), ("vdd", "inout"), ("vss", "inout")]
DIV_PORTS = [("ck_in", "in"), ("vbn", "in"), ("vbp", "in"), ("outp", "out"), ("outn", "out"), ("midp", "out"),
             ("midn", "out"), ("vdd", "inout"), ("vss", "inout")]


def latch() -> None:
    sch(str(HERE / "cml_latch.sch"), LATCH_PORTS, [
        ("MD1", N, WPAIR, LPAIR, "qn", "dp", "sa", "vss"), ("MD2", N, WPAIR, LPAIR, "qp", "dn", "sa", "vss"),
        ("MH1", N, WPAIR, LPAIR, "qn", "qp", "sb", "vss"), ("MH2", N, WPAIR, LPAIR, "qp", "qn", "sb", "vss"),
        ("MSA", N, WSEL, LSEL, "sa", "ck", "tail", "vss"), ("MSB", N, WSEL, LSEL, "sb", "ckb", "tail", "vss"),
        ("MT", N, WTAIL, L, "tail", "vbn", "vss", "vss"),
        ("ML1", P, WLOAD, L, "qn", "qn", "vdd", "vdd"), ("ML2", P, WLOAD, L, "qn", "vbp", "vdd", "vdd"),
        ("ML3", P, WLOAD, L, "qp", "qp", "vdd", "vdd"), ("ML4", P, WLOAD, L, "qp", "vbp", "vdd", "vdd")],
        texts=[f"cml_latch: tracking pair MD1/MD2 (d, sa) and cross-coupled hold pair MH1/MH2 (q, sb), {WPAIR}/{LPAIR}",
               f"select switches MSA (ck: track) / MSB (ckb: hold) {WSEL}/{LSEL}; tail MT at vbn; dcell loads at vbp"])
    sym(str(HERE / "cml_latch.sym"), LATCH_PORTS, "cml_latch")


def div2() -> None:
    ins = [X("xci", "inv", a="ck_in", y="ckb"), X("xct", "tgon", a="ck_in", y="ck"),
           # master tracks while ck_in is low, on the slave's output crossed (toggle)
           X("xm", "cml_latch", dp="outn", dn="outp", ck="ckb", ckb="ck", vbn="vbn", vbp="vbp", qp="midp", qn="midn"),
           # slave tracks while ck_in is high: both output edges at ck_in's rising edge
           X("xs", "cml_latch", dp="midp", dn="midn", ck="ck", ckb="ckb", vbn="vbn", vbp="vbp", qp="outp", qn="outn")]
    block("div2", DIV_PORTS, ins,
          ["div2: CML master-slave divide-by-2 (xm tracks on ck_in low, xs on ck_in high; master d = slave q crossed)",
           "both output transitions at ck_in's rising edge through the same latch: 50 % duty by symmetry",
           "select clocks: inverter xci (ckb) and always-on transmission gate xct (ck) from ck_in;",
           "midp/midn: the master's output, a half-rate clock whose events fall at ck_in's falling edges (T/2 after out's)"], folder=HERE)


def main() -> int:
    latch()
    div2()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
