"""Write the transistor-level macro benches (tb_macro_read: writes and reads, tb_macro_march, tb_macro_race).

    python -m sram.macro.benches

Each bench instantiates xm = sram16x16 (build/netlist/sram16x16.spice from sram/macro/sram16x16.sch)
and drives its pins with PWL sources built from a list of operations, one per clock cycle, with the
timing of tb_sram16x16_march.v: inputs change at the falling clock edge (t = k T), clk rises at
k T + T/2 (50 % point), csb returns to 1 one tenth of a period after the rising edge.
Ideal sources and the dout load capacitors are in the bench only.
"""
from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).resolve().parent
T_NS = 10.0          # clock period
TR_NS = 0.05         # input edge time
CLOAD_F = 10e-15     # load on each dout


def march_ops(rows=range(16)) -> list[tuple[str, int, int]]:
    """The operation sequence of tb_sram16x16_march.v: ("w"|"r", addr, data); rows trims it to those addresses."""
    up, down = list(rows), list(reversed(rows))
    ops = [("w", a, 0) for a in up]
    for order, wval in ((up, 0xFFFF), (up, 0), (down, 0xFFFF), (down, 0)):
        for a in order:
            ops += [("r", a, 0), ("w", a, wval)]
    ops += [("r", a, 0) for a in up]
    return ops


def pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    """points: (t_ns, level 0/1) changes; a ramp of TR_NS centred on each change."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        if v == out[-1][1]:
            continue
        out += [(t - TR_NS / 2, out[-1][1]), (t + TR_NS / 2, v)]
    body = " ".join(f"{t:.4f}n '{v}*vdd'" for t, v in out)
    return f"{name} {node} 0 pwl({body})"


def stimulus(ops: list[tuple[str, int, int]], t_ns: float = T_NS) -> tuple[list[str], float]:
    n = len(ops)
    clk = []
    for k in range(n + 1):
        clk += [(k * t_ns, 0), (k * t_ns + t_ns / 2, 1)]
    clk.append(((n + 1) * t_ns, 0))
    csb, web, addr, din = [(0, 1)], [(0, 1)], [[(0, 0)] for _ in range(4)], [[(0, 0)] for _ in range(16)]
    for k, (op, a, d) in enumerate(ops):
        t0 = k * t_ns + TR_NS          # just after the falling edge
        csb.append((t0, 0))
        csb.append((k * t_ns + t_ns / 2 + t_ns / 10, 1))
        web.append((t0, 1 if op == "r" else 0))
        for i in range(4):
            addr[i].append((t0, (a >> i) & 1))
        if op == "w":
            for c in range(16):
                din[c].append((t0, (d >> c) & 1))
    lines = [pwl("vclk", "clk", clk), pwl("vcsb", "csb", csb), pwl("vweb", "web", web)]
    lines += [pwl(f"va{i}", f"addr{i}", addr[i]) for i in range(4)]
    lines += [pwl(f"vd{c}", f"din{c}", din[c]) for c in range(16)]
    t_end = (n + 0.5) * t_ns
    return lines, t_end


def defined_state(rows: dict[int, int] | None = None) -> list[str]:
    """.ic for every bitcell (checkerboard, or the word rows[r] in row r) and output latch (dout 0): the DC
    solution of a symmetric latch is its metastable point (q = qb = 0.68 V at tt), which would draw crowbar
    current in the leakage and energy."""
    rows = rows or {}
    out = []
    for r in range(16):
        bit = [(rows[r] >> c) & 1 if r in rows else (r + c) % 2 for c in range(16)]
        out.append(".ic " + " ".join(f"v(xm.xarr.q{r}_{c})={{{bit[c]}*vdd}} v(xm.xarr.qb{r}_{c})={{{1 - bit[c]}*vdd}}"
                                     for c in range(16)))
    out.append(".ic " + " ".join(f"v(xm.xcol{c}.xol.q)=0 v(xm.xcol{c}.xol.qb)={{vdd}}" for c in range(16)))
    return out


def header(title: str) -> list[str]:
    return [f"* {title}", ".include ../../build/netlist/sram16x16.spice",
            "vdd vdd 0 {vdd}",
            "xm clk csb web addr0 addr1 addr2 addr3 " + " ".join(f"din{c}" for c in range(16)) + " " +
            " ".join(f"dout{c}" for c in range(16)) + " vdd 0 sram16x16"] + \
           [f"cl{c} dout{c} 0 {CLOAD_F:.0e}" for c in range(16)]


OPTS = ".option method=gear reltol=2e-3 klu"   # KLU: same equations, a third less matrix time on this size

# read: complementary neighbours (rows 4 and 6 hold ~X, row 5 holds X, X = 5555: every horizontal
# and vertical neighbour of a cell holds the opposite value), read row 4 then row 5 so every dout bit toggles.
# The same transient measures the write time: rows 4, 5, 6 start as the complement of the word written to
# them, so every write flips all 16 cells, 8 from 0 to 1 and 8 from 1 to 0; rows 4 and 5 are probed, so
# every column is written both ways, and the words read back prove the writes.
X = 0x5555
READ_OPS = [("w", 4, X ^ 0xFFFF), ("w", 5, X), ("w", 6, X ^ 0xFFFF), ("r", 4, 0), ("r", 5, 0)]
WRITE_PROBES = [(k, a, d) for k, (op, a, d) in enumerate(READ_OPS) if op == "w" and a in (4, 5)]
PRESET = {a: d ^ 0xFFFF for op, a, d in READ_OPS if op == "w"}     # rows before the writes


def edge(k: int, t_ns: float = T_NS) -> float:
    return k * t_ns + t_ns / 2


def energy_meas(name: str, k: int, t_ns: float = T_NS) -> list[str]:
    """Charge drawn from vdd over one access cycle: from 3 ns after cycle k starts (the previous access's
    bitline restore, 1.3-1.7 ns after the falling edge and about 0.5 ns long, is over) to 3 ns after the next
    one starts (this access's restore included). Energy = vdd x charge, in Python."""
    a, b = k * t_ns + 3.0, (k + 1) * t_ns + 3.0
    return [f"  meas tran {name} integ i(vdd) from={a}n to={b}n", f"  let {name}_c = -{name}",
            f"  echo {name} = $&{name}_c"]


def max_of(name: str, terms: list[str]) -> list[str]:
    """ngspice control lines: let name = the largest of the scalar vectors terms (its max() is for vectors)."""
    out = [f"  let {name} = {terms[0]}"]
    for t in terms[1:]:
        out.append(f"  if {t} gt {name}\n    let {name} = {t}\n  end")
    return out


def read_bench() -> str:
    lines = header("tb_macro_read: write ~X, X, ~X (X = 5555) at rows 4, 5, 6, which start as their complement "
                   "(every write flips all 16 cells); read row 4 then row 5. t_access = clk rising (50 %) to the "
                   "last dout bit crossing vdd/2; dv_min = smallest |bl - blb| over the 16 columns when se crosses "
                   "vdd/2; word4/word5 = words read; t_w1/t_w0 = clk rising (50 %) to the last cell of rows 4 and 5 "
                   "going 0->1 / 1->0 whose q and qb cross; t_write = the larger.")
    stim, t_end = stimulus(READ_OPS)
    save = ["clk", "xm.se", "xm.wl5", "xm.rbl"] + [f"dout{c}" for c in range(16)] + \
        [f"xm.bl{c}" for c in range(16)] + [f"xm.blb{c}" for c in range(16)] + \
        [f"xm.xarr.{n}{a}_{c}" for _, a, _ in WRITE_PROBES for n in ("q", "qb") for c in range(16)]
    lines += stim + defined_state(PRESET) + [OPTS, ".control", "  save " + " ".join(save) + " vdd#branch",
                                             f"  tran 10p {t_end:.1f}n 0 100p", ]
    e = edge(4)
    lines += energy_meas("q_read", 4)
    # leakage: before the first clock edge (clk low, precharged, cells and latches in defined states); the
    # input pins' edges at 50 ps have settled by 2 ns
    lines += [f"  meas tran ileak_q avg i(vdd) from=2n to={edge(0) - 0.2:.1f}n", "  let ileak = -ileak_q",
              "  echo ileak = $&ileak"]
    lines.append(f"  meas tran tse when v(xm.se)='vdd/2' rise=1 td={e}n")
    for c in range(16):
        lines.append(f"  meas tran td{c} when v(dout{c})='vdd/2' cross=1 td={e}n")
        lines.append(f"  let dbl{c} = abs(v(xm.bl{c})-v(xm.blb{c}))")
        lines.append(f"  meas tran b{c} find dbl{c} when v(xm.se)='vdd/2' rise=1 td={e}n")
        lines.append(f"  meas tran r4_{c} find v(dout{c}) at={e - 0.2}n")
        lines.append(f"  meas tran r5_{c} find v(dout{c}) at={e + 4.5}n")
    lines += max_of("tmax", [f"td{c}" for c in range(16)])
    lines.append("  let dvmin = b0")
    for c in range(1, 16):
        lines.append(f"  if b{c} lt dvmin\n    let dvmin = b{c}\n  end")
    lines.append(f"  let t_access = tmax - {e}e-9")
    lines.append(f"  let t_se = tse - {e}e-9")
    lines.append("  let word4 = " + " + ".join(f"(r4_{c} gt vdd/2)*{1 << c}" for c in range(16)))
    lines.append("  let word5 = " + " + ".join(f"(r5_{c} gt vdd/2)*{1 << c}" for c in range(16)))
    # writes: per probed cell, clk rising to q/qb crossing, grouped by the direction the cell flips
    ups, downs = [], []
    for k, a, d in WRITE_PROBES:
        for c in range(16):
            name = f"w{a}_{c}"
            lines += [f"  meas tran {name}_at when v(xm.xarr.q{a}_{c})=v(xm.xarr.qb{a}_{c}) cross=1 td={edge(k)}n",
                      f"  let {name} = {name}_at - {edge(k)}e-9"]
            (ups if (d >> c) & 1 else downs).append(name)
    lines += max_of("t_w1", ups) + max_of("t_w0", downs)
    lines += ["  let t_write = t_w1", "  if t_w0 gt t_write\n    let t_write = t_w0\n  end"]
    lines += energy_meas("q_write", WRITE_PROBES[-1][0])
    for v in ("t_access", "t_se", "dvmin", "word4", "word5", "t_w1", "t_w0", "t_write"):
        lines.append(f"  echo {v} = $&{v}")
    lines += ["  wrdata tb_macro_read.dat v(clk) v(xm.wl5) v(xm.bl0) v(xm.blb0) v(xm.rbl) v(xm.se) v(dout0) v(dout1)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def march_bench(t_ns: float = T_NS) -> str:
    ops = march_ops()
    lines = header(f"tb_macro_march: March C- of tb_sram16x16_march.v over all 256 bits, clock period {t_ns} ns. "
                   "rd<k> = the word on dout sampled 0.5 ns before the clock edge after read k.")
    stim, t_end = stimulus(ops, t_ns)
    lines += stim + [OPTS, ".control", "  save clk " + " ".join(f"dout{c}" for c in range(16)),
                     f"  tran 50p {t_end:.1f}n 0 250p"]
    reads = [k for k, o in enumerate(ops) if o[0] == "r"]
    for i, k in enumerate(reads):
        ts = edge(k, t_ns) + t_ns - 0.5
        for c in range(16):
            lines.append(f"  meas tran s{i}_{c} find v(dout{c}) at={ts:.3f}n")
        lines.append(f"  let rd{i} = " + " + ".join(f"(s{i}_{c} gt vdd/2)*{1 << c}" for c in range(16)))
        lines.append(f"  echo rd{i} = $&rd{i}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# decoder race: address sequence with every address bit rising and falling, both predecoders at once
RACE_ADDRS = [0, 15, 0, 5, 10, 3, 12]
RACE_T_NS = 5.0


RACE_MC_ADDRS = [0, 15, 0]      # Monte Carlo: every address bit rises and falls once


def race_transitions(addrs=RACE_ADDRS) -> list[tuple[int, int, int, list[str]]]:
    """(cycle, old address, new address, predecoder outputs that change) per address change of addrs."""
    out = []
    for k in range(1, len(addrs)):
        a, b = addrs[k - 1], addrs[k]
        ch = [f"pa{a & 3}", f"pa{b & 3}"] if a & 3 != b & 3 else []
        ch += [f"pb{a >> 2}", f"pb{b >> 2}"] if a >> 2 != b >> 2 else []
        out.append((k, a, b, ch))
    return out


def race_bench(addrs=RACE_ADDRS, array: bool = True) -> str:
    """The decoder race of the macro's own cells: the clock buffer and delay chain (ctrl), the address/control
    registers (dff_x2) and the 16 din registers (dff) on clki, the row decoder and (array=True) the array as
    word-line load (bitlines held at vdd by the bench; without it the word lines are unloaded, which makes the
    glitch figure larger, not the race figure: wlen and the predecoders do not see the word-line load). Per address change: race = wlen rising (50 %) minus the last predecoder
    output crossing 50 % (old one falling, new one rising); wlglitch = the old row's word-line peak."""
    lines = ["* tb_macro_race: decoder race (address registers + predecoders vs clock delay chain + wlen), "
             "read cycles over the addresses " + " ".join(map(str, addrs)) + ("" if array else ", no array"),
             ".include ../../build/netlist/sram16x16.spice", "vdd vdd 0 {vdd}",
             "xrcsb csb clki csbq csbqb vdd 0 dff_x2", "xrweb web clki webq webqb vdd 0 dff_x2"]
    lines += [f"xra{i} addr{i} clki a{i} a{i}b vdd 0 dff_x2" for i in range(4)]
    lines += [f"xrd{c} din{c} clki dq{c} dqb{c} vdd 0 dff" for c in range(16)]
    lines += ["xctl clk csbq csbqb webq webqb vdd clki pre_b wlen rwl se wen vdd 0 ctrl",
              "xdec " + " ".join(f"a{i}{b}" for i in range(4) for b in ("", "b")) + " wlen " +
              " ".join(f"wl{r}" for r in range(16)) + " vdd 0 rowdec",
              "xarr " + " ".join(f"wl{r}" for r in range(16)) + " " + " ".join(f"vdd" for _ in range(32)) +
              " vdd 0 array16x16"][:None if array else -1]
    stim, t_end = stimulus([("r", a, 0) for a in addrs], RACE_T_NS)
    lines += stim + [OPTS, ".control",
                     "  save clk wlen " + " ".join(f"xdec.pa{k} xdec.pb{k}" for k in range(4)) + " " +
                     " ".join(f"wl{r}" for r in range(16)),
                     f"  tran 5p {t_end:.1f}n 0 10p"]
    for k, a, b, ch in race_transitions(addrs):
        e = edge(k, RACE_T_NS)
        lines.append(f"  meas tran twl{k} when v(wlen)='vdd/2' rise=1 td={e}n")
        for j, n in enumerate(ch):
            lines.append(f"  meas tran tp{k}_{j} when v(xdec.{n})='vdd/2' cross=1 td={e}n")
        lines.append(f"  let tp{k} = tp{k}_0")
        for j in range(1, len(ch)):
            lines.append(f"  if tp{k}_{j} gt tp{k}\n    let tp{k} = tp{k}_{j}\n  end")
        lines += [f"  let race{k} = twl{k} - tp{k}", f"  echo race{k} = $&race{k}",
                  f"  meas tran glitch{k} max v(wl{a}) from={e}n to={e + RACE_T_NS / 2}n",
                  f"  echo glitch{k} = $&glitch{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main() -> int:
    for name, text in (("tb_macro_read", read_bench()), ("tb_macro_march", march_bench()),
                       ("tb_macro_race", race_bench())):
        (HERE / f"{name}.spice").write_text(text)
        print(HERE / f"{name}.spice")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
