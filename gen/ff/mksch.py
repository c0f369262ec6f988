"""Write xschem schematics (.sch) and symbols (.sym) from a cell's device list.

    python -m gen.ff.mksch

The device list is the commented subckt text in gen/l2f/l2f.spice and gen/ff/ff.spice (design entry);
each device becomes a sky130_fd_pr symbol with a net label on every terminal, each port an
ipin/opin/iopin.  The drivers netlist the .sch files with xschem (gen.netlist) and the benches
include the xschem netlists from build/net, so what is simulated is what the schematic holds.
Hierarchy is flattened (tff holds the tspc_dff devices) so each .sch stands alone.
"""
from __future__ import annotations

import re
from pathlib import Path

GEN = Path(__file__).resolve().parent.parent
HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
AREA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def parse(path: Path) -> dict:
    cells, cur = {}, None
    for line in path.read_text().splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = {"ports": t[2:], "devs": [], "inst": []}
            cells[t[1]] = cur
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0].lower().startswith("x"):
            if t[5].startswith("sky130_fd_pr__"):
                kv = dict(x.split("=") for x in t[6:])
                cur["devs"].append((t[0][1:].upper(), t[1:5], t[5][len("sky130_fd_pr__"):], kv))
            else:
                cur["inst"].append((t[0], t[1:-1], t[-1]))
    # flatten instances of other cells
    for name, c in cells.items():
        for iname, nets, sub in c["inst"]:
            m = dict(zip(cells[sub]["ports"], nets))
            for dn, pins, model, kv in cells[sub]["devs"]:
                c["devs"].append((f"{iname[1:].upper()}{dn}", [m.get(p, f"{iname}_{p}") for p in pins], model, kv))
        c["inst"] = []
    return cells


def write_sch(name: str, cell: dict, outputs: set, title: str, folder: Path) -> None:
    out = [HDR.rstrip("\n"), f"T {{{name}: {title}}} -400 -300 0 0 0.3 0.3 {{}}"]
    for k, p in enumerate(cell["ports"]):
        sym = "iopin.sym" if p in ("vdd", "vss") else ("opin.sym" if p in outputs else "ipin.sym")
        out.append(f"C {{{sym}}} -400 {40 * k} 0 0 {{name=p{k} lab={p}}}")
    for k, (dn, (d, g, s, b), model, kv) in enumerate(cell["devs"]):
        x, y = 220 * (k % 6), 160 * (k // 6)
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{dn} W={kv['W']} L={kv['L']} "
                   f"nf=1 mult=1 {AREA} model={model} spiceprefix=X}}")
        out.append(f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name=l_{dn}_D lab={d}}}")
        out.append(f"C {{lab_pin.sym}} {x - 20} {y} 0 1 {{name=l_{dn}_G lab={g}}}")
        out.append(f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name=l_{dn}_S lab={s}}}")
        out.append(f"C {{lab_pin.sym}} {x + 20} {y} 0 0 {{name=l_{dn}_B lab={b}}}")
    (folder / f"{name}.sch").write_text("\n".join(out) + "\n")
    ports = cell["ports"]
    h = 20 * len(ports) + 20
    sym = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -60 -10 60 -10 {{}}", f"L 4 -60 {h} 60 {h} {{}}", f"L 4 -60 -10 -60 {h} {{}}",
           f"L 4 60 -10 60 {h} {{}}", f"T {{{name}}} -40 -30 0 0 0.25 0.25 {{}}", "T {@name} -40 -45 0 0 0.2 0.2 {}"]
    for k, p in enumerate(ports):
        y = 10 + 20 * k
        dr = "out" if p in outputs else ("inout" if p in ("vdd", "vss") else "in")
        sym += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir={dr}}}", f"L 4 -80 {y} -60 {y} {{}}",
                f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}"]
    (folder / f"{name}.sym").write_text("\n".join(sym) + "\n")


def write_detff(folder: Path) -> None:
    """detff.sch: two detff_half instances (clocks swapped) and detff_io, as ff.spice's detff (kept hierarchical:
    the halves are one drawn cell)."""
    from gen.xschem_draw import inst, sch, sym
    ports = [("t", "in"), ("ck", "in"), ("ckb", "in"), ("q", "out"), ("qb", "out"), ("vdd", "inout"), ("vss", "inout")]
    sch(str(folder / "detff.sch"), ports, [
        inst("xa", "ff/detff_half.sym", dict(d="d", c1="ck", c2="ckb", q="q", qb="qb", vdd="vdd", vss="vss")),
        inst("xb", "ff/detff_half.sym", dict(d="d", c1="ckb", c2="ck", q="q", qb="qb", vdd="vdd", vss="vss")),
        inst("xio", "ff/detff_io.sym", dict(t="t", q="q", qb="qb", d="d", vdd="vdd", vss="vss"))],
        texts=["detff: dual-edge toggle flip-flop; half xa captures at ck rising and drives q/qb while ck is high,",
               "half xb (clocks swapped) at ck falling; xio: d = t ? qb : q through equal inverters on q and qb"])
    sym(str(folder / "detff.sym"), ports, "detff")


def main() -> int:
    l2f = parse(GEN / "l2f" / "l2f.spice")
    write_sch("l2f", l2f["l2f"], {"out"}, "low-swing differential to full-swing clock converter", GEN / "l2f")
    write_sch("l2fd", l2f["l2fd"], {"ck", "ckb"}, "symmetric low-swing to full-swing complementary clocks (dual edge)",
              GEN / "l2f")
    ff = parse(GEN / "ff" / "ff.spice")
    write_sch("tspc_dff", ff["tspc_dff"], {"q", "qb"}, "rising-edge TSPC D flip-flop (skew flop)", GEN / "ff")
    write_sch("tff", ff["tff"], {"q", "qb"}, "rising-edge toggle flip-flop, TSPC + TG XOR", GEN / "ff")
    write_sch("detff_half", ff["detff_half"], {"q", "qb"}, "half of the dual-edge TFF: C2MOS latch + output drivers",
              GEN / "ff")
    write_sch("detff_io", ff["detff_io"], {"d"}, "toggle input of the dual-edge TFF: d = t ? qb : q", GEN / "ff")
    write_detff(GEN / "ff")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
