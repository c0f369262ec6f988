"""The 16x16 macro layout (sram16x16.sch), generated bottom-up from the netlists:

    python -m sram.macro.layout

Floorplan (x to the right, y up, origin at the lower-left corner of column 0's periphery):
  - columns 0..15: the column periphery (sram.periphery.layout) under the array (sram.array.layout),
    mirrored on even columns as the bitcells are; the replica column and its periphery (precharge,
    write driver tied off, sense amplifier with se at vss) to the right after a 1 um gap;
  - left of the array: "leftblk", lanes of stacks (as many as the devices need) one bitcell column wide (sram.stack): address and
    chip-select/write-enable flip-flops, predecoders, control and timing, and the 16 word-line drivers
    (nand3 + inv_x4). Nets between lanes and to the array/periphery are horizontal met3 lines with via2
    onto the met2 tracks; word lines land on the array's met2 word-line bands at each row's height;
    pre_b, wen and clk continue the periphery's full-width met3 lines, se drops onto its met1 line;
    rwl runs under the array to the replica column's word lines, rbl comes back over the periphery.
  - met2 vss/vdd straps across the top, joining the lanes' rails; pins on the bottom edge (clk, csb,
    web, addr, din, dout) and vdd/vss on the straps.
Every cell gets full-deck DRC and netgen LVS (leftblk and repperi against netlists cut from the
macro's own xschem netlist: the same instances and nets); the macro against sram16x16.sch.
Writes build/layout/<cell>.json and build/results/macro_layout.json (sram.macro_area, view "layout").
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from upstream_edges import results, runner
from sram import stack
from sram.array import layout as arr
from sram.layout_cells import Cell, run_cells
from sram.netlist import netlist
from sram.periphery import layout as peri

HERE = Path(__file__).resolve().parent
SRAM = HERE.parent
W = stack.W_COL
N = 16
GAP_L = 0.8                 # left block to the array
GAP_R = 1.0                 # array to the replica column
X_REP = N * W + GAP_R
LW = 4.71                   # lane width: ten met2 tracks
STRAP_TOP = 1.3             # reserved at the top of the left block for the power straps


def Y_BAND(y_arr: float) -> float:
    """Lane devices and routing branches stay below this height: up to the array's top row, under the straps."""
    return y_arr + N * arr.H - 0.3


def macro_netlist() -> tuple[dict, Path]:
    path = netlist(HERE / "sram16x16.sch")
    return stack.read_subckts(path), path


def reference(name: str, insts: list[str], ports: list[str]) -> Path:
    """A subckt made of some of the macro's instance lines (same nets) for LVS of a layout cell that
    groups them; the macro netlist's own subckt definitions come along."""
    src = netlist(HERE / "sram16x16.sch").read_text()
    top = re.search(r"^\.subckt sram16x16 .*?^\.ends", src, re.M | re.S).group(0)
    lines, cur = [], ""
    for ln in top.splitlines()[1:]:
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    keep = [ln for ln in lines if ln.split()[0] in insts]
    rest = src.replace(top, "")
    out = runner.BUILD / "netlist" / f"{name}.spice"
    out.write_text(f".subckt {name} {' '.join(ports)}\n" + "\n".join(keep) + "\n.ends\n" + rest)
    return out


# ------------------------------------------------------------------ replica periphery
def repperi_tcl(info: dict, y_rbl: float, name: str = "repperi") -> str:
    subs, _ = macro_netlist()
    mos, _ = stack.flatten(subs, "sram16x16", keep={"senseamp", "bitcell", "colperi", "array16x16",
                                                     "replica_col", "dff", "ctrl", "rowdec"})
    ren = {"rbl": "bl", "rblb": "blb"}
    devs = [stack.Mos(m.name, m.kind, ren.get(m.d, m.d), ren.get(m.g, m.g), ren.get(m.s, m.s), m.w, m.l)
            for m in mos if m.name.startswith(("xrpre.", "xrwd."))]
    y_sa, y_hi = info["y_sa"], info["y_hi"]
    order = [m.name for m in devs if m.name.startswith("xrwd.")] + [m.name for m in devs if m.name.startswith("xrpre.")]
    top = stack.build(name + "_hi", devs, fixed={"bl": peri.X_BL, "blb": peri.X_BLB},
                      exits={"bl": "both", "blb": "both"}, straps=["pre_b"],
                      strap_at={"pre_b": info["top"].straps["pre_b"]},
                      y0=y_hi, ordering=order, min_top=info["height"])
    t = stack.clear_cell(name) + stack.tcl_rects(top.rects)
    t += f"box values 0 0 0 0\ngetcell senseamp child 0 0 parent 0um {stack.um(y_sa)}\n"
    r = []
    # vss: met2 spine from the sense amp's vss rail to the stack's rail; se tied to vss
    r += [("metal2", -0.14, y_sa + 0.1, 0.14, y_hi + 0.6)]
    for y in (y_sa + 0.31, y_hi + 0.4):
        r += [("via1", -0.13, y - 0.13, 0.13, y + 0.13), ("metal1", -0.16, y - 0.16, 0.23, y + 0.16)]
    r += [("metal1", 0, y_sa + 0.05, 0.23, y_sa + 1.07), ("metal1", 0, y_sa + 0.74, W - 0.35, y_sa + 1.07)]
    r += [("metal1", W - 0.23, y_sa + peri.SA_H - 0.7, W, y_hi)]
    for x, xa, xb in ((peri.X_BL, peri.X_BL - 0.13, 1.35), (peri.X_BLB, W - 1.35, peri.X_BLB + 0.13)):
        r += [("metal2", x - 0.13, y_sa + peri.SA_IN, x + 0.13, y_hi + 0.1),
              ("via1", x - 0.13, y_sa + peri.SA_IN + 0.055, x + 0.13, y_sa + peri.SA_IN + 0.315),
              ("metal1", xa, y_sa + peri.SA_IN, xb, y_sa + peri.SA_IN + 0.37)]
    r += [("nwell", stack.NWELL_X, y_sa + peri.SA_H - 0.1, W + 0.13, y_hi)]
    # rbl leaves on met3 from the bitline column in the gap above the sense amplifier
    xb = peri.X_BL
    r += [("metal2", xb - 0.14, y_rbl - 0.185, xb + 0.14, y_rbl + 0.185),
          ("via2", xb - 0.14, y_rbl - 0.14, xb + 0.14, y_rbl + 0.14),
          ("metal3", xb - 0.375, y_rbl - 0.165, xb + 0.375, y_rbl + 0.165)]
    t += stack.tcl_rects(r)
    labels = [("rbl", "metal3", xb - 0.165, y_rbl - 0.165, xb + 0.165, y_rbl + 0.165)]
    labels += [(("rblb" if l[0] == "blb" else l[0]),) + l[1:] for l in top.labels if l[0] in ("blb", "pre_b", "vdd", "vss")]
    t += stack.tcl_rects([], labels, ["rbl", "rblb", "pre_b", "vdd", "vss"])
    t += stack.abut_box(0, 0, W, info["height"])
    return t + f"select top cell\nsave {name}\n"


# ------------------------------------------------------------------ lanes and the macro router
# gate groups in lane order (left to right); lanes are filled greedily up to the macro's height
GROUPS = ["xra0", "xra1", "xra2", "xra3", "xrcsb", "xrweb", "xdec.xpa", "xdec.xpb"] + \
    [f"xctl.{g}" for g in ("xcb0", "xcb1", "xd1", "xd2", "xd3", "xd4",      # clk_d's loads next to it
                           "xwl1", "xwl2", "xp1", "xrd1", "xwe1", "xp2", "xrw1", "xrw2", "xrd2", "xrb",
                           "xse1", "xse2", "xse3", "xse4", "xwe2", "xwe3", "xwe4")] + \
    [f"xdec.{k}{r}" for r in range(16) for k in ("xn", "xd")]
LANES: list[list[str]] = []          # filled by lanes_and_routes
PINS_LEFT = ["clk", "csb", "web", "addr0", "addr1", "addr2", "addr3"]


def port_name(net: str) -> str:
    return net.replace(".", "_")


def lane_x(i: int) -> tuple[float, bool]:
    """Left edge (macro x) and mirroring of lane i; the last lane ends GAP_L left of the array."""
    n = len(LANES)
    return -GAP_L - (n - i) * LW, (n - 1 - i) % 2 == 1


def gx(i: int, x: float) -> float:
    x0, mir = lane_x(i)
    return x0 + (LW - x if mir else x)


def lane_reference(name: str, devs: list, ports: list[str]) -> Path:
    """Transistor netlist of a lane, cut from the macro netlist's devices (nets renamed as ports)."""
    lines = [f".subckt {name} {' '.join(port_name(p) for p in ports)}"]
    for k, m in enumerate(devs):
        body = "vss" if m.kind == "n" else "vdd"
        lines.append(f"X{k} {port_name(m.d)} {port_name(m.g)} {port_name(m.s)} {body} "
                     f"sky130_fd_pr__{m.kind}fet_01v8 W={m.w} L={m.l}")
    out = runner.BUILD / "netlist" / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n.ends\n")
    return out


class Router:
    """Nets between lanes and to fixed pins: a met4 trunk per net, met3 branches at a height near
    each lane's terminals (lane track -> via2 -> met3 -> via3 -> trunk) and at each fixed pin's
    height (trunk -> met3 -> pin)."""

    def __init__(self, y_lo: float, y_hi: float, x_lo: float, x_hi: float):
        self.m3: list = []            # (y, x1, x2)
        self.held: dict = {}          # net -> (y, x1, x2): a fixed pin's height, kept for that net
        self.current = None
        self.m4: list = []            # (x, y1, y2)
        self.y_lo, self.y_hi = y_lo, y_hi
        self.wl_cap = y_hi            # word-line branches in the lanes stay below it (the rows' heights are theirs)
        self.cols = [round(x_lo + 0.64 * k, 3) for k in range(int((x_hi - x_lo) / 0.64))]
        self.grid = [round(y_lo + 0.21 * k, 3) for k in range(int((y_hi - y_lo) / 0.21))]

    def m3_free(self, y, x1, x2, extra=()):
        return all(abs(y - y2) >= 0.635 or x2 < a2 - 0.3 or x1 > b2 + 0.3 for y2, a2, b2 in self.m3 + list(extra)) \
            and all(abs(y - y2) >= 0.635 or x2 < a2 - 0.3 or x1 > b2 + 0.3
                    for n, (y2, a2, b2) in self.held.items() if n != self.current)

    def m4_free(self, x, y1, y2):
        return all(abs(x - x2) >= 0.635 or y2 < a2 - 0.3 or y1 > b2 + 0.3 for x2, a2, b2 in self.m4)

    def route(self, net, lane_pins, fixed, left_edge=None, term_ys=None):
        """lane_pins: [(lane, x1, x2, lo, hi)]; fixed: [(x, y)]; left_edge: x of a pin on the left
        edge (free height). Returns (trunk x, [(lane | 'F' | 'L', y, x_end)])."""
        self.current = net
        xs = [(p[1] + p[2]) / 2 for p in lane_pins] + [x for x, _ in fixed]
        xm = sum(xs) / len(xs)
        for xt in sorted(self.cols, key=lambda c: abs(c - xm)):
            got, extra, ok = [], [], True
            for x, y in fixed:
                a, b = min(x, xt) - 0.2, max(x, xt) + 0.2
                if not self.m3_free(y, a, b, extra):
                    ok = False
                    break
                got.append(("F", y, x))
                extra.append((y, a, b))
            if not ok:
                continue
            for lane, x1, x2, lo, hi in lane_pins:
                a, b = min(x1, xt - 0.2), max(x2, xt + 0.2)
                ys_now = [g[1] for g in got]
                # near the terminals; with fixed pins the trunk's length counts as well
                def cost(v):
                    return max(0.0, lo - v, v - hi) + sum(0.5 * abs(v - fy) for _, fy in fixed if net.startswith("wl"))
                own = sorted((term_ys or {}).get(lane, []), key=cost)    # on a terminal: no track
                grid = [v for v in self.grid if not net.startswith("wl") or v <= self.wl_cap]
                for y in own + sorted(grid, key=cost):
                    y1, y2 = min(ys_now + [y]), max(ys_now + [y])
                    if self.m3_free(y, a, b, extra) and self.m4_free(xt, y1, y2):
                        got.append((lane, y, None))
                        extra.append((y, a, b))
                        break
                else:
                    ok = False
                    break
            if not ok:
                continue
            if left_edge is not None:
                ym = got[0][1]
                for y in sorted(self.grid, key=lambda v: abs(v - ym)):
                    if self.m3_free(y, left_edge, xt + 0.2, extra):
                        got.append(("L", y, left_edge))
                        extra.append((y, left_edge, xt + 0.2))
                        break
                else:
                    continue
            y1, y2 = min(g[1] for g in got), max(g[1] for g in got)
            if not self.m4_free(xt, y1, y2):
                continue
            self.m3 += extra
            self.m4.append((xt, y1, y2))
            self.held.pop(net, None)
            return xt, got
        raise RuntimeError(f"router: no room for {net}")


def lanes_and_routes(fixed_pins, reserved_m3, height, x_right, y_band, y_drv):
    """The first packing that routes over the band options, densest first (two-net slots in the
    decoder and control gates, not in the flip-flops, whose lanes run out of tracks; chain look-ahead):
    denser bands can leave a lane without a free track."""
    best = None
    for split, window in ((("xdec.", "xctl."), 8), (("xdec.", "xctl."), 2), (("xdec.",), 8), (False, 8), (False, 2)):
        if best is None:
            saved = stack.CHAIN_WINDOW, stack.SPLIT
            stack.CHAIN_WINDOW, stack.SPLIT = window, split
            limits: dict = {}
            try:
                for _ in range(12):
                    try:
                        with stack.width(LW) as grid:
                            got = _lanes_and_routes(fixed_pins, reserved_m3, height, x_right, y_band, y_drv,
                                                    grid, limits)
                        break
                    except LaneFull as e:        # that lane takes one group less
                        limits[e.lane] = e.groups - 1
                else:
                    raise RuntimeError("lanes do not route")
                if best is None or len(LANES) < best[0]:
                    best = (len(LANES), (split, window), got, [list(g) for g in LANES])
            except RuntimeError as e:
                print(f"lanes with split {split}, chain window {window}: {str(e)[:120]}")
            finally:
                stack.CHAIN_WINDOW, stack.SPLIT = saved
    if best is None:
        raise RuntimeError("no lane packing routes")
    LANES[:] = best[3]
    print(f"lanes: {best[0]} (split bands, chain window: {best[1]})")
    return best[2]


class LaneFull(RuntimeError):
    """A lane's stack found no free track: retry with fewer groups in it."""

    def __init__(self, lane: int, groups: int, why: str):
        super().__init__(f"lane{lane} ({groups} groups): {why}")
        self.lane, self.groups = lane, groups


def _lanes_and_routes(fixed_pins: dict[str, list], reserved_m3: list, height: float, x_right: float,
                      y_band: float, y_drv: float, grid: list[float], limits: dict | None = None):
    """y_band: the lanes' devices and the routing branches stay below it; lanes holding word-line
    drivers stop at y_drv (1 um above the array's foot) so that the word-line branches, beside the
    array's rows, run mostly alone there."""
    """Place the lanes, route every net that leaves a lane; returns (lane cells [(name, tcl, ref)],
    routing rectangles of the macro, pin heights on the left edge)."""
    subs, _ = macro_netlist()
    mos, _ = stack.flatten(subs, "sram16x16", keep={"senseamp", "bitcell", "colperi", "array16x16",
                                                     "replica_col"})
    of = {g: [m for m in mos if m.name.startswith(g + ".")] for g in GROUPS}
    if sum(len(v) for v in of.values()) != len([m for m in mos if m.name.startswith(("xr", "xctl.", "xdec."))
                                                 and not m.name.startswith(("xrpre.", "xrwd."))]):
        raise RuntimeError("GROUPS misses devices of the left block")
    LANES.clear()
    lane_devs, placed = [], []
    cur: list[str] = []
    for g in GROUPS + [None]:
        trial = cur + [g] if g else cur
        devs = [m for k in trial for m in of[k]]
        p = stack.place(f"lane{len(LANES)}", devs, 0.0, [m.name for m in devs])
        drv = any(k.startswith(("xdec.xn", "xdec.xd")) for k in trial)
        if g is not None and p.top <= (y_drv if drv else y_band) and len(trial) <= (limits or {}).get(len(LANES), 99):
            cur = trial
            continue
        devs = [m for k in cur for m in of[k]]
        LANES.append(cur)
        lane_devs.append(devs)
        placed.append(stack.place(f"lane{len(LANES) - 1}", devs, 0.0, [m.name for m in devs]))
        cur = [g] if g else []
    nets_in: dict = {}
    for i, p in enumerate(placed):
        for n in p.term:
            if n not in ("vdd", "vss"):
                nets_in.setdefault(n, []).append(i)
    x_left = lane_x(0)[0]
    rt = Router(0.7, y_band, x_left + 0.4, -0.5)    # trunks over the lanes only
    rt.m3 += reserved_m3
    rt.wl_cap = y_drv
    for n, pins in fixed_pins.items():
        if not n.startswith("wl"):
            rt.held[n] = (pins[0][1], x_left, pins[0][0])
    nets = [n for n in nets_in if len(nets_in[n]) > 1 or n in fixed_pins or n in PINS_LEFT]
    nets.sort(key=lambda n: (not n.startswith("wl"), n not in PINS_LEFT, n not in fixed_pins, -len(nets_in[n])))
    routes = {}
    for net in nets:
        pins = []
        for i in nets_in[net]:
            ys = [y for y, _ in placed[i].term[net]]
            x0 = lane_x(i)[0]
            pins.append((i, x0, x0 + LW, min(ys), max(ys)))
        routes[net] = rt.route(net, pins, fixed_pins.get(net, []), x_left if net in PINS_LEFT else None,
                               {i: sorted({y for y, _ in placed[i].term[net]}) for i in nets_in[net]})
    cells, r, left_pins = [], [], {}
    for i, p in enumerate(placed):
        m3_at = {n: [y for j, y, _ in routes[n][1] if j == i] for n in p.term if n in routes}
        try:
            st = stack.route(p, met3_at=m3_at, min_top=height, grid=grid)
        except RuntimeError as e:
            raise LaneFull(i, len(LANES[i]), str(e)) from e
        ports = sorted(m3_at) + ["vdd", "vss"]
        name = f"lane{i}"
        t = stack.clear_cell(name) + stack.tcl_rects(st.rects)
        labels = [(port_name(n), "metal3", st.tracks[n] - 0.165, y - 0.165, st.tracks[n] + 0.165, y + 0.165)
                  for n, ys in m3_at.items() for y in ys[:1]]
        labels += [l for l in st.labels if l[0] in ("vdd", "vss")]
        t += stack.tcl_rects([], labels, [port_name(n) for n in ports])
        t += stack.abut_box(0, 0, LW, height) + f"select top cell\nsave {name}\n"
        cells.append((name, t, lane_reference(name, lane_devs[i], ports)))
        for n, (xt, got) in routes.items():
            for j, y, _ in got:
                if j == i:
                    xs = gx(i, st.tracks[n])
                    r += [("metal3", min(xs, xt) - 0.19, y - 0.165, max(xs, xt) + 0.19, y + 0.165)]
    for n, (xt, got) in routes.items():
        ys = [g[1] for g in got]
        r += [("metal4", xt - 0.165, min(ys) - 0.165, xt + 0.165, max(ys) + 0.165)]
        for j, y, x in got:
            r += [("via3", xt - 0.16, y - 0.16, xt + 0.16, y + 0.16)]
            if j in ("F", "L"):
                r += [("metal3", min(x, xt) - 0.19, y - 0.165, max(x, xt) + 0.19, y + 0.165)]
            if j == "L":
                left_pins[n] = y
    return cells, r, left_pins


# ------------------------------------------------------------------ macro
def macro():
    pcol_tcl, info = peri.colperi_tcl()
    h_c = info["height"]
    y_arr = h_c + arr.BOT                          # array cell origin (row 0's lower edge)
    height = y_arr + N * arr.H + arr.TOP
    top_st = info["top"]
    y_pre, y_wen = top_st.straps["pre_b"], top_st.straps["wen"]
    y_clk = info["bot"].straps["clk"]
    y_se = info["y_sa"] + 0.905
    y_rwl = y_arr - 2.3
    y_rbl = info["y_hi"] - 0.3              # in the gap between the sense amplifier and the top stack
    xg = N * W + GAP_R / 2                         # replica gap centre
    xr = X_REP + W - peri.X_BL                     # the replica periphery is mirrored
    fixed = {f"wl{r}": [(-0.45, y_arr + r * arr.H + 0.48)] for r in range(N)}
    fixed.update({"pre_b": [(0.0, y_pre)], "wen": [(0.0, y_wen)], "clki": [(0.0, y_clk)],
                  "se": [(0.6, y_se)], "rwl": [(xg, y_rwl)], "rbl": [(xr, y_rbl)]})
    x_row = X_REP + W
    ports_wl5 = fixed["wl5"][0][1]
    reserved = [(y_pre, 0.6, x_row), (y_wen, 0.6, N * W), (y_clk, 0.6, N * W)]   # the periphery's lines
    lanes, routing, left_pins = lanes_and_routes(fixed, reserved, height, x_row, Y_BAND(y_arr), y_arr + 1.0)
    rep_tcl = repperi_tcl(info, y_rbl)
    t = stack.clear_cell("sram16x16")
    for i in range(len(LANES)):
        x0, mir = lane_x(i)
        t += (f"box values 0 0 0 0\ngetcell lane{i} {'h' if mir else '0'} child 0 0 parent "
              f"{stack.um(x0 + LW if mir else x0)} 0um\n")
    for c in range(N):
        ev = c % 2 == 0
        t += (f"box values 0 0 0 0\ngetcell colperi {'h' if ev else '0'} child 0 0 parent "
              f"{stack.um((c + 1) * W if ev else c * W)} 0um\n")
    t += f"box values 0 0 0 0\ngetcell array16x16 child 0 0 parent 0um {stack.um(y_arr)}\n"
    t += f"box values 0 0 0 0\ngetcell replica_col child 0 0 parent {stack.um(X_REP)} {stack.um(y_arr)}\n"
    t += f"box values 0 0 0 0\ngetcell repperi h child 0 0 parent {stack.um(X_REP + W)} 0um\n"
    r = list(routing)
    # word lines: via2 and met2 from the router's met3 onto the array's word-line bands
    for rr in range(N):
        y = y_arr + rr * arr.H + 0.48
        r += [("via2", -0.59, y - 0.14, -0.31, y + 0.14), ("metal2", -0.59, y - 0.185, 0.2, y + 0.185)]
    # se: via stack onto column 0's se line
    r += [("via2", 0.46, y_se - 0.14, 0.74, y_se + 0.14), ("metal2", 0.46, y_se - 0.185, 0.74, y_se + 0.185),
          ("via1", 0.47, y_se - 0.13, 0.73, y_se + 0.13), ("metal1", 0.44, y_se - 0.16, 0.76, y_se + 0.16)]
    r.append(("metal3", N * W, y_pre - 0.165, X_REP, y_pre + 0.165))           # replica precharge
    # rwl: via2 in the gap, met2 up to the replica column's rows 0 and 1
    y_rwl_top = y_arr + 0.93
    r += [("via2", xg - 0.14, y_rwl - 0.14, xg + 0.14, y_rwl + 0.14),
          ("metal2", xg - 0.14, y_rwl - 0.185, xg + 0.14, y_rwl + 0.185),
          ("metal2", xg - 0.07, y_rwl, xg + 0.07, y_rwl_top + 0.1),
          ("metal2", xg - 0.07, y_rwl_top - 0.1, X_REP + 0.3, y_rwl_top + 0.1)]
    # n-well in the gaps next to the periphery (the edge n-wells join)
    xl = -GAP_L
    r += [("nwell", xl - 0.01, -0.08, 0.0, h_c + 0.08), ("nwell", N * W, -0.08, X_REP, h_c + 0.08)]
    # power: the array's top straps run left over the lanes and right to the replica; lane rails join
    yv, yd = y_arr + N * arr.H + 1.05, y_arr + N * arr.H + 1.55
    x_left = lane_x(0)[0]
    for y in (yv, yd):
        r += [("metal2", x_left - 0.2, y - 0.16, 0.0, y + 0.16), ("metal2", N * W, y - 0.16, X_REP, y + 0.16)]
    for i in range(len(LANES)):
        for xe, y in ((0.0, yv), (LW, yd)):
            xx = gx(i, xe)
            r += [("via1", xx - 0.13, y - 0.13, xx + 0.13, y + 0.13), ("metal1", xx - 0.16, y - 0.16, xx + 0.16, y + 0.16)]
    labels = []
    for c in range(N):
        for net in ("din", "dout"):
            xc = info["bot"].tracks[net]
            xx = (c + 1) * W - xc if c % 2 == 0 else c * W + xc
            labels.append((f"{net}{c}", "metal2", xx - 0.07, 0, xx + 0.07, 0.3))
            r.append(("metal2", xx - 0.07, 0, xx + 0.07, 0.3))
    # names for internal nets the benches probe (labels, not pins): bitlines at the array's foot,
    # se, rbl and word line 5 on the macro's own wiring
    for c in range(N):
        for net, xc in (("bl", peri.X_BL), ("blb", peri.X_BLB)):
            xx = (c + 1) * W - xc if c % 2 == 0 else c * W + xc
            r.append(("metal2", xx - 0.07, h_c - 0.3, xx + 0.07, h_c))
            labels.append((f"{net}{c}", "metal2", xx - 0.07, h_c - 0.3, xx + 0.07, h_c))
    labels += [("se", "metal1", 0.44, y_se - 0.16, 0.76, y_se + 0.16),
               ("wl5", "metal2", -0.59, ports_wl5 - 0.185, -0.31, ports_wl5 + 0.185),
               ("rbl", "metal3", xr - 0.165, y_rbl - 0.165, xr + 0.165, y_rbl + 0.165)]
    t += stack.tcl_rects(r)
    labels += [(n, "metal3", x_left, y - 0.165, x_left + 0.3, y + 0.165) for n, y in left_pins.items()]
    labels += [("vss", "metal2", x_left, yv - 0.16, x_left + 0.5, yv + 0.16),
               ("vdd", "metal2", x_left, yd - 0.16, x_left + 0.5, yd + 0.16)]
    pins = PINS_LEFT + [f"din{c}" for c in range(N)] + [f"dout{c}" for c in range(N)] + ["vdd", "vss"]
    t += stack.tcl_rects([], labels, pins)
    t += "select top cell\nproperty FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]\nsave sram16x16\n"
    return pcol_tcl, lanes, rep_tcl, t, height


def cells() -> list[Cell]:
    pcol_tcl, lanes, rep_tcl, top, _ = macro()
    pre = (f"source {SRAM / 'bitcell' / 'layout.tcl'}\nbitcell_draw\n"
           f"source {SRAM / 'senseamp' / 'layout.tcl'}\nsenseamp_draw\n")
    ref_rep = reference("repperi", ["xrpre", "xrwd", "xrsa"], ["rbl", "rblb", "pre_b", "vdd", "vss"])
    out = [Cell(name, (pre if k == 0 else "") + tcl, ref) for k, (name, tcl, ref) in enumerate(lanes)]
    out += [Cell("repperi", rep_tcl, ref_rep),
            Cell("colperi", pcol_tcl, peri.HERE / "colperi.sch"),
            Cell("array16x16", arr.array_tcl(), arr.HERE / "array16x16.sch"),
            Cell("replica_col", arr.replica_cells_tcl() + arr.replica_tcl(), arr.HERE / "replica_col.sch"),
            Cell("sram16x16", top, HERE / "sram16x16.sch")]
    return out


def main() -> int:
    t0 = time.time()
    for old in (runner.BUILD / "layout").glob("lane*.json"):     # the lane count changes with the packing
        old.unlink()
    ok = run_cells("macro", cells(), timeout=1800)
    info = json.loads((runner.BUILD / "layout" / "sram16x16.json").read_text())
    note = (f"bounding box {info['w_um']:.2f} x {info['h_um']:.2f} um of every layer of the macro with its "
            f"pins; DRC {info['drc_errors']}, LVS {'match' if info['lvs_match'] else 'MISMATCH'}")
    path = results.write("macro_layout", [results.measurement("sram.macro_area", "all", "layout",
                                                              round(info["area_um2"], 1), note)])
    print(f"sram.macro_area = {info['area_um2']:.1f} um2 -> {path} ({time.time() - t0:.1f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
