"""Writes the gen/core schematics and symbols (label-connected, machine-drawn):

    python -m gen.core.mksch

Leaf cells (device lists below): inv, invx4, tgon, nor2, nand3, pbit (static latch bit + tri-state read).
Blocks (instances of leaf cells and of gen/dcell, gen/l2f, gen/ff, gen/dll, gen/div2 and gen/stage cells):
preg (16-bit pattern register: 16 pbits on one read column), jcount (8-flop Johnson counter on
ck with its 16 one-hot select lines), ckgen (full-rate ck/ckb from taps 1 and 3
from the divider's two half-rate outputs), clkgen (divider, tap0 buffer, ckgen) and core (divide-by-2 input, 16 gen/stage stages with their enable gates,
16 registers, the 32 section skew flip-flops placed by upstream_edges.event_model.skew_arrangement,
clocks, bias, output).
Run once after a change; the .sch files are the netlisting source (gen.netlist).
"""
from __future__ import annotations

from pathlib import Path

from gen.xschem_draw import head, sch, sym
from upstream_edges.event_model import IN_PHASE, skew_arrangement

HERE = Path(__file__).resolve().parent
GEN = HERE.parent
N, P, NR, PR = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"
NSTAGE = 16
TRIM_BITS = 3              # gen/stage's switched-cap data trim tr0..tr2
PULSE_INVS = 9             # ckgen: pulse width ~ 9 inverter delays (longer than its latch's loop, < T/2)
# buffer dcells (~T/8 each) before ckgen's inputs: they set where ckb (a) and ck (b) fall against the stages'
# TFF clocks; the pointer on ck then changes its columns away from every reader (gen.core.measure column_margins)
CK_BUFFERS = {"a": 0, "b": 1}
TAP_CONVERTER = ("l2fd", dict(ck="dc16", ckb="dc16b"))   # gen/stage's converter on its input tap: tap16's dummy load
CKB_DRIVERS, CK_DRIVERS = (2, 8), (1, 3)   # ckgen: parallel invx4 in its 2nd and 3rd stages, ckb (40 flop clocks) and ck (16)
PW = [("vdd", "inout"), ("vss", "inout")]


def pins_of(symfile: Path) -> dict:
    """Pin name -> (x, y) from a box symbol written by xschem_draw.sym (or gen/ff/mksch)."""
    pos = {}
    for line in symfile.read_text().splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            x1, y1, x2, y2 = (float(v) for v in line.split()[2:6])
            name = line.split("name=")[1].split()[0].rstrip("}")
            pos[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pos


def inst(name: str, cell: str, nets: dict, folder: Path) -> tuple:
    """An instance of cell (symbol in folder) with a net label on each named pin."""
    pos = pins_of(folder / f"{cell}.sym")
    missing = set(pos) - set(nets)
    if missing:
        raise ValueError(f"{name} ({cell}): pins {sorted(missing)} not connected")
    pins = [(int(pos[p][0]), int(pos[p][1]), n) for p, n in nets.items()]
    return ("X", name, f"{cell}.sym", pins, "")


def cell(name: str, ports: list, devices: list, texts: list) -> None:
    sch(str(HERE / f"{name}.sch"), ports, devices, texts)
    sym(str(HERE / f"{name}.sym"), ports, name)


def leaf_cells() -> None:
    io = [("a", "in"), ("y", "out")] + PW
    cell("inv", io, [("MN", NR, 0.42, 0.15, "y", "a", "vss", "vss"),
                     ("MP", P, 0.84, 0.35, "y", "a", "vdd", "vdd")],
         ["inv: nfet_01v8 0.42/0.15, pfet_01v8_lvt 0.84/0.35 (regular pfets are weak at ss/-20C, 1.4 V)"])
    cell("invx4", io, [("MN", NR, 1.68, 0.15, "y", "a", "vss", "vss"),
                       ("MP", P, 3.36, 0.35, "y", "a", "vdd", "vdd")],
         ["invx4: clock and select-line driver, 4x inv"])
    cell("tgon", [("a", "in"), ("y", "out")] + PW, [("MN", NR, 0.42, 0.15, "y", "vdd", "a", "vss"),
                                                    ("MP", P, 0.84, 0.35, "y", "vss", "a", "vdd")],
         ["tgon: an always-on transmission gate, sized as inv: a non-inverting path with about an inverter's delay"])
    cell("nor2", [("a", "in"), ("b", "in"), ("y", "out")] + PW,
         [("MNA", NR, 0.42, 0.15, "y", "a", "vss", "vss"), ("MNB", NR, 0.42, 0.15, "y", "b", "vss", "vss"),
          ("MPA", P, 1.26, 0.35, "x", "a", "vdd", "vdd"), ("MPB", P, 1.26, 0.35, "y", "b", "x", "vdd")],
         ["nor2: y = not(a or b); series pfet_01v8_lvt 1.26/0.35"])
    cell("nand2", [("a", "in"), ("b", "in"), ("y", "out")] + PW,
         [("MNA", NR, 0.84, 0.15, "y", "a", "n1", "vss"), ("MNB", NR, 0.84, 0.15, "n1", "b", "vss", "vss"),
          ("MPA", P, 1.26, 0.35, "y", "a", "vdd", "vdd"), ("MPB", P, 1.26, 0.35, "y", "b", "vdd", "vdd")],
         ["nand2: y = not(a and b); series nfet_01v8 0.84/0.15, parallel pfet_01v8_lvt 1.26/0.35 (pointer decode)"])
    cell("nand3", [("a", "in"), ("b", "in"), ("c", "in"), ("y", "out")] + PW,
         [("MNA", NR, 2.0, 0.15, "y", "a", "n1", "vss"), ("MNB", NR, 2.0, 0.15, "n1", "b", "n2", "vss"),
          ("MNC", NR, 2.0, 0.15, "n2", "c", "vss", "vss"), ("MPA", P, 2.0, 0.35, "y", "a", "vdd", "vdd"),
          ("MPB", P, 2.0, 0.35, "y", "b", "vdd", "vdd"), ("MPC", P, 2.0, 0.35, "y", "c", "vdd", "vdd")],
         ["nand3: y = not(a and b and c); series nfet_01v8 2.0/0.15, parallel pfet_01v8_lvt 2.0/0.35 (ckgen's latch)"])
    # pbit: 6T static latch written from dl/dlb by we (like an SRAM cell, full-swing data), read by
    # a tri-state inverter onto the shared column when sel = 1: col = not q. The tri-state keeps the
    # column's charge off the latch nodes when the selection moves. The select devices sit next to the
    # column, so an unselected bit adds only one off drain per rail to it (with the q devices there, every
    # bit holding q = 1 hung its stack node on the column too, and at ss_m20 the 16-bit column took more
    # than a period to swing: a 1 read for 2-3 words).
    cell("pbit", [("dl", "in"), ("dlb", "in"), ("we", "in"), ("sel", "in"), ("selb", "in"),
                  ("col", "inout")] + PW,
         [("MN1", NR, 0.42, 0.15, "q", "qb", "vss", "vss"), ("MP1", PR, 0.42, 0.15, "q", "qb", "vdd", "vdd"),
          ("MN2", NR, 0.42, 0.15, "qb", "q", "vss", "vss"), ("MP2", PR, 0.42, 0.15, "qb", "q", "vdd", "vdd"),
          ("MA1", NR, 1.26, 0.15, "q", "we", "dl", "vss"), ("MA2", NR, 1.26, 0.15, "qb", "we", "dlb", "vss"),
          ("MRN1", NR, 0.84, 0.15, "col", "sel", "rn", "vss"), ("MRN2", NR, 0.84, 0.15, "rn", "q", "vss", "vss"),
          ("MRP1", P, 1.68, 0.35, "col", "selb", "rp", "vdd"), ("MRP2", P, 1.68, 0.35, "rp", "q", "vdd", "vdd")],
         ["pbit: pattern bit. Latch MN1/MP1/MN2/MP2 (q, qb), write MA1/MA2 from dl/dlb while we = 1,",
          "read: tri-state inverter col = not q while sel = 1 (selb = 0); select devices MRN1/MRP1 on the column"])


def block(name: str, ports: list, instances: list, texts: list, column_height: int = 2400,
          folder: Path = HERE) -> None:
    """Instances stacked in columns by their symbol heights, so no two pins touch (xschem joins
    touching pins); a net label on every pin."""
    out = head(ports, texts)
    x, y = 0, 0
    for _, iname, symf, pins, _ in instances:
        ys = [py for _, py, _ in pins]
        top, bottom = min(ys) - 60, max(ys) + 60
        if y + bottom - top > column_height and y > 0:
            x, y = x + 600, 0
        oy = y - top
        out.append(f"C {{{symf}}} {x} {oy} 0 0 {{name={iname}}}")
        for px, py, net in pins:
            out.append(f"C {{lab_pin.sym}} {x + px} {oy + py} 0 {0 if px > 0 else 1} "
                       f"{{name=l_{iname}_{px}_{py} lab={net}}}")
        y += bottom - top
    (folder / f"{name}.sch").write_text("\n".join(out) + "\n")
    sym(str(folder / f"{name}.sym"), ports, name)


def folder(cellname: str) -> Path:
    for f in (HERE, GEN / "dcell", GEN / "xor", GEN / "l2f", GEN / "ff", GEN / "stage", GEN / "div2", GEN / "dll"):
        if (f / f"{cellname}.sym").exists():
            return f
    raise FileNotFoundError(cellname)


def X(name: str, cellname: str, **nets) -> tuple:
    f = folder(cellname)
    pins = pins_of(f / f"{cellname}.sym")
    nets = dict(nets)
    for rail in ("vdd", "vss"):
        if rail in pins:
            nets.setdefault(rail, rail)
    return inst(name, cellname, nets, f)


def preg() -> None:
    ports = [("dl", "in"), ("dlb", "in")] + [(f"we{k}", "in") for k in range(16)] + \
        [(f"sel{k}", "in") for k in range(16)] + [(f"selb{k}", "in") for k in range(16)] + [("col", "out")] + PW
    block("preg", ports, [X(f"xb{k}", "pbit", dl="dl", dlb="dlb", we=f"we{k}", sel=f"sel{k}", selb=f"selb{k}",
                            col="col") for k in range(16)],
          ["preg: one stage's 16-bit circulating register: 16 latch bits, word k written by we<k>;",
           "the one-hot sel<k> (Johnson counter) puts not(bit k) on col: the selection circulates, not the data"])


def jcount_decode(k: int) -> tuple[str, str]:
    """NOR inputs whose NOR is 1 in Johnson state k (q0 shifts in first)."""
    if k == 0:
        return "q0", "q7"
    if k <= 7:
        return f"qb{k - 1}", f"q{k}"
    if k == 8:
        return "qb0", "qb7"
    return f"q{k - 9}", f"qb{k - 8}"


def complement(net: str) -> str:
    """q<k> <-> qb<k> of the Johnson counter."""
    return net.replace("qb", "q") if net.startswith("qb") else net.replace("q", "qb")


def jcount() -> None:
    ports = [("clk", "in"), ("rst", "in")] + [(f"sel{k}", "out") for k in range(16)] + \
        [(f"selb{k}", "out") for k in range(16)] + PW
    ins = []
    for k in range(8):
        ins.append(X(f"xd{k}", "nor2", a="rst", b="q7" if k == 0 else f"qb{k - 1}", y=f"d{k}"))
        ins.append(X(f"xf{k}", "tspc_dff", d=f"d{k}", clk="clk", q=f"q{k}", qb=f"qb{k}"))
    for k in range(16):
        a, b = jcount_decode(k)
        # nand of the complements (parallel lvt pfets; the nor's series pfets took ~0.4 ns), then sel, then selb
        ins.append(X(f"xs{k}", "nand2", a=complement(a), b=complement(b), y=f"n{k}"))
        ins.append(X(f"xsd{k}", "invx4", a=f"n{k}", y=f"sel{k}"))
        ins.append(X(f"xsb{k}", "invx4", a=f"sel{k}", y=f"selb{k}"))
    block("jcount", ports, ins,
          ["jcount: 16-state Johnson counter (8 TSPC flops on clk, synchronous reset d = nor(rst, .)),",
           "one-hot decode sel<k> = and of two adjacent bits (nand2 of them + invx4), selb<k> = invx4(sel<k>);",
           "state k selects word k of every register"])


def ckgen() -> None:
    """Full-rate clocks from two half-rate clocks T/2 apart: ckb rises at every event of (ap, an), ck at every
    event of (bp, bn)."""
    ports = [("ap", "in"), ("an", "in"), ("bp", "in"), ("bn", "in"), ("ck", "out"), ("ckb", "out")] + PW
    ins = []
    for src in ("a", "b"):
        # one l2f per event direction (straight and crossed): p and n see the same load, and every event is
        # taken on an l2f's fast rising edge
        for side, (ip, inn) in (("r", (f"{src}p", f"{src}n")), ("f", (f"{src}n", f"{src}p"))):
            e = f"e{src}{side}"
            ins.append(X(f"xl{src}{side}", "l2f", inp=ip, inn=inn, out=e))
            # short low pulse at the l2f's rising edge: nand of the edge and its delayed complement (odd chain)
            d = e
            for k in range(1, PULSE_INVS + 1):
                ins.append(X(f"xd{src}{side}{k}", "dll_inv", a=d, y=f"{e}_{k}"))
                d = f"{e}_{k}"
            ins.append(X(f"xp{src}{side}", "dll_nand2", a=e, b=d, y=f"p{src}{side}"))
    # nand3 latch: a pulse from either a-side l2f sets it (sq rises), from either b-side l2f resets it (rq rises)
    # Each clock is taken from the latch node that flips second (ckb from rq falling after a set, ck from sq
    # falling after a reset), so it moves only once the latch has flipped, through a three-inverter taper to the
    # flops (ckb: 24 skew and 16 register output flops, ~7 fF each; ck: 8 skew and 8 pointer flops)
    ins += [X("xls", "nand3", a="par", b="paf", c="rq", y="sq"), X("xlr", "nand3", a="pbr", b="pbf", c="sq", y="rq"),
            X("xbs1", "invx4", a="rq", y="ckb_1"), X("xbr1", "invx4", a="sq", y="ck_1")]
    for name, (mid, last) in (("ckb", CKB_DRIVERS), ("ck", CK_DRIVERS)):
        ins += [X(f"x{name}m{k}", "invx4", a=f"{name}_1", y=f"{name}_2") for k in range(mid)]
        ins += [X(f"x{name}d{k}", "invx4", a=f"{name}_2", y=name) for k in range(last)]
    block("ckgen", ports, ins,
          ["ckgen: full-rate clocks from two half-rate clocks T/2 apart (docs/analysis/half-rate-clock.md): two l2f",
           "per input (straight/crossed: equal loads on p and n), each rising edge makes a short low pulse (nand of the",
           f"edge and its {PULSE_INVS}-inverter delayed complement); a nand3 latch is set by a's events and reset by b's:",
           "ckb = not rq rises at a's events, ck = not sq at b's, each through the same path for both event directions"])


def ck_src(side: str, src: str, pol: str = "p", k: int | None = None) -> str:
    """ckgen's input on side a (slave events: ckb) or b (master events: ck) after k of its CK_BUFFERS buffer
    dcells (k = None: after all of them)."""
    k = CK_BUFFERS[side] if k is None else k
    return f"{src}_{pol}" if k == 0 else f"{src}{k}_{pol}"


def clkgen() -> None:
    """ck_in -> divide-by-2 -> buffer dcell -> tap0 (the half-rate chain input), and the full-rate ck/ckb."""
    ports = [("ck_in", "in"), ("vbn", "in"), ("vbp", "in"), ("tap0_p", "out"), ("tap0_n", "out"), ("ck", "out"),
             ("ckb", "out"), ("vdda", "inout"), ("vddc", "inout"), ("vss", "inout")]
    A, C, bias = dict(vdd="vdda"), dict(vdd="vddc"), dict(vbn="vbn", vbp="vbp")
    ins = [# CML divide-by-2: both output edges at ck_in's rising edge, through the same latch (gen/div2); one buffer
           # dcell, so tap0's edges have a chain tap's shape
           X("xdiv", "div2", ck_in="ck_in", outp="dv_p", outn="dv_n", midp="dm_p", midn="dm_n", **bias, **A),
           X("xcb", "dcell", inp="dv_p", inn="dv_n", outp="tap0_p", outn="tap0_n", **bias, **A),
           # ckgen's converters on the divider's slave output (tap0's events, one buffer dcell earlier: ckb) and
           # master output (events T/2 later: ck), off the chain: on chain taps two l2f per tap slowed those
           # elements by ~60 ps (measured at tap1/tap3)
           X("xck", "ckgen", ap=ck_src("a", "dv"), an=ck_src("a", "dv", "n"), bp=ck_src("b", "dm"),
             bn=ck_src("b", "dm", "n"), ck="ck", ckb="ckb", **C)]
    ins += [X(f"xcd{side}{k}", "dcell", inp=ck_src(side, src, "p", k), inn=ck_src(side, src, "n", k),
              outp=ck_src(side, src, "p", k + 1), outn=ck_src(side, src, "n", k + 1), **bias, **C)
            for side, src in (("a", "dv"), ("b", "dm")) for k in range(CK_BUFFERS[side])]
    block("clkgen", ports, ins,
          ["clkgen: ck_in -> div2 -> buffer dcell -> tap0 (half rate: every tap edge a clock event);",
           "ckgen: ckb rises at the divider's slave events (tap0's, one dcell earlier), ck at its master events",
           f"(T/2 later) after {CK_BUFFERS['b']} buffer dcell(s): CK_BUFFERS in gen/core/mksch.py places them",
           "against the stages' TFF clocks. Supplies: vdda divider and tap0 buffer, vddc ck/ckb generation"])


def core() -> None:
    ports = [("ck_in", "in"), ("rst", "in"), ("gen_en", "in"), ("vctl", "in")] + \
        [(f"trim{k}", "in") for k in range(TRIM_BITS)] + [(f"load_data{m}", "in") for m in range(16)] + \
        [(f"load_we{k}", "in") for k in range(16)] + \
        [("out_p", "out"), ("out_n", "out"), ("tap0_p", "out"), ("tap0_n", "out"), ("tap4_p", "out"),
         ("tap4_n", "out"), ("tap16_p", "out"), ("tap16_n", "out"), ("vdda", "inout"), ("vddc", "inout"), ("vddd", "inout"), ("vddo", "inout"),
         ("vss", "inout")]
    D, A, C, O = dict(vdd="vddd"), dict(vdd="vdda"), dict(vdd="vddc"), dict(vdd="vddo")
    tap = lambda k, s: f"tap{k}_{s}"
    bias = dict(vbn="vbn", vbp="vctl")
    ins = [X("xbc", "dcell_bias", vbp="vctl", vbn="vbn", **A),
           # half-rate clock, tap0 and the full-rate ck/ckb (clkgen)
           X("xclk", "clkgen", ck_in="ck_in", vbn="vbn", vbp="vctl", tap0_p=tap(0, "p"), tap0_n=tap(0, "n"), ck="ck",
             ckb="ckb", vdda="vdda", vddc="vddc"),
           # data chain source: a dcell held in the 0 state
           X("xds", "dcell", inp="vss", inn="vdda", outp="a0_p", outn="a0_n", **bias, **A),
           X("xen", "inv", a="gen_en", y="enb", **D),
           # the pointer runs on ck and the registers' output flops (xro) take the columns on ckb: the column
           # settles 0.7-1.2 ns after the pointer's clock (tb_core_reg); with the pointer on ckb it changed
           # while the first skew flops (on ckb) and stages 1-2 read it (issue 4: stages one pulse off)
           X("xj", "jcount", clk="ck", rst="rst", **{f"sel{k}": f"sel{k}" for k in range(16)},
             **{f"selb{k}": f"selb{k}" for k in range(16)}, **D)]
    for m in range(16):
        ins += [X(f"xlb{m}", "invx4", a=f"load_data{m}", y=f"dlb{m}", **D), X(f"xlt{m}", "invx4", a=f"dlb{m}", y=f"dl{m}", **D)]
    flops = skew_arrangement()
    for i in range(1, NSTAGE + 1):
        m = NSTAGE - i            # load_data bit m feeds stage 16 - m
        ins.append(X(f"xr{i}", "preg", dl=f"dl{m}", dlb=f"dlb{m}", col=f"col{i}",
                     **{f"we{k}": f"load_we{k}" for k in range(16)}, **{f"sel{k}": f"sel{k}" for k in range(16)},
                     **{f"selb{k}": f"selb{k}" for k in range(16)}, **D))
        chain = sorted((f for f in flops if f.stage == i), key=lambda f: f.layer)
        # the register's output flop on ckb: the register advances at (n + 1/2) T + clock-to-q, as the event model
        # has it, whatever the pointer -> column delay (0.7-1.2 ns over corners and columns: read directly by
        # stages 1-2 and by the first skew flops, the column changed across those reads at some corner)
        ins.append(X(f"xro{i}", "tspc_dff", d=f"col{i}", clk="ckb", q=f"ro{i}", qb=f"ro{i}b", **D))
        d = f"ro{i}"              # not(bit): the chain carries the inverted bit, tinb = not(bit)
        for f in chain:
            q = f"s{i}_{f.layer}"
            ins.append(X(f"xs{i}_{f.layer}", "tspc_dff", d=d, clk="ck" if f.phase == IN_PHASE else "ckb",
                         q=q, qb=f"{q}b", **D))
            d = q
        # t = gen_en and bit = nor(enb, not bit)
        ins.append(X(f"xg{i}", "nor2", a="enb", b=d, y=f"t{i}", **D))
        # the generator stage of the cells issue (gen/stage): clock element, l2f on the input tap, TFF,
        # XOR, data cell and the switched-cap data trim; tau_corners.json is measured on this cell
        ins.append(X(f"xst{i}", "stage", ckip=tap(i - 1, "p"), ckin=tap(i - 1, "n"), ckop=tap(i, "p"),
                     ckon=tap(i, "n"), dip=f"a{i - 1}_p", din=f"a{i - 1}_n", dop=f"a{i}_p", don=f"a{i}_n",
                     t=f"t{i}", q=f"q{i}", qb=f"qb{i}", **{f"tr{k}": f"trim{k}" for k in range(TRIM_BITS)},
                     vbn="vbn", vbp="vctl", **A))
    # tap16 carries what every other tap carries (the next element's first dcell and a stage's converter), so
    # element 16 has the others' delay (unloaded it was ~60 ps faster, and the DLL holds tap0 -> tap16 = 4T)
    ins += [X("xdl16", "dcell", inp=tap(16, "p"), inn=tap(16, "n"), outp="dl16_p", outn="dl16_n", **bias, **A),
            X("xdc16", TAP_CONVERTER[0], inp=tap(16, "p"), inn=tap(16, "n"), **TAP_CONVERTER[1], **A)]
    # output: a buffer dcell (a16 carries one cell input, like a next XOR), two l2f of opposite polarity
    # (each with its fast rising edge) and inverters; the differential out_p - out_n crosses at the same
    # delay for both edges
    ins += [X("xob", "dcell", inp="a16_p", inn="a16_n", outp="ob_p", outn="ob_n", **bias, **O),
            X("xo1", "l2f", inp="ob_p", inn="ob_n", out="o_p", **O),
            X("xo2", "l2f", inp="ob_n", inn="ob_p", out="o_n", **O),
            X("xo3", "inv", a="o_p", y="o_pb", **O), X("xo4", "invx4", a="o_pb", y="out_p", **O),
            X("xo5", "inv", a="o_n", y="o_nb", **O), X("xo6", "invx4", a="o_nb", y="out_n", **O)]
    block("core", ports, ins,
          ["core: 16-stage matched-delay generator core (N = 16, p = 4). clkgen: ck_in -> div2 -> buffer dcell -> tap0 (half rate), ck/ckb;",
           "16 gen/stage cells: clock chain tap0..tap16, data chain a0..a16, one replica bias xbc (vbn, vctl)",
           "16 pattern registers xr<i> read through the shared Johnson pointer xj (on ck) into output flops xro<i> (on ckb),",
           "32 section skew flops xs<i>_<layer> (opposite phase on ckb, in-phase on ck; event_model.skew_arrangement);",
           "load_data<m> -> stage 16-m, load_we<k> writes word k;",
           "out_p/out_n full swing; tap0, tap4, tap16 to the DLL.",
           "Supplies: vdda stages, input element, bias; vddc ck/ckb generation; vddd registers and logic; vddo output"])


def main() -> int:
    leaf_cells()
    preg()
    jcount()
    ckgen()
    clkgen()
    core()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
