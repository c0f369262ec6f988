"""Liberty view of the 16x16 macro from ngspice measurements, and its check at an off-grid point.

    python -m sram.macro.liberty [--long]

Per corner (tt, ss_m20, ff_85) three benches, written by this module into build/liberty/:

- tb_macro_lib_clkq (the whole macro, one read): row 5 holds 5555 and the output latches hold aaaa (.ic), so
  one clock edge reading address 5 toggles every dout bit (even bits rise, odd bits fall). Bits 2k and 2k+1
  carry load LOADS[k]: one transient gives rise and fall delay and transition at eight loads (the 16 columns
  are identical circuits in the schematic view and dout loads feed nothing shared). One run per clock slew.
  The other rows' cells start at their DC solution (q = qb, metastable) and draw crowbar current from the
  ideal supply, but their pass gates are off, so the read path does not see them; leakage and energy come
  from tb_macro_read, where every cell starts in a defined state.
- tb_macro_lib_cons (the input registers): each pin's setup/hold comes from the flip-flop type behind it in
  the macro netlist (pin_flops(): dff_x2 for csb, web, addr*; dff for din*). One group of PER_GROUP probe
  flops per (flop type, data slew); each group has its own copy of the macro's clock buffer (inv_x2, inv_x8)
  and its first two inv_dly, loaded like the macro's clki: the probes plus inv_x1 / inv_x2 gates (the same
  gate widths as a dff / dff_x2 clock input) up to 16 dff + 6 dff_x2 (a dff_x2 group has 7, one more than
  the macro: about 7 % more clki load). Each probe output carries two NAND2
  inputs (what a predecoder or write driver presents). Each probe's D toggles once per cycle at an offset
  o from the clock edge, o swept O_STEP per probe and cycle pair, so one transient sweeps setup and hold for
  both flop types, three data slews and both data edges. Criterion: capture with clk->q at most 10 % above
  its clean value (setup: the new value; hold: the old value).
- tb_macro_lib_cap: charge into the D input of a dff (din*) and of a dff_x2 (csb, web, addr*) and into the
  clk pin (inv_x2) over a 0 -> vdd ramp, with the register's clock low (master open) and high;
  capacitance = the larger / vdd.

The .lib files go to build/liberty/sram16x16_<corner>.lib with a copy in sram/macro/liberty/. The check
(sram.liberty_error) reads each .lib back, interpolates bilinearly at clock slew CHECK_CLK_SLEW, load CHECK_LOAD
and data slew CHECK_DATA_SLEW (none on the grid) and compares with separate ngspice runs of the same benches at
that point: the largest relative deviation over delay, transition, and setup and hold of both flop types
(read from pin addr0 for dff_x2, din0 for dff), rise and fall.
"""
from __future__ import annotations

import argparse
import json
import re
import statistics as st
import time
from pathlib import Path

from upstream_edges import results, runner, spec
from upstream_edges.runner import Job

HERE = Path(__file__).resolve().parent
OUT = runner.BUILD / "liberty"
NETLIST = runner.BUILD / "netlist" / "sram16x16.spice"
CORNERS = ["tt", "ss_m20", "ff_85"]
CLK_SLEWS = [0.05, 0.5]                      # ns, 10-90 %: delay and constraints are near-linear in it
DATA_SLEWS = [0.04, 0.2, 0.6]                # ns, 10-90 %
LOADS = [0.001, 0.002, 0.004, 0.007, 0.01, 0.02, 0.035, 0.05]   # pF, on dout bits 2k and 2k+1
CHECK_CLK_SLEW, CHECK_DATA_SLEW, CHECK_LOAD = 0.2, 0.3, 0.03   # off the grid
READ_ADDR, WORD = 5, 0x5555
T_EDGE = 0.3                                 # ns, start of the clock ramp (clkq bench)
T_AFTER = 5.5                                # ns simulated after the edge
# constraint sweep
FLOPS = ["dff", "dff_x2"]
MACRO_FLOPS = {"dff": 16, "dff_x2": 6}       # on the macro's clki (the constraint bench loads each buffer so)
FILL = {"dff": "inv_x1", "dff_x2": "inv_x2"}  # an inverter with the flop's clock input gate widths
PER_GROUP = 7
O_MIN, O_STEP, PAIRS = -0.15, 0.015, 9       # ns: offsets O_MIN + (7 m + j) O_STEP, m < PAIRS
T_CYC = 1.5                                  # ns
PUSHOUT = 1.10
GRID_GROUPS = [(f, d) for f in FLOPS for d in DATA_SLEWS]
CHECK_GROUPS = [(f, CHECK_DATA_SLEW) for f in FLOPS]
CHECK_PIN = {"dff": "din0", "dff_x2": "addr0"}   # the check reads each flop type's tables from one of its pins
OPTS = ".option method=gear reltol=2e-3 klu"


def _ramp(t50: float, slew: float, v0: int, v1: int) -> list[tuple[float, str]]:
    """A linear edge with 10-90 % time `slew` (ns), 50 % at t50."""
    full = slew / 0.8
    return [(t50 - full / 2, f"{v0}*vdd"), (t50 + full / 2, f"{v1}*vdd")]


def _pwl(name: str, node: str, pts: list[tuple[float, str]]) -> str:
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.5f}n '{v}'" for t, v in pts) + ")"


def macro_pins() -> str:
    return ("xm clk csb web addr0 addr1 addr2 addr3 " + " ".join(f"din{c}" for c in range(16)) + " " +
            " ".join(f"dout{c}" for c in range(16)) + " vdd 0 sram16x16")


def clkq_bench(slew: float, loads: list[float]) -> str:
    """loads: 16 values in pF, one per dout bit."""
    t50 = T_EDGE + slew / 1.6
    L = [f"* tb_macro_lib_clkq: read of address {READ_ADDR} (word {WORD:04x}) over output latches holding its "
         f"complement; clock slew {slew} ns", f".include {NETLIST}", "vdd vdd 0 {vdd}", macro_pins()]
    L += [f"cl{c} dout{c} 0 {loads[c]}p" for c in range(16)]
    L.append(_pwl("vclk", "clk", [(0, "0")] + _ramp(t50, slew, 0, 1)))
    L += ["vcsb csb 0 0", "vweb web 0 {vdd}"]
    L += [f"va{i} addr{i} 0 {{{(READ_ADDR >> i) & 1}*vdd}}" for i in range(4)]
    L += [f"vd{c} din{c} 0 0" for c in range(16)]
    for c in range(16):
        b = (WORD >> c) & 1
        L.append(f".ic v(xm.xarr.q{READ_ADDR}_{c})={{{b}*vdd}} v(xm.xarr.qb{READ_ADDR}_{c})={{{1 - b}*vdd}}")
        # output latch: dout = not qb; it starts at the complement of the word
        L.append(f".ic v(xm.xcol{c}.xol.qb)={{{b}*vdd}} v(xm.xcol{c}.xol.q)={{{1 - b}*vdd}}")
    L += [OPTS, ".control", "  save clk xm.se " + " ".join(f"dout{c} xm.bl{c} xm.blb{c}" for c in range(16)),
          f"  tran 5p {t50 + T_AFTER:.3f}n 0 20p"]
    L.append(f"  meas tran tse when v(xm.se)='vdd/2' rise=1 td={t50}n")
    L.append(f"  let t_se = tse - {t50}e-9")
    L.append("  echo t_se = $&t_se")
    for c in range(16):
        rise = (WORD >> c) & 1
        d = "rise" if rise else "fall"
        a, b = ("0.1", "0.9") if rise else ("0.9", "0.1")
        L += [f"  meas tran td{c} when v(dout{c})='vdd/2' {d}=1 td={t50}n",
              f"  let dly{c} = td{c} - {t50}e-9",
              f"  meas tran ta{c} when v(dout{c})='{a}*vdd' {d}=1 td={t50}n",
              f"  meas tran tb{c} when v(dout{c})='{b}*vdd' {d}=1 td={t50}n",
              f"  let tran{c} = tb{c} - ta{c}",
              f"  let dbl{c} = abs(v(xm.bl{c})-v(xm.blb{c}))",
              f"  meas tran dv{c} find dbl{c} when v(xm.se)='vdd/2' rise=1 td={t50}n",
              f"  meas tran vend{c} find v(dout{c}) at={t50 + T_AFTER - 0.02:.3f}n"]
        for v in ("dly", "tran", "dv", "vend"):
            L.append(f"  echo {v}{c} = ${v}{c}".replace("$", "$&"))
    L += [".endc", ".end", ""]
    return "\n".join(L)


def cons_offsets(j: int) -> list[float]:
    """Offsets (ns) of probe j's D edge in cycles 1, 2, ... (two cycles per offset: both data edges)."""
    o = [O_MIN + (PER_GROUP * m + j % PER_GROUP) * O_STEP for m in range(PAIRS)]
    return [x for x in o for _ in (0, 1)]


def cons_bench(clk_slew: float, groups: list[tuple[str, float]]) -> str:
    """groups: (flop type, data slew) per group of PER_GROUP probes; probe j is in group j // PER_GROUP."""
    n_cyc = 2 * PAIRS + 1
    edges = [1.0 + k * T_CYC for k in range(n_cyc + 1)]
    L = [f"* tb_macro_lib_cons: setup/hold sweep of the macro's input registers, clock slew {clk_slew} ns, "
         f"groups (flop, data slew ns) {groups}", f".include {NETLIST}", "vdd vdd 0 {vdd}"]
    clk = [(0, "0")]
    for k, e in enumerate(edges):
        clk += _ramp(e, clk_slew, 0, 1) + _ramp(e + T_CYC / 2, clk_slew, 1, 0)
    L.append(_pwl("vclk", "clk", clk))
    for g, (flop, _) in enumerate(groups):
        # this group's copy of the macro clock buffer, with the macro's clki load
        L += [f"xcb0_{g} clk c0_{g} vdd 0 inv_x2", f"xcb1_{g} c0_{g} clki{g} vdd 0 inv_x8",
              f"xd1_{g} clki{g} d1_{g} vdd 0 inv_dly", f"xd2_{g} d1_{g} d2_{g} vdd 0 inv_dly"]
        for f, n in MACRO_FLOPS.items():
            L += [f"xf{g}_{f}{i} clki{g} nf{g}_{f}{i} vdd 0 {FILL[f]}" for i in range(n - (PER_GROUP if f == flop else 0))]
    for j in range(PER_GROUP * len(groups)):
        g = j // PER_GROUP
        flop, slew = groups[g]
        L.append(f"xr{j} d{j} clki{g} q{j} qb{j} vdd 0 {flop}")
        for n in ("q", "qb"):
            L += [f"xl{n}{j}a {n}{j} vdd l{n}{j}a vdd 0 nand2", f"xl{n}{j}b vdd {n}{j} l{n}{j}b vdd 0 nand2"]
        pts, v = [(0, "0")], 0
        # cycle 0: clean toggle 0 -> 1, well before edge 0... then one toggle per cycle at its offset
        for k, o in enumerate([-T_CYC / 2] + cons_offsets(j)):
            pts += _ramp(edges[k] + o, slew, v, 1 - v)
            v = 1 - v
        L.append(_pwl(f"vd{j}", f"d{j}", pts))
    t_end = edges[n_cyc] + 0.2
    L += [OPTS, ".control", "  save clk " + " ".join(f"q{j}" for j in range(PER_GROUP * len(groups))),
          f"  tran 2p {t_end:.3f}n 0 20p"]
    for j in range(PER_GROUP * len(groups)):
        for k in range(1, n_cyc):
            L += [f"  meas tran tq{j}_{k} when v(q{j})='vdd/2' cross=1 td={edges[k] - 0.05:.4f}n",
                  f"  let cq{j}_{k} = tq{j}_{k} - {edges[k]:.4f}e-9",
                  f"  meas tran qe{j}_{k} find v(q{j}) at={edges[k + 1] - 0.1:.4f}n",
                  f"  echo cq{j}_{k} = $&cq{j}_{k}", f"  echo qe{j}_{k} = $&qe{j}_{k}"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def cap_bench() -> str:
    """Charge into each flop type's D pin and into the clk pin over a 0 -> vdd ramp, register clock low then high."""
    L = ["* tb_macro_lib_cap: input pin capacitance of the macro's pins (dff and dff_x2 D input; clk buffer input)",
         f".include {NETLIST}", "vdd vdd 0 {vdd}",
         "xcb0 clk c0 vdd 0 inv_x2", "xcb1 c0 clki vdd 0 inv_x8", "xd1 clki d1 vdd 0 inv_dly",
         "xr0 din clki q qb vdd 0 dff", "xr1 din_x2 clki q1 qb1 vdd 0 dff_x2", "vdin_x2 din_x2 din 0"]
    # clk low: D ramps up 1-1.5 ns, down 3-3.5 ns; clk rises at 5 ns (ramp 0.5 ns): clk pin charge;
    # clk high: D ramps up 7-7.5 ns, down 9-9.5 ns
    L.append(_pwl("vclk", "clk", [(0, "0"), (5.0, "0"), (5.5, "1")]))
    L.append(_pwl("vdin", "din", [(0, "0"), (1.0, "0"), (1.5, "1"), (3.0, "1"), (3.5, "0"), (7.0, "0"),
                                 (7.5, "1"), (9.0, "1"), (9.5, "0")]))
    L += [OPTS, ".control", "  tran 2p 11n 0 20p"]
    # vdin feeds both D pins; vdin_x2 (0 V, in series with the dff_x2 D) measures the dff_x2 share
    meas = [("qclk", "vclk", 4.9, 6.0)]
    for f, src in (("dff", "vdin"), ("dff_x2", "vdin_x2")):
        meas += [(f"{f}_{k}", src, a, b) for k, a, b in
                 (("lo_r", 0.9, 1.9), ("lo_f", 2.9, 3.9), ("hi_r", 6.9, 7.9), ("hi_f", 8.9, 9.9))]
    for nm, src, a, b in meas:
        # charge only: inside the tran plot `vdd` names the node, so C = Q / vdd is done in Python
        L += [f"  meas tran {nm} integ i({src}) from={a}n to={b}n", f"  echo {nm} = $&{nm}"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------- extraction
def clkq_values(run: dict, loads: list[float]) -> dict:
    """{(edge, load): (delay_ns, transition_ns)} averaged over the bits with that load; edge 'rise'/'fall'."""
    out: dict = {}
    for c in range(16):
        want = (WORD >> c) & 1
        if (run[f"vend{c}"] > 0.7 * 1.4) != bool(want):
            raise runner.BenchError(f"clkq bench: dout{c} ends at {run[f'vend{c}']:.2f} V, expected bit {want}")
        key = ("rise" if want else "fall", loads[c])
        out.setdefault(key, []).append((run[f"dly{c}"] * 1e9, run[f"tran{c}"] * 1e9))
    return {k: (st.mean(d for d, _ in v), st.mean(t for _, t in v)) for k, v in out.items()}


def _limit(pts: list[tuple[float, bool, float]], ref: float, from_low: bool) -> float:
    """pts (o, ok_capture, clk->q); walk from the clean end to the first failure; interpolate clk->q."""
    pts = sorted(pts, reverse=not from_low)
    lim = PUSHOUT * ref
    prev = None
    for o, ok, cq in pts:
        if not ok or cq > lim:
            if prev is None:
                raise runner.BenchError("constraint sweep: no clean capture at the end of the offset range")
            po, pcq = prev
            if ok and cq > pcq:
                return po + (o - po) * (lim - pcq) / (cq - pcq)
            return (po + o) / 2
        prev = (o, cq)
    raise runner.BenchError("constraint sweep: no failing offset in range; widen O_MIN/PAIRS")


def cons_values(run: dict, groups: list[tuple[str, float]]) -> dict:
    """{flop: {(kind, edge, data_slew): ns}} with kind setup/hold and edge the data edge rise/fall."""
    acc: dict = {}
    for j in range(PER_GROUP * len(groups)):
        flop, slew = groups[j // PER_GROUP]
        offs = cons_offsets(j)
        for k, o in enumerate(offs, start=1):
            new = k % 2 == 0            # D value after cycle k's toggle: toggles start 0->1 in cycle 0
            new_v = 1 if new else 0
            q_end = 1 if run[f"qe{j}_{k}"] > 0.7 else 0
            cq = run.get(f"cq{j}_{k}", 99.0) * 1e9
            edge = "rise" if new_v else "fall"
            acc.setdefault((flop, slew, edge), []).append((o, q_end, new_v, cq))
    out: dict = {}
    for (flop, ds, edge), pts in acc.items():
        setup = [(o, q == nv, cq) for o, q, nv, cq in pts]
        hold = [(o, q != nv, cq) for o, q, nv, cq in pts]
        ref_s = st.median(cq for o, ok, cq in sorted(setup)[:6] if ok)
        ref_h = st.median(cq for o, ok, cq in sorted(hold)[-6:] if ok)
        o_s = _limit(setup, ref_s, from_low=True)
        o_h = _limit(hold, ref_h, from_low=False)
        out.setdefault(flop, {})[("setup", edge, ds)] = -o_s
        out[flop][("hold", edge, ds)] = o_h
    return out


def pin_flops(netlist: Path = NETLIST) -> dict[str, str]:
    """{macro input pin: flop type whose D it drives}, read from the macro netlist (one level of hierarchy:
    sram16x16's own instances and those inside its subcircuit instances, e.g. colperi's din register)."""
    subs, ports = {}, {}
    cur = None
    for ln in re.sub(r"\n\+", " ", netlist.read_text()).splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur, ports[w[1]], subs[w[1]] = w[1], w[2:], []
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0] in "xX":
            subs[cur].append(w[1:])
    out = {}
    for inst in subs["sram16x16"]:
        nodes, model = inst[:-1], inst[-1]
        if model in FLOPS:
            out[nodes[0]] = model
        elif model in subs:
            bind = dict(zip(ports[model], nodes))
            for sub in subs[model]:
                if sub[-1] in FLOPS and sub[0] in bind:
                    out[bind[sub[0]]] = sub[-1]
    return {p: f for p, f in out.items() if p in ports["sram16x16"]}


# ---------------------------------------------------------------------------------------- Liberty text
def _fmt(v: list[float]) -> str:
    return ", ".join(f"{x:.4f}" for x in v)


def _table(name: str, tmpl: str, rows: list[list[float]]) -> list[str]:
    body = ", \\\n".join(f'            "{_fmt(r)}"' for r in rows)
    return [f"        {name} ({tmpl}) {{", f"          values ( \\\n{body} );", "        }"]


def liberty_text(corner: str, clkq: dict, cons: dict, caps: dict, leak_w: float | None, flops: dict) -> str:
    """cons: {clk slew: {flop: {(kind, edge, data slew): ns}}}; caps: {"clk": pF, flop: pF};
    flops: {input pin: flop type} (pin_flops()): each pin gets its own flop's tables and capacitance."""
    cc = spec.corner(corner)
    L = [f"/* sram16x16 (16 words x 16 bits), corner {corner}: generated by python -m sram.macro.liberty from",
         "   ngspice runs of the transistor-level schematic view; see sram/macro/datasheet.md */",
         f"library (sram16x16_{corner}) {{", "  delay_model : table_lookup ;", '  time_unit : "1ns" ;',
         '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;', '  leakage_power_unit : "1nW" ;',
         "  capacitive_load_unit (1, pf) ;", f"  nom_voltage : {cc['vdd']} ;", f"  nom_temperature : {cc['temp']} ;",
         "  nom_process : 1.0 ;",
         "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
         "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;", "  slew_derate_from_library : 1 ;",
         f"  operating_conditions ({corner}) {{ voltage : {cc['vdd']} ; temperature : {cc['temp']} ; process : 1 ; }}",
         f"  default_operating_conditions : {corner} ;",
         "  lu_table_template (clkq_tmpl) {", "    variable_1 : input_net_transition ;",
         "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_fmt(CLK_SLEWS)}") ;',
         f'    index_2 ("{_fmt(LOADS)}") ;', "  }",
         "  lu_table_template (cons_tmpl) {", "    variable_1 : related_pin_transition ;",
         "    variable_2 : constrained_pin_transition ;", f'    index_1 ("{_fmt(CLK_SLEWS)}") ;',
         f'    index_2 ("{_fmt(DATA_SLEWS)}") ;', "  }",
         "  cell (sram16x16) {", "    dont_use : true ;", "    dont_touch : true ;"]
    if leak_w is not None:
        L.append(f"    cell_leakage_power : {leak_w * 1e9:.3f} ;")
    L += ["    pin (clk) {", "      direction : input ;", "      clock : true ;",
          f"      capacitance : {caps['clk']:.5f} ;", "    }"]
    inputs = ["csb", "web"] + [f"addr{i}" for i in range(4)] + [f"din{c}" for c in range(16)]
    for p in inputs:
        f = flops[p]
        L += [f"    pin ({p}) {{", "      direction : input ;", f"      capacitance : {caps[f]:.5f} ;",
              f"      /* input register: {f} */"]
        for kind in ("setup", "hold"):
            L += ["      timing () {", "        related_pin : clk ;", f"        timing_type : {kind}_rising ;"]
            for edge in ("rise", "fall"):
                rows = [[cons[s][f][(kind, edge, d)] for d in DATA_SLEWS] for s in CLK_SLEWS]
                L += _table(f"{edge}_constraint", "cons_tmpl", rows)
            L.append("      }")
        L.append("    }")
    for c in range(16):
        L += [f"    pin (dout{c}) {{", "      direction : output ;", "      timing () {", "        related_pin : clk ;",
              "        timing_type : rising_edge ;"]
        for edge in ("rise", "fall"):
            L += _table(f"cell_{edge}", "clkq_tmpl", [[clkq[s][(edge, ld)][0] for ld in LOADS] for s in CLK_SLEWS])
            L += _table(f"{edge}_transition", "clkq_tmpl",
                        [[clkq[s][(edge, ld)][1] for ld in LOADS] for s in CLK_SLEWS])
        L += ["      }", "    }"]
    L += ["  }", "}", ""]
    return "\n".join(L)


def read_table(lib: str, pin: str, group: str, timing_type: str) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of table `group` of pin `pin`'s timing of type `timing_type`, from .lib text."""
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"lu_table_template \((\w+)\) \{.*?index_1 \(\"([^\"]*)\"\) ;.*?index_2 \(\"([^\"]*)\"\) ;", lib, re.S)}
    p = re.search(r"pin \(" + re.escape(pin) + r"\) \{(.*?)\n    \}", lib, re.S)
    if not p:
        raise KeyError(pin)
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", p.group(1), re.S):
        if f"timing_type : {timing_type} ;" not in t.group(1):
            continue
        m = re.search(re.escape(group) + r" \((\w+)\) \{\s*values \((.*?)\);", t.group(1), re.S)
        if m:
            i1, i2 = ([float(x) for x in s.split(",")] for s in tmpl[m.group(1)])
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", m.group(2))]
            return i1, i2, rows
    raise KeyError(f"{pin} {timing_type} {group}")


def interpolate(i1: list[float], i2: list[float], rows: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation inside the table, as a timing tool does."""
    def seg(ix, v):
        for k in range(len(ix) - 1):
            if ix[k] <= v <= ix[k + 1]:
                return k, (v - ix[k]) / (ix[k + 1] - ix[k])
        raise ValueError(f"{v} outside {ix}")
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    r0 = rows[a][b] * (1 - fb) + rows[a][b + 1] * fb
    r1 = rows[a + 1][b] * (1 - fb) + rows[a + 1][b + 1] * fb
    return r0 * (1 - fa) + r1 * fa


# ---------------------------------------------------------------------------------------- driver
def bench_files() -> dict[str, Path]:
    OUT.mkdir(parents=True, exist_ok=True)
    files = {}
    pair_loads = [LOADS[c // 2] for c in range(16)]
    for s in CLK_SLEWS:
        files[("clkq", s)] = (f"tb_macro_lib_clkq_s{s * 1e3:.0f}", clkq_bench(s, pair_loads))
        files[("cons", s)] = (f"tb_macro_lib_cons_s{s * 1e3:.0f}", cons_bench(s, GRID_GROUPS))
    files[("clkq", "check")] = ("tb_macro_lib_clkq_check", clkq_bench(CHECK_CLK_SLEW, [CHECK_LOAD] * 16))
    files[("cons", "check")] = ("tb_macro_lib_cons_check", cons_bench(CHECK_CLK_SLEW, CHECK_GROUPS))
    files[("cap", None)] = ("tb_macro_lib_cap", cap_bench())
    out = {}
    for key, (name, text) in files.items():
        p = OUT / f"{name}.spice"
        p.write_text(text)
        out[key] = p
    return out


def jobs(corners=CORNERS) -> list[Job]:
    """The liberty jobs, for a caller that runs them in its own pool (sram.macro.measure does)."""
    files = bench_files()
    # slowest first: the clkq benches simulate the whole macro
    order = sorted(files, key=lambda k: k[0] != "clkq")
    return [Job(files[k], c, tag="lib", timeout=3600) for c in corners for k in order]


def finish(done: list, corners=CORNERS, leak: dict | None = None) -> list[dict]:
    """Build the .lib files from finished jobs, run the check, write build/results/liberty.json."""
    byname = {(Path(r.job.bench).stem, r.job.corner): r.runs[0] for r in done if r.job.tag == "lib"}
    (HERE / "liberty").mkdir(exist_ok=True)
    rows, detail = [], {}
    flops = pin_flops()
    for c in corners:
        clkq = {s: clkq_values(byname[(f"tb_macro_lib_clkq_s{s * 1e3:.0f}", c)], [LOADS[b // 2] for b in range(16)])
                for s in CLK_SLEWS}
        cons = {s: cons_values(byname[(f"tb_macro_lib_cons_s{s * 1e3:.0f}", c)], GRID_GROUPS) for s in CLK_SLEWS}
        capr = byname[("tb_macro_lib_cap", c)]
        vdd = spec.corner(c)["vdd"]
        caps = {"clk": abs(capr["qclk"]) / vdd * 1e12}
        x2 = {k: abs(capr[f"dff_x2_{k}"]) for k in ("lo_r", "lo_f", "hi_r", "hi_f")}
        caps["dff_x2"] = max(x2.values()) / vdd * 1e12
        # vdin supplies both D pins: the dff's share is the total less the dff_x2's
        caps["dff"] = max(abs(capr[f"dff_{k}"]) - x2[k] for k in x2) / vdd * 1e12
        text = liberty_text(c, clkq, cons, caps, (leak or {}).get(c), flops)
        (OUT / f"sram16x16_{c}.lib").write_text(text)
        (HERE / "liberty" / f"sram16x16_{c}.lib").write_text(text)
        # the check: read the .lib back, interpolate at the off-grid point, compare with the separate runs
        lib = (OUT / f"sram16x16_{c}.lib").read_text()
        chk_q = clkq_values(byname[("tb_macro_lib_clkq_check", c)], [CHECK_LOAD] * 16)
        chk_c = cons_values(byname[("tb_macro_lib_cons_check", c)], CHECK_GROUPS)
        cmp = []
        for edge in ("rise", "fall"):
            d, tr = chk_q[(edge, CHECK_LOAD)]
            for grp, meas in ((f"cell_{edge}", d), (f"{edge}_transition", tr)):
                lv = interpolate(*read_table(lib, "dout0", grp, "rising_edge"), CHECK_CLK_SLEW, CHECK_LOAD)
                cmp.append((f"dout {grp}", lv, meas))
            for f, pin in CHECK_PIN.items():
                if flops[pin] != f:
                    raise runner.BenchError(f"liberty check: pin {pin} has a {flops[pin]}, expected {f}")
                for kind in ("setup", "hold"):
                    meas = chk_c[f][(kind, edge, CHECK_DATA_SLEW)]
                    lv = interpolate(*read_table(lib, pin, f"{edge}_constraint", f"{kind}_rising"),
                                     CHECK_CLK_SLEW, CHECK_DATA_SLEW)
                    cmp.append((f"{pin} ({f}) {kind} data {edge}", lv, meas))
        errs = [(n, lv, mv, abs(lv - mv) / abs(mv) * 100) for n, lv, mv in cmp]
        worst = max(errs, key=lambda e: e[3])
        detail[c] = dict(caps=caps, check=errs,
                         clkq={str(k): {f"{e} {ld}": v for (e, ld), v in t.items()} for k, t in clkq.items()},
                         cons={str(k): {f: {str(kk): vv for kk, vv in t.items()} for f, t in v.items()}
                               for k, v in cons.items()})
        rows.append(results.measurement(
            "sram.liberty_error", c, "schematic", worst[3],
            f"largest of {len(errs)} values (delay, transition; setup, hold of dff and dff_x2; rise and fall) at clock slew "
            f"{CHECK_CLK_SLEW} ns, load {CHECK_LOAD} pF, data slew {CHECK_DATA_SLEW} ns (off the grid): worst {worst[0]} "
            f"lib {worst[1]:.4f} ns vs ngspice {worst[2]:.4f} ns"))
    results.write("liberty", rows)
    (runner.BUILD / "sram").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "sram" / "liberty_detail.json").write_text(json.dumps(detail, indent=1))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="same as the short form")
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.parse_args(argv)
    args = ap.parse_args(argv)
    from sram.netlist import netlist
    t0 = time.time()
    netlist(HERE / "sram16x16.sch")
    rows = finish(runner.run_jobs(jobs(args.corners)), args.corners)
    for r in rows:
        print(f"  {r['id']:20s} {r['corner']:7s} {r['value']:7.2f} %  {r['note']}")
    print(f"liberty: {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
