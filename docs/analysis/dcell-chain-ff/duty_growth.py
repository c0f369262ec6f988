"""Reads trial_chain.py ngspice output: per-element rise/fall delays -> accumulated high-time change (duty error) per tap."""
import sys,re
t=sys.stdin.read()
el=re.findall(r"e(\d+) ([\d.]+) ([\d.]+) ([\d.]+)",t)
ic=re.findall(r"icell ([\d.]+)",t)
pw=float(sys.argv[1]) if len(sys.argv)>1 else 0
cum=0; out=[]
dr=[float(x[1]) for x in el]; df=[float(x[2]) for x in el]; sw=[float(x[3]) for x in el]
for j,(a,b) in enumerate(zip(dr,df),1):
    cum+=b-a
    if j in (1,2,4,8,12,16): out.append(f"j{j}:{cum:+.1f}")
n=len(el)
print(f"tau1={dr[0]:.0f}/{df[0]:.0f} tau_mean={sum(dr+df)/(2*n):.0f} n={n} sw1={sw[0]:.3f} sw{n}={sw[-1]:.3f} icell={ic[0] if ic else '?'} duty(Σdf-dr):", " ".join(out))
