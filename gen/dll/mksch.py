"""Draw the xschem schematic (.sch) and symbol (.sym) of each DLL sub-block from its netlist.

    python -m gen.dll.mksch

Each dll_<block>.spice here holds one .subckt of transistors and other dll_ blocks (no ideal
element). This writes dll_<block>.sch (every device placed on a grid, each terminal tied to its net
by a wire stub and net label, ports as ipin/iopin) and dll_<block>.sym (a box with the ports),
so xschem netlists the schematic back to the same devices; gen/dll/measure.py checks that.
"""
from __future__ import annotations

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCKS = ["dll_inv", "dll_invm", "dll_and3", "dll_ff", "dll_pdlogic", "dll_pd",
          "dll_cpcell", "dll_cpfine", "dll_cp", "dll_loopcap", "dll_nand2", "dll_nor2", "dll_lsbuf",
          "dll_cvt", "dll_vrep", "dll_rbias", "dll_pbias", "dll_clamp", "dll", "clkchain16"]
# cells of other blocks placed by symbol name (their folders are on xschem's symbol path when netlisting)
EXTERNAL = {"dcell": HERE.parent / "dcell" / "dcell.sym", "dcell_bias": HERE.parent / "dcell" / "dcell_bias.sym",
            "l2f": HERE.parent / "l2f" / "l2f.sym"}
RES_PINS = [(0, 30), (0, -30), (-20, 0)]       # res_xhigh_po_* symbol pins in netlist order: M, P, B
# sky130 device symbol pins (x, y) in netlist order d g s b
PINS = {"nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
        "pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)]}
ZERO = "ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0"


def parse(block: str) -> dict:
    text = (HERE / f"{block}.spice").read_text()
    sub = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    words = sub.group(2).split()
    ports = [w for w in words if "=" not in w]
    params = dict(w.split("=") for w in words if "=" in w)
    comments = [l[1:].strip() for l in text.splitlines() if l.startswith("*")]
    insts = []
    for line in text.splitlines():
        if not line.lower().startswith("x"):
            continue
        w = line.split()
        kv = dict(x.split("=", 1) for x in w if "=" in x)
        pos = [x for x in w[1:] if "=" not in x]
        insts.append({"name": w[0], "nets": pos[:-1], "cell": pos[-1], "kv": kv})
    return {"name": sub.group(1), "ports": ports, "params": params, "insts": insts, "comments": comments}


def port_dirs(blk: dict) -> dict:
    outs = {"dll_inv": {"y"}, "dll_invm": {"y"}, "dll_and3": {"y"}, "dll_ff": {"q"},
            "dll_pdlogic": {"add", "rmv"}, "dll_pd": {"p1first", "p2first", "add", "rmv"},
            "dll_nand2": {"y"}, "dll_nor2": {"y"}, "dll_lsbuf": {"outp", "outn"},
            "dll_cvt": {"q", "qb"}, "dll_vrep": {"vrep"}, "dll_rbias": {"vbn"}, "dll": {"locked"},
            "clkchain16": {"tap0_p", "tap0_n", "tap4_p", "tap4_n", "tap16_p", "tap16_n"}}.get(blk["name"], set())
    return {p: ("iopin" if p in ("vdd", "vss", "vctl", "vbp", "vbn", "vrep") else
                "opin" if p in outs else "ipin") for p in blk["ports"]}


def sym_pins(block: str) -> list[tuple[str, float, float]]:
    """(name, x, y) of a dll_ symbol's pins, as write_sym places them (other blocks: read from their .sym)."""
    if block in EXTERNAL:
        pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", EXTERNAL[block].read_text(), re.M)
        return [(n, (float(a) + float(c)) / 2, (float(b) + float(d)) / 2) for a, b, c, d, n in pins]
    blk = parse(block)
    dirs = port_dirs(blk)
    out, nl, nr = [], 0, 0
    for p in blk["ports"]:          # port order kept: the .subckt line and the benches use it
        if dirs[p] == "opin":
            out.append((p, 80, 20 * nr)); nr += 1
        else:
            out.append((p, -80, 20 * nl)); nl += 1
    return out


def write_sym(blk: dict) -> None:
    pins = sym_pins(blk["name"])
    h = 20 * max(len([p for p in pins if p[1] < 0]), len([p for p in pins if p[1] > 0]), 1)
    fmt = "@name @pinlist @symname" + "".join(f" {k}=@{k}" for k in blk["params"])
    tpl = "name=x1" + "".join(f" {k}={v}" for k, v in blk["params"].items())
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             f'K {{type=subcircuit\nformat="{fmt}"\ntemplate="{tpl}"\n}}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {h} {{}}", f"L 4 60 {h} -60 {h} {{}}",
             f"L 4 -60 {h} -60 -20 {{}}", f"T {{@symname}} -55 -45 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -55 {h + 5} 0 0 0.2 0.2 {{}}"]
    dirs = port_dirs(blk)
    for p, x, y in pins:
        d = {"ipin": "in", "opin": "out", "iopin": "inout"}[dirs[p]]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        xe = -60 if x < 0 else 60
        lines.append(f"L 4 {x} {y} {xe} {y} {{}}")
        lines.append(f"T {{{p}}} {xe + (5 if x < 0 else -5)} {y - 6} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    (HERE / f"{blk['name']}.sym").write_text("\n".join(lines) + "\n")


def write_sch(blk: dict) -> None:
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, c in enumerate(blk["comments"]):
        lines.append(f"T {{{c}}} -200 {-150 - 20 * (len(blk['comments']) - i)} 0 0 0.3 0.3 {{}}")
    dirs = port_dirs(blk)
    for i, p in enumerate(blk["ports"]):
        x, y = -200, 20 * i
        lines.append(f"C {{devices/{dirs[p]}.sym}} {x} {y} 0 {1 if dirs[p] == 'opin' else 0} {{name=p{i} lab={p}}}")
    labn = 0

    def label(x, y, net, flip):
        nonlocal labn
        labn += 1
        x2 = x + (-20 if flip else 20)
        lines.append(f"N {x} {y} {x2} {y} {{lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x2} {y} 0 {0 if flip else 1} {{name=l{labn} sig_type=std_logic lab={net}}}")

    for k, inst in enumerate(blk["insts"]):
        x0, y0 = 400 * (k % 5), 300 * (k // 5)
        name = inst["name"]
        if inst["cell"].startswith("sky130_fd_pr__res"):
            model = inst["cell"][len("sky130_fd_pr__"):]
            kv = inst["kv"]
            lines.append(f"C {{sky130_fd_pr/{model[:-len('_0p69')] + model[-len('_0p69'):]}.sym}} {x0} {y0} 0 0 "
                         f"{{name={name[1:]} L={kv['L']} mult={kv.get('m', '1')} model={model} spiceprefix=X}}")
            for net, (px, py) in zip(inst["nets"], RES_PINS):
                label(x0 + px, y0 + py, net, px < 0)
        elif inst["cell"].startswith("sky130_fd_pr__"):
            model = inst["cell"][len("sky130_fd_pr__"):]
            kind = "pmos" if model.startswith("pfet") else "nmos"
            kv = inst["kv"]
            m = kv.get("m", "1").replace("{", "\\{").replace("}", "\\}")
            lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x0} {y0} 0 0 {{name={name[1:]} L={kv['L']} W={kv['W']} "
                         f"nf={kv.get('nf', '1')} mult={m} {ZERO} model={model} spiceprefix=X}}")
            for net, (px, py) in zip(inst["nets"], PINS[kind]):
                label(x0 + px, y0 + py, net, px < 0)
        else:
            attrs = "".join(f" {k2}={v}" for k2, v in inst["kv"].items()).replace("{", "\\{").replace("}", "\\}")
            lines.append(f"C {{{inst['cell']}.sym}} {x0} {y0} 0 0 {{name={name}{attrs}}}")
            pins = dict((p, (x, y)) for p, x, y in sym_pins(inst["cell"]))
            ports = [p for p, _, _ in sym_pins(inst["cell"])] if inst["cell"] in EXTERNAL else parse(inst["cell"])["ports"]
            for net, port in zip(inst["nets"], ports):
                px, py = pins[port]
                label(x0 + px, y0 + py, net, px < 0)
    (HERE / f"{blk['name']}.sch").write_text("\n".join(lines) + "\n")


def main() -> int:
    for b in BLOCKS:
        blk = parse(b)
        write_sym(blk)
        write_sch(blk)
    print(f"mksch: {len(BLOCKS)} schematics and symbols in {HERE.relative_to(HERE.parent.parent)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
