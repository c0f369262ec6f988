"""Diagnostic only (issue 3, docs/analysis/dcell-chain-ff.md), not a signed-off bench: writes ch.cir in the
current folder, a 781.25 MHz chain of a parametrised trial cell (2 drivers + 16 elements + 2 loads, cw per
output) on the dcell_bias replica rescaled to the trial widths (build/net/dcell_bias.spice, from make).
usage: trial_chain.py corner temp vctl WP WD WT WTRI WX [cw]   (WD diode load, WTRI Vctl load, WX cross-coupled)
env: PW extra input high time (ps, injects a duty error); CS split tail + source capacitor; RL linear load;
PER input period in ns (1.28 = full rate, 2.56 = half rate); TS transient stop in ns (19.4; 36 for PER 2.56).
Then: ngspice -b ch.cir | python3 duty_growth.py"""
import os
import re
import sys
from pathlib import Path
NET = Path(__file__).resolve().parents[3] / "build/net/dcell_bias.spice"
c, t, vc, wp, wd, wt, wtri, wx = sys.argv[1:9]
PW = int(os.environ.get("PW", 0))
PER = float(os.environ.get("PER", 1.28))
TS=float(os.environ.get("TS",19.4))
cw = sys.argv[9] if len(sys.argv) > 9 else "3.2f"
dev = lambda n, m, d, g, s, b, w: f"X{n} {d} {g} {s} {b} sky130_fd_pr__{m} L=0.35 W={w} nf=1 ad='{w}*0.29' as='{w}*0.29' pd='2*({w}+0.29)' ps='2*({w}+0.29)'\n"
N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
cell = ".subckt tcell inp inn vbn vbp outp outn vdd vss\n"
CS = os.environ.get("CS")
if CS:  # split tail, sources joined by a capacitor: no differential gain at DC (duty errors), full gain at the clock
    cell += dev("M1", N, "outn", "inp", "ta", "vss", wp) + dev("M2", N, "outp", "inn", "tb", "vss", wp)
    cell += dev("MTA", N, "ta", "vbn", "vss", "vss", float(wt) / 2) + dev("MTB", N, "tb", "vbn", "vss", "vss", float(wt) / 2)
    cell += f"CS ta tb {CS}\n"
else:
    cell += dev("M1", N, "outn", "inp", "tail", "vss", wp) + dev("M2", N, "outp", "inn", "tail", "vss", wp)
    cell += dev("MT", N, "tail", "vbn", "vss", "vss", wt)
cell += dev("ML1", P, "outn", "outn", "vdd", "vdd", wd) + dev("ML2", P, "outn", "vbp", "vdd", "vdd", wtri)
cell += dev("ML3", P, "outp", "outp", "vdd", "vdd", wd) + dev("ML4", P, "outp", "vbp", "vdd", "vdd", wtri)
if float(wx) > 0:
    cell += dev("MX1", P, "outn", "outp", "vdd", "vdd", wx) + dev("MX2", P, "outp", "outn", "vdd", "vdd", wx)
RL = os.environ.get("RL")
if RL:  # linear load fraction (trial: ideal R; a real cell would use a poly resistor)
    cell += f"RLP outp vdd {RL}\nRLN outn vdd {RL}\n"
cell += ".ends\n"
# replica: pair device on, diode+triode at 2x (same ratio as cell); xc device of the low side is off
bias = NET.read_text()
bias = re.sub(r"(XMR1 .*?W=)[\d.]+", lambda m: m.group(1) + str(2 * float(wp)), bias)
bias = re.sub(r"(XMRT .*?W=)[\d.]+", lambda m: m.group(1) + str(2 * float(wt)), bias)
bias = re.sub(r"(XMRL1 .*?W=)[\d.]+", lambda m: m.group(1) + str(2 * float(wd)), bias)
bias = re.sub(r"(XMRL2 .*?W=)[\d.]+", lambda m: m.group(1) + str(2 * float(wtri)), bias)
if RL:
    bias = bias.replace(".ends", f"RREP rep vdd {{{float(RL.rstrip('k'))/2}k}}\n.ends", 1)
taps = ["i", "d", "t0"] + [x for j in range(1, 17) for x in (f"m{j}", f"t{j}")] + ["l1", "l2"]
body = ""
for a, b in zip(taps, taps[1:]):
    body += f"x{b} {a}p {a}n vbn vbp {b}p {b}n vdd 0 tcell\nc{b}p {b}p 0 {cw}\nc{b}n {b}n 0 {cw}\n"
ctl = f"tran 5p {TS}n 0 20p\n"
ctl += "meas tran tp0 when v(t0p)=v(t0n) rise=10\nmeas tran tf0 when v(t0p)=v(t0n) fall=10\n"
for j in range(1, 17):
    ctl += f"meas tran tp{j} when v(t{j}p)=v(t{j}n) rise=1 td=tp{j-1}\nmeas tran tf{j} when v(t{j}p)=v(t{j}n) fall=1 td=tf{j-1}\n"
    ctl += f"let x{j} = v(t{j}p)-v(t{j}n)\nmeas tran a{j} max x{j} from={TS-2*PER}n to={TS}n\nmeas tran b{j} min x{j} from={TS-2*PER}n to={TS}n\n"
    ctl += f"let dr{j} = (tp{j}-tp{j-1})*1e12\nlet df{j} = (tf{j}-tf{j-1})*1e12\nlet sw{j} = (a{j}-b{j})/2\necho e{j} $&dr{j} $&df{j} $&sw{j}\n"
ctl += f"let ic = -i(vsup)\nmeas tran ib avg ic from={TS-2*PER}n to={TS}n\nlet icell = ib*1e6/36\necho icell $&icell\nprint v(vbn)\n"
open(f"ch.cir", "w").write(f"""* trial chain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {c}
.temp {t}
{cell}{bias}
vsup vdd 0 1.4
vbp vbp 0 {vc}
xb vbp vbn vdd 0 dcell_bias
vip ip 0 pulse(0 1.4 0.2n 30p 30p {PER*1000/2-30+PW}p {PER}n)
vin in 0 pulse(1.4 0 0.2n 30p 30p {PER*1000/2-30+PW}p {PER}n)
{body}.control
{ctl}.endc
.end
""")
