"""Writes gen/dcell/{dcell,dcell_bias}.{sch,sym} (label-connected device placement).
Run once when a size changes: python -m gen.dcell.mksch ; the .sch files are the netlisting source."""

from gen.xschem_draw import sch, sym

import os
G = str(__import__('pathlib').Path(__file__).resolve().parents[1])
os.makedirs(f'{G}/dcell', exist_ok=True)
WP, WL, WT, L = float(os.environ.get("WP", 0.6)), float(os.environ.get("WLD", 1.6)), float(os.environ.get("WT", 2.4)), 0.35
WC, LC = float(os.environ.get("WC", 0)), float(os.environ.get('LC', 0.15))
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
           (f'MC1/MC2: nfet_01v8 MOS load caps {WC}x{LC} um on each output; ' if WC else
            'no MOS load caps (the layout wiring is the load); ') + 'low level = vbp (replica bias)'])
sym(f'{G}/dcell/dcell.sym', dports, 'dcell')
RM = float(os.environ.get('RM', 2)); AW, AL = float(os.environ.get('AW', 4)), float(os.environ.get('AL', 2)); MW, ML = float(os.environ.get('MW', 2)), float(os.environ.get('ML', 2))
bports = [('vbp','in'),('vbn','out'),('vdd','inout'),('vss','inout')]
sch(f'{G}/dcell/dcell_bias.sch', bports, [
    ('MR1', N, RM*WP, L, 'rep', 'vdd', 'rtail', 'vss'), ('MRT', N, RM*WT, L, 'rtail', 'vbn', 'vss', 'vss'),
    ('MRL1', P, RM*WL, L, 'rep', 'rep', 'vdd', 'vdd'), ('MRL2', P, RM*WL, L, 'rep', 'vbp', 'vdd', 'vdd'),
    ] + ([('MRC', NR, RM*WC, LC, 'vss', 'rep', 'vss', 'vss')] if WC else []) + [
    ('MA0', P, 0.42, float(os.environ.get("AL0", 1)), 'atail', 'vss', 'vdd', 'vdd'),
    ('MA1', P, AW, AL, 'ax', 'rep', 'atail', 'vdd'), ('MA2', P, AW, AL, 'vbn', 'vbp', 'atail', 'vdd'),
    ('MA3', NR, MW, ML, 'ax', 'ax', 'vss', 'vss'), ('MA4', NR, MW, ML, 'vbn', 'ax', 'vss', 'vss'),
    ('MCB', NR, 4, 4, 'vss', 'vbn', 'vss', 'vss')],
    texts=['dcell_bias: replica half cell + 5-transistor OTA (pfet lvt input) sets vbn so that rep = vbp',
           'MA0: tail, gate at vss (long L); MCB: nfet_01v8 MOS cap on vbn (compensation/decoupling)'])
sym(f'{G}/dcell/dcell_bias.sym', bports, 'dcell_bias')
