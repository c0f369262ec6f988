"""Writes gen/xor/xor.{sch,sym} and gen/xor/dtrim.{sch,sym} (label-connected device placement).
Run: python -m gen.xor.mksch

dtrim: the data element's 3-bit trim (docs/hand-analysis.md sec. 3.3), placed in the stage on the data cell's
output (dop/don): per bit k a binary-weighted pfet lvt MOS cap on each output (source/drain on the output, gate
on the bit's inverter output trb k). Code 0 = no cap inverted (fastest), code 7 = all (slowest). The caps carry the whole range
because the XOR is made fast enough that code 0 sits below the 340 ps row (gen/xor/datasheet.md).
"""


from gen.xschem_draw import sch, sym

import os
from pathlib import Path
G = str(Path(__file__).resolve().parents[1])
N, P, NR = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'
WL, WT, L = 1.6, 2.4, 0.35                                   # as gen/dcell (same loads and tail; no MOS load caps)
WP, LP = 0.5, 0.15                                           # pairs: short and narrow (a-input load sets the data cell delay)
WS = 2.4                                                     # select switches, L = 0.15 (W as the tail)
WK, LK = 1.6, 1.75                                           # source bleeds at vbn (keep the off pair's source at its on level)
WF, LF = 2.1, 0.15                                           # select kick MOS caps (b -> sa, bb -> sb)
loads = lambda on, op: [
    ('ML1', P, WL, L, on, on, 'vdd', 'vdd'), ('ML2', P, WL, L, on, 'vbp', 'vdd', 'vdd'),
    ('ML3', P, WL, L, op, op, 'vdd', 'vdd'), ('ML4', P, WL, L, op, 'vbp', 'vdd', 'vdd')]
xports = [('ap','in'),('an','in'),('b','in'),('bb','in'),('vbn','in'),('vbp','in'),('outp','out'),('outn','out'),('vdd','inout'),('vss','inout')]
sch(f'{G}/xor/xor.sch', xports, [
    ('MA1', N, WP, LP, 'outn', 'ap', 'sa', 'vss'), ('MA2', N, WP, LP, 'outp', 'an', 'sa', 'vss'),
    ('MB1', N, WP, LP, 'outp', 'ap', 'sb', 'vss'), ('MB2', N, WP, LP, 'outn', 'an', 'sb', 'vss'),
    ('MSA', N, WS, 0.15, 'sa', 'bb', 'tail', 'vss'), ('MSB', N, WS, 0.15, 'sb', 'b', 'tail', 'vss'),
    ('MT', N, WT, L, 'tail', 'vbn', 'vss', 'vss'),
    ('MKA', N, WK, LK, 'sa', 'vbn', 'vss', 'vss'), ('MKB', N, WK, LK, 'sb', 'vbn', 'vss', 'vss'),
    ('MFA', NR, WF, LF, 'sa', 'b', 'sa', 'vss'), ('MFB', NR, WF, LF, 'sb', 'bb', 'sb', 'vss')] + loads('outn', 'outp'),
    texts=[f'xor: current-steered differential XOR; pair A straight (b=0), pair B crossed (b=1); pairs {WP}/{LP}',
           'MSA/MSB: tail select switches driven by full-swing b/bb; same symmetric loads as dcell',
           f'MKA/MKB: nfet lvt {WK}/{LK} bleeds at vbn hold the unselected pair source near its on level',
           f'MFA/MFB: nfet_01v8 MOS caps {WF}/{LF} (gate b on sa, gate bb on sb) kick the sources at a b edge'])
sym(f'{G}/xor/xor.sym', xports, 'xor')

# ---- dtrim: per bit k a pfet lvt MOS cap W 0.42 x CAPS[k] on dop and on don (binary areas)
CAPS = {0: 0.4, 1: 0.8, 2: 1.6}
PR = 'pfet_01v8'
WCAP = 0.42


def trim_cap(k, lc):
    # pfet lvt MOS cap, source/drain on dop/don, gate on trb k (the bit's inverter is the switch): bit 1 puts the
    # gate at vss (channel inverted: gate cap from the output to vss), bit 0 at vdd (no channel: the output sees
    # only its p+ junction; an nfet cap with its gate on the output kept ~15 ps of depletion load when off)
    return [(f'MC{k}{s.upper()}', P, WCAP, lc, f'do{s}', f'trb{k}', f'do{s}', 'vdd') for s in 'pn']


def trim_inv(k):
    return [(f'MI{k}P', PR, 0.42, 0.15, f'trb{k}', f'tr{k}', 'vdd', 'vdd'), (f'MI{k}N', NR, 0.42, 0.15, f'trb{k}', f'tr{k}', 'vss', 'vss')]


tports = [('tr0', 'in'), ('tr1', 'in'), ('tr2', 'in'), ('dop', 'inout'), ('don', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
sch(f'{G}/xor/dtrim.sch', tports,
    [d for k in range(3) for d in trim_inv(k)] + [d for k, lc in CAPS.items() for d in trim_cap(k, lc)],
    texts=['dtrim: data element trim on the data cell output (dop/don); code 0 fastest, 7 slowest',
           f'bit k: pfet lvt MOS cap {WCAP} x {CAPS}, source/drain on dop and don, gate on trb k (inverter MIk):',
           'bit 1 -> gate at vss, channel inverted (gate cap on); bit 0 -> gate at vdd, only the p+ junction'])
sym(f'{G}/xor/dtrim.sym', tports, 'dtrim')
