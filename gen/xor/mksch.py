"""Writes gen/xor/xor.{sch,sym} (label-connected device placement).
Run: python -m gen.xor.mksch"""


from gen.xschem_draw import sch, sym

import os
from pathlib import Path
G = str(Path(__file__).resolve().parents[1])
N, P, NR = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'
WP, WL, WT, L, WC, LC = 0.42, 0.6, 0.6, 0.35, 0.5, 0.15      # as gen/dcell (same pairs, loads, load caps)
WS = 1.0                                                     # select switches, L = 0.15
WK, LK = 0.42, 1.75                                          # source bleeds at vbn (keep the off pair's source at its on level)
WF, LF = 0.8, 0.15                                           # select kick MOS caps (b -> sa, bb -> sb)
loads = lambda on, op: [
    ('ML1', P, WL, L, on, on, 'vdd', 'vdd'), ('ML2', P, WL, L, on, 'vbp', 'vdd', 'vdd'),
    ('ML3', P, WL, L, op, op, 'vdd', 'vdd'), ('ML4', P, WL, L, op, 'vbp', 'vdd', 'vdd'),
    ('MC1', NR, WC, LC, 'vss', on, 'vss', 'vss'), ('MC2', NR, WC, LC, 'vss', op, 'vss', 'vss')]
xports = [('ap','in'),('an','in'),('b','in'),('bb','in'),('vbn','in'),('vbp','in'),('outp','out'),('outn','out'),('vdd','inout'),('vss','inout')]
sch(f'{G}/xor/xor.sch', xports, [
    ('MA1', N, WP, L, 'outn', 'ap', 'sa', 'vss'), ('MA2', N, WP, L, 'outp', 'an', 'sa', 'vss'),
    ('MB1', N, WP, L, 'outp', 'ap', 'sb', 'vss'), ('MB2', N, WP, L, 'outn', 'an', 'sb', 'vss'),
    ('MSA', N, WS, 0.15, 'sa', 'bb', 'tail', 'vss'), ('MSB', N, WS, 0.15, 'sb', 'b', 'tail', 'vss'),
    ('MT', N, WT, L, 'tail', 'vbn', 'vss', 'vss'),
    ('MKA', N, WK, LK, 'sa', 'vbn', 'vss', 'vss'), ('MKB', N, WK, LK, 'sb', 'vbn', 'vss', 'vss'),
    ('MFA', NR, WF, LF, 'sa', 'b', 'sa', 'vss'), ('MFB', NR, WF, LF, 'sb', 'bb', 'sb', 'vss')] + loads('outn', 'outp'),
    texts=['xor: current-steered differential XOR; pair A straight (b=0), pair B crossed (b=1)',
           'MSA/MSB: tail select switches driven by full-swing b/bb; same symmetric loads and load caps as dcell',
           f'MKA/MKB: nfet lvt {WK}/{LK} bleeds at vbn hold the unselected pair source near its on level',
           f'MFA/MFB: nfet_01v8 MOS caps {WF}/{LF} (gate b on sa, gate bb on sb) kick the sources at a b edge'])
sym(f'{G}/xor/xor.sym', xports, 'xor')
