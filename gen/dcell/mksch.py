"""Writes gen/dcell/{dcell,dcell_bias}.{sch,sym} and gen/xor/xor.{sch,sym} (label-connected device placement).
Run once when a size changes: python gen/dcell/mksch.py ; the .sch files are the netlisting source."""

PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
SYM = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p", "nfet_01v8": "n", "pfet_01v8": "p"}

def fet_attr(name, model, W, L):
    return (f"name={name} W={W} L={L} nf=1 mult=1 "
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X")

def sch(path, ports, devices, texts=()):
    """ports: [(name, 'in'|'out'|'inout')]; devices: [(name, model, W, L, D, G, S, B)] or
    ('X', name, symfile, [(pinx, piny, net)...], attrs)"""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, t in enumerate(texts):
        out.append(f"T {{{t}}} -400 {-300 - 40*i} 0 0 0.3 0.3 {{}}")
    for i, (p, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append(f"C {{{sym}}} -400 {i*40} 0 0 {{name=p{i} lab={p}}}")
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
import os
G = str(__import__('pathlib').Path(__file__).resolve().parents[1])
os.makedirs(f'{G}/dcell', exist_ok=True); os.makedirs(f'{G}/xor', exist_ok=True)
WP, WL, WT, L = float(os.environ.get("WP", 0.42)), float(os.environ.get("WLD", 0.6)), float(os.environ.get("WLD", 0.6)), 0.35
WC, LC = float(os.environ.get('WC', 0.5)), float(os.environ.get('LC', 0.15))
N, P, NR = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'
dports = [('inp','in'),('inn','in'),('vbn','in'),('vbp','in'),('outp','out'),('outn','out'),('vdd','inout'),('vss','inout')]
loads = lambda on, op: [
    ('ML1', P, WL, L, on, on, 'vdd', 'vdd'), ('ML2', P, WL, L, on, 'vbp', 'vdd', 'vdd'),
    ('ML3', P, WL, L, op, op, 'vdd', 'vdd'), ('ML4', P, WL, L, op, 'vbp', 'vdd', 'vdd'),
    ] + ([('MC1', NR, WC, LC, 'vss', on, 'vss', 'vss'), ('MC2', NR, WC, LC, 'vss', op, 'vss', 'vss')] if WC else [])
sch(f'{G}/dcell/dcell.sch', dports, [
    ('M1', N, WP, L, 'outn', 'inp', 'tail', 'vss'), ('M2', N, WP, L, 'outp', 'inn', 'tail', 'vss'),
    ('MT', N, WT, L, 'tail', 'vbn', 'vss', 'vss')] + loads('outn', 'outp'),
    texts=['dcell: symmetric-load differential delay cell (nfet lvt pair, pfet lvt loads, L=0.35)',
           f'MC1/MC2: nfet_01v8 MOS load caps {WC}x{LC} um on each output; low level = vbp (replica bias)'])
sym(f'{G}/dcell/dcell.sym', dports, 'dcell')
RM = float(os.environ.get('RM', 2)); AW, AL = float(os.environ.get('AW', 4)), float(os.environ.get('AL', 2)); MW, ML = float(os.environ.get('MW', 2)), float(os.environ.get('ML', 2))
bports = [('vbp','in'),('vbn','out'),('vdd','inout'),('vss','inout')]
sch(f'{G}/dcell/dcell_bias.sch', bports, [
    ('MR1', N, RM*WP, L, 'rep', 'vdd', 'rtail', 'vss'), ('MRT', N, RM*WT, L, 'rtail', 'vbn', 'vss', 'vss'),
    ('MRL1', P, RM*WL, L, 'rep', 'rep', 'vdd', 'vdd'), ('MRL2', P, RM*WL, L, 'rep', 'vbp', 'vdd', 'vdd'),
    ] + ([('MRC', NR, RM*WC, LC, 'vss', 'rep', 'vss', 'vss')] if WC else []) + [
    ('MA0', P, 0.42, 4, 'atail', 'vss', 'vdd', 'vdd'),
    ('MA1', P, AW, AL, 'ax', 'rep', 'atail', 'vdd'), ('MA2', P, AW, AL, 'vbn', 'vbp', 'atail', 'vdd'),
    ('MA3', NR, MW, ML, 'ax', 'ax', 'vss', 'vss'), ('MA4', NR, MW, ML, 'vbn', 'ax', 'vss', 'vss'),
    ('MCB', NR, 4, 4, 'vss', 'vbn', 'vss', 'vss')],
    texts=['dcell_bias: replica half cell + 5-transistor OTA (pfet lvt input) sets vbn so that rep = vbp',
           'MA0: tail, gate at vss (long L); MCB: nfet_01v8 MOS cap on vbn (compensation/decoupling)'])
sym(f'{G}/dcell/dcell_bias.sym', bports, 'dcell_bias')
xports = [('ap','in'),('an','in'),('b','in'),('bb','in'),('vbn','in'),('vbp','in'),('outp','out'),('outn','out'),('vdd','inout'),('vss','inout')]
WS = float(os.environ.get('WS', 1.0))
sch(f'{G}/xor/xor.sch', xports, [
    ('MA1', N, WP, L, 'outn', 'ap', 'sa', 'vss'), ('MA2', N, WP, L, 'outp', 'an', 'sa', 'vss'),
    ('MB1', N, WP, L, 'outp', 'ap', 'sb', 'vss'), ('MB2', N, WP, L, 'outn', 'an', 'sb', 'vss'),
    ('MSA', N, WS, 0.15, 'sa', 'bb', 'tail', 'vss'), ('MSB', N, WS, 0.15, 'sb', 'b', 'tail', 'vss'),
    ('MT', N, WT, L, 'tail', 'vbn', 'vss', 'vss')] + loads('outn', 'outp'),
    texts=['xor: current-steered differential XOR; pair A straight (b=0), pair B crossed (b=1)',
           'MSA/MSB: tail select switches driven by full-swing b/bb; same symmetric loads and load caps as dcell'])
sym(f'{G}/xor/xor.sym', xports, 'xor')
