"""Writes gen/stage/{stage,xbias}.{sch,sym} (label-connected placement, as gen/dcell/mksch.py).
Run when a size or a connection changes: python -m gen.stage.mksch ; the .sch files are the netlisting source.

stage: one generator stage (docs/hand-analysis.md sec. 2-4): clock element = two dcells (ckip/ckin ->
ckop/ckon), the l2f converter on the stage's input tap clocking the toggle flip-flop, whose q/qb select
the XOR of the data chain, and the data delay cell after the XOR (dip/din -> dop/don).
Both chains run on the same replica bias (vbn, vbp = Vctl).
Data-chain trim (sec. 3.3): binary-weighted nfet_01v8 MOS load caps (gate on dop / don, W 0.42, L 0.15/0.30/0.60)
whose source/drain go to vss through an nfet_01v8 0.42/0.15 switch gated by tr0..tr2: a switched-in cap slows the data
cell's output like its own load cap does, so the trim tracks Vctl and corners as the cell delay does.
A first cut trimmed the current of the data chain (a replica bias with switched tail segments): at the
320 ps bias it reached only 371 ps at tt, collapsed the data swing to 0.15 V at ff and was not monotonic at
ss_m20, so it was dropped. No device is added inside the dcell or the XOR.
"""
import re
from pathlib import Path

from gen.xschem_draw import sch, sym

G = Path(__file__).resolve().parents[1]
N, P, NR = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'


def pins(symfile: str) -> dict:
    """Pin name -> (x, y) of a box symbol written by gen.xschem_draw.sym or gen.ff.mksch."""
    text = (G / symfile).read_text()
    return {m.group(5): ((float(m.group(1)) + float(m.group(3))) / 2, (float(m.group(2)) + float(m.group(4))) / 2)
            for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M)}


def inst(name: str, symfile: str, nets: dict) -> tuple:
    pos = pins(symfile)
    if set(pos) != set(nets):
        raise ValueError(f"{name}: pins {sorted(pos)} != nets {sorted(nets)}")
    return ('X', name, symfile, [(pos[p][0], pos[p][1], n) for p, n in nets.items()], '')


def dcell(name, ip, inn, op, on):
    return inst(name, 'dcell/dcell.sym', dict(inp=ip, inn=inn, vbn='vbn', vbp='vbp', outp=op, outn=on, vdd='vdd', vss='vss'))


TRIM_L = (0.15, 0.30, 0.60)      # trim caps W 0.42: gate area 1, 2, 4; long L keeps the off-state load (junctions) small


def trim_caps() -> list:
    devs = []
    for side in ('p', 'n'):
        for k, l in enumerate(TRIM_L):
            cs = f'cs{side}{k}'
            devs += [(f'MCT{side.upper()}{k}', NR, 0.42, l, cs, f'do{side}', cs, 'vss'),
                     (f'MST{side.upper()}{k}', NR, 0.42, 0.15, cs, f'tr{k}', 'vss', 'vss')]
    return devs


sports = [('ckip', 'in'), ('ckin', 'in'), ('dip', 'in'), ('din', 'in'), ('t', 'in'), ('tr0', 'in'), ('tr1', 'in'),
          ('tr2', 'in'), ('vbn', 'in'), ('vbp', 'in'), ('ckop', 'out'), ('ckon', 'out'), ('dop', 'out'), ('don', 'out'), ('q', 'out'), ('qb', 'out'),
          ('vdd', 'inout'), ('vss', 'inout')]
sch(str(G / 'stage/stage.sch'), sports, [
    dcell('xc1', 'ckip', 'ckin', 'c1p', 'c1n'),
    dcell('xc2', 'c1p', 'c1n', 'ckop', 'ckon'),
    inst('xl', 'l2f/l2f.sym', dict(inp='ckip', inn='ckin', out='clk', vdd='vdd', vss='vss')),
    inst('xt', 'ff/tff.sym', dict(t='t', clk='clk', q='q', qb='qb', vdd='vdd', vss='vss')),
    inst('xx', 'xor/xor.sym', dict(ap='dip', an='din', b='q', bb='qb', vbn='vbn', vbp='vbp', outp='xp', outn='xn',
                                    vdd='vdd', vss='vss')),
    dcell('xd', 'xp', 'xn', 'dop', 'don')] + trim_caps(),
    texts=['stage: clock element xc1+xc2 (dcells); l2f on the input tap clocks the toggle flip-flop xt;',
           'q/qb select the XOR xx; data delay cell xd. tauC = ckip->ckop, tauX = dip->dop',
           'MCT*/MST*: data trim, MOS caps 0.42 x 0.15/0.30/0.60 on dop/don switched to vss by tr0..tr2'])
sym(str(G / 'stage/stage.sym'), sports, 'stage')

