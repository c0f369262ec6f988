"""Write the xschem schematics (.sch) and symbols (.sym) of the 16x16 SRAM macro's blocks.

    python -m sram.macro.gen_schematics

Every block is transistors (sky130_fd_pr nfet_01v8 / pfet_01v8) or instances of other blocks,
connected by net labels (lab_pin) only, as sram/bitcell/*.sch is. Output, committed:

  sram/periphery/  inv_x1 inv_x2 inv_x4 inv_x8 inv_dly inv_hi nand2 nand3 dff dff_x2 precharge wdrv outlatch colperi ctrl
  sram/decoder/    predec2to4 rowdec
  sram/array/      array16x16 replica_col
  sram/macro/      sram16x16 (top)

The bitcell (sram/bitcell/bitcell.sym) and the sense amplifier (sram/senseamp/senseamp.sym) are
placed by name; sram/netlist.py puts every sram/<block>/ folder on the xschem symbol path.
"""
from __future__ import annotations

from pathlib import Path

SRAM = Path(__file__).resolve().parent.parent
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={w}
L={l}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
"""


def lab(x, y, net, left=True, tag=""):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if left else 0} {{name=l{tag}_{x}_{y} sig_type=std_logic lab={net}}}\n"


class Sch:
    def __init__(self, name: str, folder: str, title: str, pins: list[tuple[str, str]]):
        self.name, self.folder, self.title, self.pins = name, folder, title, pins
        self.body = []
        self.n = 0

    def _slot(self, h=200):
        # a grid of 12 columns, 300 wide
        x = 200 + 300 * (self.n % 12)
        y = 100 + h * (self.n // 12)
        self.n += 1
        return x, y

    def fet(self, name, kind, w, l, d, g, s, b=None):
        x, y = self._slot()
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        b = b or ("vss" if kind == "n" else "vdd")
        self.body.append(FET.format(model=model, x=x, y=y, name=name, w=w, l=l))
        dy, sy = (-30, 30) if kind == "n" else (30, -30)
        self.body += [lab(x + 20, y + dy, d, tag=name), lab(x + 20, y + sy, s, tag=name),
                      lab(x + 20, y, b, tag=name), lab(x - 20, y, g, False, tag=name)]

    def inst(self, sym: str, name: str, nets: list[str]):
        # stacked in columns of height 4000, each instance as tall as its pin list
        h = 20 * len(nets) + 100
        if not hasattr(self, "cy") or self.cy + h > 4000:
            self.cx, self.cy = getattr(self, "cx", -200) + 400, 0
        x, y = self.cx + 2000, self.cy
        self.cy += h
        self.n += 1
        self.body.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name}}}\n")
        for i, net in enumerate(nets):
            px = x - 80 if i % 2 == 0 else x + 80
            self.body.append(lab(px, y + 10 + 20 * i, net, i % 2 == 0, tag=name + f"_{i}"))

    def write(self):
        folder = SRAM / self.folder
        folder.mkdir(parents=True, exist_ok=True)
        t = [HEAD, f"T {{{self.name}: {self.title}}} 0 -160 0 0 0.3 0.3 {{}}\n"]
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for i, (p, d) in enumerate(self.pins):
            t.append(f"C {{{kinds[d]}.sym}} -100 {30 * i} 0 0 {{name=p{i + 1} lab={p}}}\n")
        (folder / f"{self.name}.sch").write_text("".join(t + self.body))
        n = len(self.pins)
        s = [HEAD.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'),
             f"B 4 -60 -10 60 {20 * n + 10} {{}}\n"]
        for i, (p, d) in enumerate(self.pins):
            y = 10 + 20 * i
            if i % 2 == 0:
                s += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir={d}}}\n", f"L 4 -80 {y} -60 {y} {{}}\n",
                      f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}\n"]
            else:
                s += [f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={p} dir={d}}}\n", f"L 4 60 {y} 80 {y} {{}}\n",
                      f"T {{{p}}} 55 {y - 6} 0 1 0 0.2 0.2 {{}}\n"]
        s += [f"T {{{self.name}}} -50 {20 * n + 20} 0 0 0.25 0.25 {{}}\n", "T {@name} -50 -30 0 0 0.2 0.2 {}\n"]
        (folder / f"{self.name}.sym").write_text("".join(s))


PWR = [("vdd", "inout"), ("vss", "inout")]


def gates() -> list[Sch]:
    out = []
    for nm, wn, wp, l in (("inv_x1", 0.42, 0.84, 0.15), ("inv_x2", 0.84, 1.68, 0.15), ("inv_x4", 1.68, 3.36, 0.15),
                          ("inv_x8", 3.36, 6.72, 0.15), ("inv_dly", 0.42, 0.84, 0.25),
                          ("inv_hi", 0.42, 2.52, 0.15)):     # high trip point: the replica bitline detector
        s = Sch(nm, "periphery", f"inverter, n {wn}/{l}, p {wp}/{l} um", [("a", "in"), ("y", "out")] + PWR)
        s.fet("xn", "n", wn, l, "y", "a", "vss")
        s.fet("xp", "p", wp, l, "y", "a", "vdd")
        out.append(s)
    s = Sch("nand2", "periphery", "NAND2, n 0.84/0.15 series, p 0.84/0.15 parallel", [("a", "in"), ("b", "in"), ("y", "out")] + PWR)
    s.fet("xna", "n", 0.84, 0.15, "y", "a", "m")
    s.fet("xnb", "n", 0.84, 0.15, "m", "b", "vss")
    s.fet("xpa", "p", 0.84, 0.15, "y", "a", "vdd")
    s.fet("xpb", "p", 0.84, 0.15, "y", "b", "vdd")
    out.append(s)
    s = Sch("nand3", "periphery", "NAND3, n 1.26/0.15 series, p 0.84/0.15 parallel",
            [("a", "in"), ("b", "in"), ("c", "in"), ("y", "out")] + PWR)
    s.fet("xna", "n", 1.26, 0.15, "y", "a", "m1")
    s.fet("xnb", "n", 1.26, 0.15, "m1", "b", "m2")
    s.fet("xnc", "n", 1.26, 0.15, "m2", "c", "vss")
    for g in "abc":
        s.fet(f"xp{g}", "p", 0.84, 0.15, "y", g, "vdd")
    out.append(s)
    # positive-edge master-slave D flip-flop: transmission gates and clocked-inverter keepers;
    # dff_x2 (the address and control registers) drives q/qb twice as hard: their wires cross the lanes
    for nm, wq in (("dff", 0.84), ("dff_x2", 1.68)):
        out.append(dff(nm, wq))
    return out


def dff(name: str, wq: float) -> Sch:
    s = Sch(name, "periphery", f"positive-edge D flip-flop, q/qb drivers n {wq}/0.15: TG master (open while clk low) and slave (open while clk high), "
            "clocked-inverter keepers, local clock inverters; q = d at the last rising edge, qb = not q",
            [("d", "in"), ("clk", "in"), ("q", "out"), ("qb", "out")] + PWR)
    N, P = 0.42, 0.84
    # the clock-to-q path (local clock inverters, master output inverter, slave gate) scales with the drivers
    Nq, Pq = wq / 2, wq
    s.fet("xc1n", "n", Nq, 0.15, "cn", "clk", "vss"); s.fet("xc1p", "p", Pq, 0.15, "cn", "clk", "vdd")
    s.fet("xc2n", "n", Nq, 0.15, "cp", "cn", "vss"); s.fet("xc2p", "p", Pq, 0.15, "cp", "cn", "vdd")
    s.fet("xt1n", "n", N, 0.15, "m", "cn", "d"); s.fet("xt1p", "p", P, 0.15, "m", "cp", "d")
    s.fet("xi1n", "n", Nq, 0.15, "mb", "m", "vss"); s.fet("xi1p", "p", Pq, 0.15, "mb", "m", "vdd")
    s.fet("xf1n1", "n", N, 0.15, "f1n", "mb", "vss"); s.fet("xf1n2", "n", N, 0.15, "m", "cp", "f1n")
    s.fet("xf1p1", "p", N, 0.15, "f1p", "mb", "vdd"); s.fet("xf1p2", "p", N, 0.15, "m", "cn", "f1p")
    s.fet("xt2n", "n", Nq, 0.15, "s", "cp", "mb"); s.fet("xt2p", "p", Pq, 0.15, "s", "cn", "mb")
    s.fet("xi2n", "n", wq, 0.15, "q", "s", "vss"); s.fet("xi2p", "p", 2 * wq, 0.15, "q", "s", "vdd")
    s.fet("xf2n1", "n", N, 0.15, "f2n", "q", "vss"); s.fet("xf2n2", "n", N, 0.15, "s", "cn", "f2n")
    s.fet("xf2p1", "p", N, 0.15, "f2p", "q", "vdd"); s.fet("xf2p2", "p", N, 0.15, "s", "cp", "f2p")
    s.fet("xi3n", "n", wq, 0.15, "qb", "q", "vss"); s.fet("xi3p", "p", 2 * wq, 0.15, "qb", "q", "vdd")
    return s


def periphery() -> list[Sch]:
    out = []
    s = Sch("precharge", "periphery", "bitline precharge (two pfets to vdd) and equaliser (pfet bl-blb), on while pre_b is low",
            [("bl", "inout"), ("blb", "inout"), ("pre_b", "in"), ("vdd", "inout")])
    s.fet("xpl", "p", 1.0, 0.15, "bl", "pre_b", "vdd")
    s.fet("xpr", "p", 1.0, 0.15, "blb", "pre_b", "vdd")
    s.fet("xeq", "p", 0.84, 0.15, "bl", "pre_b", "blb")
    out.append(s)
    s = Sch("wdrv", "periphery", "write driver: while wen is high, d = 1 pulls blb to vss (cell q = 1), d = 0 pulls bl",
            [("bl", "inout"), ("blb", "inout"), ("d", "in"), ("db", "in"), ("wen", "in"), ("vss", "inout")])
    s.fet("xl1", "n", 1.5, 0.15, "bl", "wen", "ml")
    s.fet("xl2", "n", 1.5, 0.15, "ml", "db", "vss")
    s.fet("xr1", "n", 1.5, 0.15, "blb", "wen", "mr")
    s.fet("xr2", "n", 1.5, 0.15, "mr", "d", "vss")
    out.append(s)
    s = Sch("outlatch", "periphery", "output latch: NAND SR latch set by the sense amplifier's outn falling (data 1), "
            "reset by outp falling (data 0), holds while both are high (SA reset); dout buffered",
            [("sp", "in"), ("sn", "in"), ("dout", "out")] + PWR)
    s.inst("nand2", "xs", ["sn", "qb", "q", "vdd", "vss"])
    s.inst("nand2", "xr", ["sp", "q", "qb", "vdd", "vss"])
    s.inst("inv_x2", "xo", ["qb", "dout", "vdd", "vss"])
    out.append(s)
    s = Sch("colperi", "periphery", "column periphery: precharge/equalise, write driver, din register, StrongARM sense amplifier, output latch",
            [("bl", "inout"), ("blb", "inout"), ("pre_b", "in"), ("wen", "in"), ("se", "in"), ("clk", "in"),
             ("din", "in"), ("dout", "out")] + PWR)
    s.inst("precharge", "xpre", ["bl", "blb", "pre_b", "vdd"])
    s.inst("dff", "xdin", ["din", "clk", "d", "db", "vdd", "vss"])
    s.inst("wdrv", "xwd", ["bl", "blb", "d", "db", "wen", "vss"])
    s.inst("senseamp", "xsa", ["se", "bl", "blb", "sp", "sn", "vdd", "vss"])
    s.inst("outlatch", "xol", ["sp", "sn", "dout", "vdd", "vss"])
    out.append(s)
    # control: clock buffer and delay, precharge, word-line enable, replica word line, sense and write enables
    s = Sch("ctrl", "periphery",
            "control: clk buffered (clki to the registers) and delayed by two slow and two plain inverters (clk_d) so the "
            "registered address has settled before the word line opens; pre_b = clk_d (precharge while clk_d low); "
            "wlen = clk_d & !csb_q; replica word line rwl = wlen & web_q through the same NAND3 + inv_x4 as a row; "
            "se = clk_d & !csb_q & web_q & (replica bitline rbl below the inverter trip); wen = clk_d & !csb_q & !web_q",
            [("clk", "in"), ("csbq", "in"), ("csbqb", "in"), ("webq", "in"), ("webqb", "in"), ("rbl", "in"),
             ("clki", "out"), ("pre_b", "out"), ("wlen", "out"), ("rwl", "out"), ("se", "out"), ("wen", "out")] + PWR)
    I = lambda sym, nm, *n: s.inst(sym, nm, list(n) + ["vdd", "vss"])
    I("inv_x2", "xcb0", "clk", "c0")
    I("inv_x8", "xcb1", "c0", "clki")
    I("inv_dly", "xd1", "clki", "d1")
    I("inv_dly", "xd2", "d1", "d2")
    I("inv_x1", "xd3", "d2", "d3")
    I("inv_x2", "xd4", "d3", "clk_d")
    I("inv_x2", "xp1", "clk_d", "p1")
    I("inv_x8", "xp2", "p1", "pre_b")
    I("nand2", "xwl1", "clk_d", "csbqb", "wlenb")
    I("inv_x8", "xwl2", "wlenb", "wlen")
    I("nand3", "xrw1", "wlen", "webq", "vdd", "rwlb")
    I("inv_x4", "xrw2", "rwlb", "rwl")
    I("nand3", "xrd1", "clk_d", "csbqb", "webq", "rdenb")
    I("inv_x1", "xrd2", "rdenb", "rden")
    I("inv_hi", "xrb", "rbl", "rblx")
    I("nand2", "xse1", "rden", "rblx", "se0")
    I("inv_x2", "xse2", "se0", "se1")
    I("inv_x4", "xse3", "se1", "se2")
    I("inv_x8", "xse4", "se2", "se")
    I("nand3", "xwe1", "clk_d", "csbqb", "webqb", "we0")
    I("inv_x2", "xwe2", "we0", "we1")
    I("inv_x2", "xwe3", "we1", "we2")
    I("inv_x8", "xwe4", "we2", "wen")
    out.append(s)
    return out


def decoder() -> list[Sch]:
    out = []
    s = Sch("predec2to4", "decoder", "2-to-4 predecoder: p_k = AND of the true/complement address bits (NAND2 + inverter)",
            [("a0", "in"), ("a0b", "in"), ("a1", "in"), ("a1b", "in"), ("p0", "out"), ("p1", "out"), ("p2", "out"),
             ("p3", "out")] + PWR)
    for k in range(4):
        x0 = "a0" if k & 1 else "a0b"
        x1 = "a1" if k & 2 else "a1b"
        s.inst("nand2", f"xn{k}", [x0, x1, f"pb{k}", "vdd", "vss"])
        s.inst("inv_x4", f"xi{k}", [f"pb{k}", f"p{k}", "vdd", "vss"])
    out.append(s)
    s = Sch("rowdec", "decoder", "row decoder: two 2-to-4 predecoders (a1:a0 and a3:a2), final NAND3(pa, pb, wlen) "
            "and inv_x4 word-line driver per row; wl_r high for r = addr while wlen is high",
            [(f"a{i}{b}", "in") for i in range(4) for b in ("", "b")] + [("wlen", "in")] +
            [(f"wl{r}", "out") for r in range(16)] + PWR)
    s.inst("predec2to4", "xpa", ["a0", "a0b", "a1", "a1b", "pa0", "pa1", "pa2", "pa3", "vdd", "vss"])
    s.inst("predec2to4", "xpb", ["a2", "a2b", "a3", "a3b", "pb0", "pb1", "pb2", "pb3", "vdd", "vss"])
    for r in range(16):
        s.inst("nand3", f"xn{r}", [f"pa{r % 4}", f"pb{r // 4}", "wlen", f"wlb{r}", "vdd", "vss"])
        s.inst("inv_x4", f"xd{r}", [f"wlb{r}", f"wl{r}", "vdd", "vss"])
    out.append(s)
    return out


def array() -> list[Sch]:
    out = []
    s = Sch("array16x16", "array", "16 x 16 array of the 6T bitcell; row r on wl<r>, column c on bl<c>/blb<c>",
            [(f"wl{r}", "in") for r in range(16)] + [(f"bl{c}", "inout") for c in range(16)] +
            [(f"blb{c}", "inout") for c in range(16)] + PWR)
    for r in range(16):
        for c in range(16):
            s.inst("bitcell", f"xc{r}_{c}", [f"q{r}_{c}", f"qb{r}_{c}", f"bl{c}", f"blb{c}", f"wl{r}", "vdd", "vss"])
    out.append(s)
    s = Sch("replica_col", "array", "replica column: 16 bitcells on rbl/rblb like a data column; two replica cells "
            "(q tied to vss) on rwl discharge rbl at twice a cell's read current, 14 dummies (q tied to vss, word line at vss) "
            "give the column its junction load",
            [("rwl", "in"), ("rbl", "inout"), ("rblb", "inout")] + PWR)
    for r in range(16):
        wl = "rwl" if r < 2 else "vss"
        s.inst("bitcell", f"xr{r}", ["vss", f"qb{r}", "rbl", "rblb", wl, "vdd", "vss"])
    out.append(s)
    return out


def top() -> Sch:
    pins = ([("clk", "in"), ("csb", "in"), ("web", "in")] + [(f"addr{i}", "in") for i in range(4)] +
            [(f"din{c}", "in") for c in range(16)] + [(f"dout{c}", "out") for c in range(16)] + PWR)
    s = Sch("sram16x16", "macro", "16-word x 16-bit synchronous SRAM (transistor level). Inputs registered on clk rising; "
            "read: dout = the word at addr after the edge (the output latch holds it), write: the word at addr = din", pins)
    s.inst("dff_x2", "xrcsb", ["csb", "clki", "csbq", "csbqb", "vdd", "vss"])
    s.inst("dff_x2", "xrweb", ["web", "clki", "webq", "webqb", "vdd", "vss"])
    for i in range(4):
        s.inst("dff_x2", f"xra{i}", [f"addr{i}", "clki", f"a{i}", f"a{i}b", "vdd", "vss"])
    s.inst("ctrl", "xctl", ["clk", "csbq", "csbqb", "webq", "webqb", "rbl", "clki", "pre_b", "wlen", "rwl", "se", "wen",
                            "vdd", "vss"])
    s.inst("rowdec", "xdec", [f"a{i}{b}" for i in range(4) for b in ("", "b")] + ["wlen"] +
           [f"wl{r}" for r in range(16)] + ["vdd", "vss"])
    s.inst("array16x16", "xarr", [f"wl{r}" for r in range(16)] + [f"bl{c}" for c in range(16)] +
           [f"blb{c}" for c in range(16)] + ["vdd", "vss"])
    for c in range(16):
        s.inst("colperi", f"xcol{c}", [f"bl{c}", f"blb{c}", "pre_b", "wen", "se", "clki", f"din{c}", f"dout{c}", "vdd", "vss"])
    # replica column with the same periphery load as a data column (precharge, write driver off, sense amp off)
    s.inst("replica_col", "xrep", ["rwl", "rbl", "rblb", "vdd", "vss"])
    s.inst("precharge", "xrpre", ["rbl", "rblb", "pre_b", "vdd"])
    s.inst("wdrv", "xrwd", ["rbl", "rblb", "vss", "vss", "vss", "vss"])
    s.inst("senseamp", "xrsa", ["vss", "rbl", "rblb", "rsp", "rsn", "vdd", "vss"])
    return s


def main() -> int:
    blocks = gates() + periphery() + decoder() + array() + [top()]
    for b in blocks:
        b.write()
    print(f"wrote {len(blocks)} schematics and symbols: " + " ".join(f"{b.folder}/{b.name}" for b in blocks))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
