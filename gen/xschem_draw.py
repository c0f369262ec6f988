"""Label-connected xschem drawing helpers for machine-drawn cell schematics.

Each device is a kit symbol with a net label on every pin (no wires): the
netlist is exact, the drawing is plain. Used by gen/dcell/mksch.py and gen/xor/mksch.py.
"""

import re
from pathlib import Path


PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
SYM = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p", "nfet_01v8": "n", "pfet_01v8": "p"}

def fet_attr(name, model, W, L):
    return (f"name={name} W={W} L={L} nf=1 mult=1 "
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X")

def head(ports, texts=()):
    """Schematic header, title texts and one pin symbol per port (x = -400, 40 apart)."""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, t in enumerate(texts):
        out.append(f"T {{{t}}} -400 {-300 - 40*i} 0 0 0.3 0.3 {{}}")
    for i, (p, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append(f"C {{{sym}}} -400 {i*40} 0 0 {{name=p{i} lab={p}}}")
    return out


def sch(path, ports, devices, texts=()):
    """ports: [(name, 'in'|'out'|'inout')]; devices: [(name, model, W, L, D, G, S, B)] or
    ('X', name, symfile, [(pinx, piny, net)...], attrs)"""
    out = head(ports, texts)
    for k, dev in enumerate(devices):
        x, y = (k % 6) * 220, (k // 6) * 160
        if dev[0] == "X":
            _, name, symf, pins, attrs = dev
            out.append(f"C {{{symf}}} {x} {y} 0 0 {{name={name} {attrs}}}")
            for px, py, net in pins:
                out.append(f"C {{lab_pin.sym}} {x+px} {y+py} 0 {0 if px > 0 else 1} {{name=l{k}_{px}_{py} lab={net}}}")
            continue
        name, model, W, L, D, G, S, B = dev
        t = SYM[model]
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{fet_attr(name, model, W, L)}}}")
        for pin, net in zip("DGSB", (D, G, S, B)):
            px, py = PINS[t][pin]
            flip = 1 if pin == "G" else 0
            out.append(f"C {{lab_pin.sym}} {x+px} {y+py} 0 {flip} {{name=l_{name}_{pin} lab={net}}}")
    open(path, "w").write("\n".join(out) + "\n")

def sym(path, ports, title):
    """Box symbol, inputs left, the rest right; pin order = ports order."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    n = max(len(left), len(right))
    h = 20 * n + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -60 -10 60 -10 {{}}", f"L 4 -60 {h-10} 60 {h-10} {{}}",
           f"L 4 -60 -10 -60 {h-10} {{}}", f"L 4 60 -10 60 {h-10} {{}}",
           f"T {{{title}}} -40 -30 0 0 0.25 0.25 {{}}", "T {@name} -40 -45 0 0 0.2 0.2 {}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-80, 10 + 20*i)
    for i, p in enumerate(right):
        pos[p[0]] = (80, 10 + 20*i)
    for name, d in ports:
        x, y = pos[name]
        dd = {"in": "in", "out": "out", "inout": "inout"}[d]
        out.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={name} dir={dd}}}")
        x2 = -60 if x < 0 else 60
        out.append(f"L 4 {x} {y} {x2} {y} {{}}")
        tx = x2 + (5 if x < 0 else -5)
        out.append(f"T {{{name}}} {tx} {y-6} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
    return pos


GEN = Path(__file__).resolve().parent


def pins(symfile: str) -> dict:
    """Pin name -> (x, y) of a box symbol (path relative to gen/) written by sym() or gen.ff.mksch."""
    text = (GEN / symfile).read_text()
    return {m.group(5): ((float(m.group(1)) + float(m.group(3))) / 2, (float(m.group(2)) + float(m.group(4))) / 2)
            for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M)}


def inst(name: str, symfile: str, nets: dict) -> tuple:
    """An instance of a box symbol for sch(), each pin labelled with its net (every pin must be given)."""
    pos = pins(symfile)
    if set(pos) != set(nets):
        raise ValueError(f"{name}: pins {sorted(pos)} != nets {sorted(nets)}")
    return ('X', name, symfile, [(pos[p][0], pos[p][1], n) for p, n in nets.items()], '')
