"""Writes gen/stage/{stage,xbias}.{sch,sym} (label-connected placement, as gen/dcell/mksch.py).
Run when a size or a connection changes: python -m gen.stage.mksch ; the .sch files are the netlisting source.

stage: one generator stage (docs/hand-analysis.md sec. 2-4): clock element = two dcells (ckip/ckin ->
ckop/ckon), the l2fd converter on the stage's input tap (complementary clocks ck/ckb) clocking the dual-edge
toggle flip-flop detff (the chain carries a half-rate clock, every tap edge is an event:
docs/analysis/half-rate-clock.md), whose q/qb select the XOR of the data chain, and the data delay cell after
the XOR (dip/din -> dop/don).
Both chains run on the same replica bias (vbn, vbp = Vctl).
Data-chain trim (sec. 3.3): gen/xor dtrim on the data cell output (tr0..tr2): binary pfet lvt MOS caps with
source/drain on dop/don and the gate on the bit's inverter output, so an off cap leaves only a junction on the
output; with the faster XOR, code 0 is below and code 7 above the 400 ps target. Earlier cuts: caps switched to vss by a series nfet (their off
state kept ~40 ps of load; ~16 % span); the data chain's tail current (371 ps at best at tt, data swing 0.15 V
at ff); width legs on the data cell (pair, tail, switched loads: their junctions ate the gain, -13 ps at tt,
+5 ps at ss_m20). No device is added inside the dcell or the XOR.
"""
from pathlib import Path

from gen.xschem_draw import inst, sch, sym

G = Path(__file__).resolve().parents[1]
N, P, NR = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'


def dcell(name, ip, inn, op, on):
    return inst(name, 'dcell/dcell.sym', dict(inp=ip, inn=inn, vbn='vbn', vbp='vbp', outp=op, outn=on, vdd='vdd', vss='vss'))


sports = [('ckip', 'in'), ('ckin', 'in'), ('dip', 'in'), ('din', 'in'), ('t', 'in'), ('tr0', 'in'), ('tr1', 'in'),
          ('tr2', 'in'), ('vbn', 'in'), ('vbp', 'in'), ('ckop', 'out'), ('ckon', 'out'), ('dop', 'out'), ('don', 'out'), ('q', 'out'), ('qb', 'out'),
          ('vdd', 'inout'), ('vss', 'inout')]
sch(str(G / 'stage/stage.sch'), sports, [
    dcell('xc1', 'ckip', 'ckin', 'c1p', 'c1n'),
    dcell('xc2', 'c1p', 'c1n', 'ckop', 'ckon'),
    inst('xl', 'l2f/l2fd.sym', dict(inp='ckip', inn='ckin', ck='ck', ckb='ckb', vdd='vdd', vss='vss')),
    inst('xt', 'ff/detff.sym', dict(t='t', ck='ck', ckb='ckb', q='q', qb='qb', vdd='vdd', vss='vss')),
    inst('xx', 'xor/xor.sym', dict(ap='dip', an='din', b='q', bb='qb', vbn='vbn', vbp='vbp', outp='xp', outn='xn',
                                    vdd='vdd', vss='vss')),
    dcell('xd', 'xp', 'xn', 'dop', 'don'),
    inst('xtr', 'xor/dtrim.sym', dict(tr0='tr0', tr1='tr1', tr2='tr2', dop='dop', don='don', vdd='vdd', vss='vss'))],
    texts=['stage: clock element xc1+xc2 (dcells); l2fd on the input tap clocks the dual-edge toggle flip-flop xt;',
           'q/qb select the XOR xx; data delay cell xd. tauC = ckip->ckop, tauX = dip->dop',
           'xtr: data trim (gen/xor dtrim): binary MOS caps on dop/don, tr0..tr2'])
sym(str(G / 'stage/stage.sym'), sports, 'stage')

