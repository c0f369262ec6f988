"""Netlist-driven layout generator for the SRAM periphery: a vertical stack of transistors one bitcell
column wide, written out as Magic Tcl paint commands (logic rules of sky130A, drc(full)).

Floorplan of a stack (x across the 3.91 um column, y up; um):
  - left edge: p-tap strip with an li1 rail and a met1 rail (vss); right edge: n-tap strip, li1 and met1
    rails (vdd) inside the n-well, which covers x >= NWELL_X.
  - bands of 1.68 um, each holding one nfet (left half) and/or one pfet (right half), gates horizontal
    (W along x). A band has three slots 0.42 um apart: source, gate, drain. An nfet and a pfet share a
    band when every slot is compatible (same net, a power net going to its own rail, or one side
    empty) or, with SPLIT, as two nets whose stubs run apart (the nfet's left, the pfet's right; their
    tracks keep 0.14 between the stubs); bands are chained with a look-ahead so that diffusion is shared.
  - vss terminals of nfets and vdd terminals of pfets join their rail in li1; every other terminal has
    a met1 stub at its slot's height to the met2 track of its net. Tracks are vertical met2 lines at
    fixed x (given by the caller) or on a 0.41 um grid, assigned left-edge style so nets whose y
    ranges do not overlap can share a column.
  - wide devices are split into fingers (netgen's sky130 setup adds parallel widths).

A stack is a list of rectangles (layer, x1, y1, x2, y2) plus labels; tcl() writes the Magic script.
"""
from __future__ import annotations

import math
import re
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

W_COL = 3.91          # bitcell width: every stack is one column wide
PITCH = 0.40          # slot pitch (met1 stub via pads 0.26 + spacing 0.14)
BAND = 2 * PITCH + 0.56     # s, g, d slots; diffusions 0.27 apart between bands
NWELL_X = 2.05
ND0 = 0.45            # n diffusion left edge (0.28 from the p-tap strip on the cell edge)
PD1 = 3.46            # p diffusion right edge (0.28 from the n-tap strip on the cell edge)
WN_MAX = 1.26         # finger widths that keep the well gap and a shared gate pad
WP_MAX = 1.15
CHAIN_WINDOW = 4       # bands looked ahead for shared diffusion (1: device order)
SPLIT: bool | tuple = True   # two-net slots (see _slot_ok): everywhere, or for devices named with these prefixes
TRACK_GRID = [round(0.53 + 0.40 * k, 3) for k in range(8)]   # 0.53 .. 3.33
RAIL_IN = 0.23        # met1 rails reach this far into the cell (0.115 in the wider lanes)
TRACK_HW = 0.07       # met2 track half width (via pads are wider; tracks 0.41 apart keep 0.14)
RAIL_POWER = {"n": "vss", "p": "vdd"}


@dataclass
class Mos:
    name: str
    kind: str          # "n" or "p"
    d: str
    g: str
    s: str
    w: float
    l: float

    def slots(self, flip: bool) -> tuple[str, str, str]:
        return (self.d, self.g, self.s) if flip else (self.s, self.g, self.d)


# ------------------------------------------------------------------ netlist reading
def read_subckts(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, instance lines as tokens)} from an xschem/ngspice netlist."""
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    subs: dict = {}
    cur = None
    for ln in lines:
        tok = re.sub(r"'[^']*'", "0", ln).split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            subs[cur] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur and tok[0][0].lower() == "x":
            subs[cur][1].append(tok)
    return subs


def flatten(subs: dict, top: str, keep: set[str] = frozenset(), prefix: str = "",
            nets: dict | None = None) -> tuple[list[Mos], list[tuple[str, str, list[str]]]]:
    """Transistors of subckt top (nets renamed to top's), and instances of the cells in keep."""
    ports, body = subs[top]
    nets = nets or {p: p for p in ports}
    mos: list[Mos] = []
    cells: list = []
    for tok in body:
        args = [t for t in tok[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t and not t.startswith(("ad", "as", "pd", "ps")))
        model = args[-1]
        conns = [nets.get(a, prefix + a) for a in args[:-1]]
        if model.startswith("sky130_fd_pr__"):
            d, g, s, _b = conns
            kind = "n" if "nfet" in model else "p"
            mos.append(Mos(prefix + tok[0], kind, d, g, s, float(params["W"]), float(params["L"])))
        elif model in keep:
            cells.append((prefix + tok[0], model, conns))
        else:
            sub_ports = subs[model][0]
            m, c = flatten(subs, model, keep, prefix + tok[0] + ".", dict(zip(sub_ports, conns)))
            mos += m
            cells += c
    return mos, cells


def fingers(devs: list[Mos]) -> list[Mos]:
    out = []
    for m in devs:
        k = math.ceil(m.w / (WN_MAX if m.kind == "n" else WP_MAX) - 1e-9)
        for i in range(k):
            out.append(Mos(f"{m.name}_f{i}" if k > 1 else m.name, m.kind, m.d, m.g, m.s,
                           round(m.w / k, 3), m.l))
    return out


# ------------------------------------------------------------------ band packing
def _split(*devs) -> bool:
    return SPLIT is True or bool(SPLIT) and all(d.name.startswith(SPLIT) for d in devs)


def _slot_ok(a: str | None, b: str | None, split: bool = False) -> bool:
    """An nfet net a and a pfet net b on one slot: one met1 stub, or (SPLIT) two stubs, the nfet's
    running left and the pfet's right (route keeps their tracks apart); a stub to the far rail
    (vdd on the n side, vss on the p side) crosses the cell and shares its slot with no other net."""
    if a is None or b is None or a == b or a == "vss" or b == "vdd":
        return True
    return split and a != "vdd" and b != "vss"


def pack(devs: list[Mos]) -> list[tuple[tuple | None, tuple | None]]:
    """Bands [(nfet, flip) | None, (pfet, flip) | None] in device order; an nfet and a pfet share a
    band when they share the gate net and every slot is compatible."""
    left = list(devs)
    bands = []
    while left:
        m = left.pop(0)
        best = None
        for o in left:
            if o.kind == m.kind or o.g != m.g or o.name.rsplit(".", 1)[0] != m.name.rsplit(".", 1)[0]:
                continue                      # pairs stay inside one gate (short nets)
            n, p = (m, o) if m.kind == "n" else (o, m)
            for fn in (False, True):
                for fp in (False, True):
                    if best is None and all(_slot_ok(a, b, _split(n, p)) for a, b in zip(n.slots(fn), p.slots(fp))):
                        best = (o, ((n, fn), (p, fp)))
        if best:
            left.remove(best[0])
            bands.append(best[1])
        else:
            bands.append(((m, False), None) if m.kind == "n" else (None, (m, False)))
    return _pair_singles(bands)


def _pair_singles(bands: list) -> list:
    """SPLIT: an nfet alone in its band takes the next pfet alone in its band of the same gate group
    (two gate pads)."""
    out: list = []
    used: set = set()
    for i, b in enumerate(bands):
        if i in used:
            continue
        if b[0] and not b[1] or b[1] and not b[0]:
            d = b[0] or b[1]
            grp = d[0].name.rsplit(".", 1)[0]
            for j in range(i + 1, len(bands)):
                o = bands[j]
                if j in used or (o[0] is None) == (b[0] is None) or (o[0] and o[1]):
                    continue
                od = o[0] or o[1]
                if od[0].name.rsplit(".", 1)[0] != grp:
                    continue
                n, p = (d[0], od[0]) if b[0] else (od[0], d[0])
                got = [((n, fn), (p, fp)) for fn in (False, True) for fp in (False, True)
                       if all(_slot_ok(x, y, _split(n, p)) for x, y in zip(n.slots(fn), p.slots(fp)))]
                if got:
                    used.add(j)
                    b = got[0]
                    break
        out.append(b)
    return out


def _flip(band):
    return tuple((d[0], not d[1]) if d else None for d in band)


def _variants(band) -> list:
    """The band and its flips (both devices, or one of an nfet/pfet pair) whose slots stay compatible."""
    n, p = band
    out = [band, _flip(band)]
    if n and p:
        for alt in (((n[0], not n[1]), p), (n, (p[0], not p[1]))):
            if all(_slot_ok(x, y, _split(n[0], p[0])) for x, y in zip(alt[0][0].slots(alt[0][1]), alt[1][0].slots(alt[1][1]))):
                out.append(alt)
    return out


def _end(band, top: bool):
    """(n net, p net) on the band's lower (top=False) or upper diffusion slot."""
    return tuple(d[0].slots(d[1])[2 if top else 0] if d else None for d in band)


def _joins(a, b) -> bool:
    """Band b can start on band a's upper slot (shared source/drain contacts)."""
    ta, tb = _end(a, True), _end(b, False)
    for x, y in zip(ta, tb):
        if x is not None and y is not None and x != y:
            return False
    n = ta[0] if ta[0] is not None else tb[0]
    p = ta[1] if ta[1] is not None else tb[1]
    return _slot_ok(n, p, _split(*(d[0] for d in a + b if d)))


def _gate(band) -> str:
    d = band[0] or band[1]
    return d[0].name.rsplit(".", 1)[0]


def chain(bands: list, window: int | None = None) -> list[tuple[tuple, bool]]:
    """Order and flip bands so that consecutive bands share diffusion where nets allow: the next band
    is the first of the next `window` bands (in device order, of the same gate as the next one: nets
    stay short) that joins the last one, else the next band; [(band, starts on the previous band's
    upper slot)]."""
    window = CHAIN_WINDOW if window is None else window
    left = list(bands)
    out: list = []
    while left:
        pick = None
        if out:
            a, a_joined = out[-1]
            gate = _gate(left[0])
            for i, b in enumerate(left[:window]):
                if _gate(b) != gate:
                    continue
                choices = [(ca, cb) for ca in ([a] if a_joined else _variants(a)) for cb in _variants(b)]
                for ca, cb in choices:
                    if _joins(ca, cb):
                        pick = i, ca, cb
                        break
                if pick:
                    break
        if pick:
            i, ca, cb = pick
            left.pop(i)
            out[-1] = (ca, out[-1][1])
            out.append((cb, True))
        else:
            out.append((left.pop(0), False))
    return out


# ------------------------------------------------------------------ geometry
@dataclass
class Stack:
    name: str
    rects: list = field(default_factory=list)        # (layer, x1, y1, x2, y2)
    labels: list = field(default_factory=list)       # (net, layer, x1, y1, x2, y2)
    height: float = 0.0
    tracks: dict = field(default_factory=dict)       # net -> x
    straps: dict = field(default_factory=dict)       # net -> y of its full-width met3 line

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, round(min(x1, x2), 3), round(min(y1, y2), 3),
                           round(max(x1, x2), 3), round(max(y1, y2), 3)))


@dataclass
class Placed:
    st: Stack
    term: dict
    y0: float
    top: float


def build(name: str, devs: list[Mos], fixed: dict[str, float] | None = None,
          exits: dict[str, str] | None = None, straps: list[str] = (), y0: float = 0.0,
          ordering: list[str] | None = None, exit_x: dict[str, float] | None = None,
          strap_at: dict[str, float] | None = None, met3_at: dict[str, list[float]] | None = None,
          min_top: float = 0.0) -> Stack:
    """Lay out devs as a stack starting at y0 (bottom of the tap strips).

    fixed: net -> track x; exits: net -> "top" | "bottom" | "both" (track reaches that cell edge);
    straps: nets that get a full-width met3 line (via2 on their track) for a global signal, at
    strap_at[net] if given; met3_at: net -> heights where its track gets a via2 pad for a met3 line
    drawn by the caller (Stack.tracks gives the x); exit_x: net -> x where a top exit must leave (a
    met1 jog row above the devices if its track is elsewhere); min_top: the stack reaches at least
    this height (rails and taps run on).
    """
    pl = place(name, devs, y0, ordering)
    return route(pl, fixed, exits, straps, exit_x, strap_at, met3_at, min_top)


def place(name: str, devs: list[Mos], y0: float = 0.0, ordering: list[str] | None = None) -> Placed:
    """Bands of devices from y0 up; terminals (net -> [(y, x)]) still to be routed."""
    st = Stack(name)
    devs = fingers(devs)
    if ordering:
        devs.sort(key=lambda m: ordering.index(m.name.split("_f")[0]) if m.name.split("_f")[0] in ordering else 999)
    bands = chain(pack(devs))
    term: dict[str, list[tuple[float, float]]] = {}  # net -> [(y, x of the stub start)]
    pads = []                                        # (net, x, y) gate pads needing a stub
    yb = y0 + 0.5 - BAND                             # first source slot at y0 + 0.5
    # widest neighbour sharing diffusion: gate pads keep their spacing to it
    wn = [b[0][0].w if b[0] else 0 for b, _ in bands]
    wp = [b[1][0].w if b[1] else 0 for b, _ in bands]
    edge_n, edge_p = [], []
    for i, (_, joined) in enumerate(bands):
        nxt = i + 1 < len(bands) and bands[i + 1][1]
        near = [i] + ([i - 1] if joined else []) + ([i + 1] if nxt else [])
        edge_n.append(ND0 + max(wn[k] for k in near))
        edge_p.append(PD1 - max(wp[k] for k in near))
    for bi, ((nb, pb), joined) in enumerate(bands):
        yb += 2 * PITCH if joined else BAND
        ys = [yb, yb + PITCH, yb + 2 * PITCH]
        nd1 = ND0 + (nb[0].w if nb else 0)
        pd0 = PD1 - (pb[0].w if pb else 0)
        shared = nb and pb and nb[0].g == pb[0].g
        if nb and pb and not shared and edge_p[bi] - edge_n[bi] < 1.14:
            raise RuntimeError(f"{name}: no room for two gate pads in band {bi}")
        for side, dev in (("n", nb), ("p", pb)):
            if not dev:
                continue
            m, flip = dev
            x0, x1 = (ND0, nd1) if side == "n" else (pd0, PD1)
            diff = "ndiff" if side == "n" else "pdiff"
            cont = "ndc" if side == "n" else "pdc"
            st.r(diff, x0, ys[0] - 0.145, x1, ys[2] + 0.145)
            nets = m.slots(flip)
            for k in (0, 2):
                y = ys[k]
                net = nets[k]
                st.r(cont, x0 + 0.06, y - 0.085, x1 - 0.06, y + 0.085)
                if net == RAIL_POWER[side]:           # li to the own rail
                    if side == "n":
                        st.r("locali", 0.0, y - 0.085, x1 + 0.02, y + 0.085)
                    else:
                        st.r("locali", x0 - 0.02, y - 0.085, W_COL, y + 0.085)
                else:
                    st.r("locali", x0 - 0.02, y - 0.085, x1 + 0.02, y + 0.085)
                    xm = (x0 + x1) / 2
                    term.setdefault(net, []).append((y, xm))
            # gate: poly across the diffusion, endcap outside, pad toward the middle
            yg = ys[1]
            hl = m.l / 2
            if side == "n":
                st.r("poly", x0 - 0.13, yg - hl, edge_n[bi] + 0.2, yg + hl)
            else:
                st.r("poly", edge_p[bi] - 0.2, yg - hl, x1 + 0.13, yg + hl)
        # gate pads
        if shared:
            px = round((edge_n[bi] + 0.275 + edge_p[bi] - 0.32) / 2, 3)
            st.r("poly", nd1, ys[1] - nb[0].l / 2, pd0, ys[1] + nb[0].l / 2)
            if edge_p[bi] - edge_n[bi] < 0.6:
                raise RuntimeError(f"{name}: no room for a shared gate pad in band {bi}")
            pads.append((nb[0].g, px, ys[1]))
        else:
            if nb:
                pads.append((nb[0].g, edge_n[bi] + 0.275, ys[1]))
            if pb:
                pads.append((pb[0].g, edge_p[bi] - 0.32, ys[1]))
    for net, px, y in pads:
        st.r("poly", px - 0.165, y - 0.135, px + 0.165, y + 0.135)
        st.r("pc", px - 0.085, y - 0.085, px + 0.085, y + 0.085)
        st.r("locali", px - 0.165, y - 0.085, px + 0.165, y + 0.085)
        term.setdefault(net, []).append((y, px))
    top = yb + 2 * PITCH + 0.5
    return Placed(st, term, y0, top)


GRID_041 = [round(0.45 + 0.41 * k, 3) for k in range(8)]   # 0.45 .. 3.32: via2 pads need no guard


@contextmanager
def width(w: float):
    """Stacks w wide instead of one bitcell column (the p side and the n-tap rail move right);
    yields the 0.41 track grid that fits."""
    global W_COL, PD1, RAIL_IN, WP_MAX
    saved = W_COL, PD1, RAIL_IN, WP_MAX
    # the wider p side takes a 1.68 um pfet in one finger (n-well enclosure and gate pads still fit)
    W_COL, PD1, RAIL_IN, WP_MAX = w, w - 0.45, 0.115, min(1.68, w - 0.45 - NWELL_X - 0.18)
    try:
        yield [round(0.45 + 0.415 * k, 3) for k in range(int((w - 0.115 - 0.14 - 0.16 - 0.45) / 0.415) + 1)]
    finally:
        W_COL, PD1, RAIL_IN, WP_MAX = saved


def route(pl: Placed, fixed=None, exits=None, straps=(), exit_x=None, strap_at=None, met3_at=None,
          min_top: float = 0.0, grid: list[float] | None = None) -> Stack:
    """_route with the nets of two-net slots kept to their sides of the slot, else without that rule."""
    n_rects, n_labels = len(pl.st.rects), len(pl.st.labels)
    try:
        return _route(pl, fixed, exits, straps, exit_x, strap_at, met3_at, min_top, grid, sides=True)
    except RuntimeError:
        del pl.st.rects[n_rects:], pl.st.labels[n_labels:]
        return _route(pl, fixed, exits, straps, exit_x, strap_at, met3_at, min_top, grid, sides=False)


def _route(pl: Placed, fixed=None, exits=None, straps=(), exit_x=None, strap_at=None, met3_at=None,
           min_top: float = 0.0, grid: list[float] | None = None, sides: bool = True) -> Stack:
    """Tracks, stubs and vias of a placed stack (see build). grid: candidate track x (default
    TRACK_GRID at 0.40, where via2 pads keep the neighbouring columns off their height; GRID_041
    needs no such guard)."""
    grid = grid or TRACK_GRID
    guard = min(b - a for a, b in zip(grid, grid[1:])) < 0.41
    st, term, y0 = pl.st, {k: list(v) for k, v in pl.term.items()}, pl.y0
    name = st.name
    top = max(pl.top, min_top)
    exit_x = dict(exit_x or {})
    fixed = dict(fixed or {})
    exits = dict(exits or {})
    strap_at = dict(strap_at or {})
    met3_at = {k: list(v) for k, v in (met3_at or {}).items()}
    st.height = round(top - y0, 3)

    # straps: one met3 line per global net, at its terminals' mean height, kept 0.72 apart
    strap_y: dict[str, float] = dict(strap_at)
    for net in straps:
        if net in strap_y:
            continue
        ys_ = sorted(y for y, _ in term.get(net, []))
        want = ys_[len(ys_) // 2] + PITCH / 2 if ys_ else (y0 + top) / 2
        while any(abs(want - v) < 0.72 for v in strap_y.values()):
            want += 0.21
        strap_y[net] = round(want, 3)

    # track intervals
    span: dict[str, list[float]] = {}
    for net in term:
        ts: list = []
        for y, x in sorted(set(term[net])):       # two devices of one width-side on a shared slot: one via
            if not any(abs(y - y2) < 0.01 and abs(x - x2) < 0.5 for y2, x2 in ts):
                ts.append((y, x))
        term[net] = ts
    # a net on one slot only (shared diffusion, or an nfet and a pfet drain side by side) needs no track
    local = {n for n, ts in term.items() if len({y for y, _ in ts}) == 1 and n not in exits
             and n not in straps and n not in fixed and n not in met3_at and n not in ("vss", "vdd")}
    for net, ts in term.items():
        if net in local:
            continue
        lo, hi = min(y for y, _ in ts), max(y for y, _ in ts)
        span[net] = [lo, hi]
    # slots with two nets (SPLIT bands): (y, x and net of the left stub, x and net of the right stub)
    on_slot: dict = {}
    for net, ts in term.items():
        if not (net in local and len({x for _, x in ts}) == 1):
            for y, x in ts:
                on_slot.setdefault(round(y, 3), []).append((x, net))
    splits = []
    for y, xs in on_slot.items():
        if len({n for _, n in xs}) > 2:
            raise RuntimeError(f"{name}: three nets on slot y={y}")
        if len({n for _, n in xs}) == 2:
            (xa, a), (xb, b) = min(xs), max(xs)
            splits.append((y, xa, a, xb, b))
    left_of = {(round(y, 3), a) for y, _, a, _, _ in splits}

    def split_ok(net, x):
        """The left stub ends 0.14 before the right one starts on every slot net shares; each net
        keeps to its own side of the slot's midpoint (the other still finds a track)."""
        for _, xa, a, xb, b in splits:
            if sides and net in (a, b) and net not in fixed and (x > (xa + xb) / 2) != (net == b):
                return False
            if net == a:
                ta, tb = x, x_of.get(b)
            elif net == b:
                ta, tb = x_of.get(a), x
            else:
                continue
            right_a = max(xa + 0.145, ta + 0.16) if ta is not None else xa + 0.145
            left_b = min(xb - 0.145, tb - 0.16) if tb is not None else xb - 0.145
            if right_a + 0.14 > left_b:
                return False
        return True

    def side_cost(net, v):
        return sum((net == a and v > xa) or (net == b and v < xb) for _, xa, a, xb, b in splits)
    for net, e in exits.items():
        span.setdefault(net, [top, y0])
        if e in ("top", "both"):
            span[net][1] = top
        if e in ("bottom", "both"):
            span[net][0] = y0
    for net, y in strap_y.items():
        span.setdefault(net, [y, y])
        span[net] = [min(span[net][0], y), max(span[net][1], y)]
    for net, ys_ in met3_at.items():
        span.setdefault(net, [min(ys_), max(ys_)])
        span[net] = [min(span[net][0], *ys_), max(span[net][1], *ys_)]
    # power nets reaching a foreign side go to their rail instead of a track
    rails = {"vss": 0.115, "vdd": W_COL - 0.115}
    placed: list[tuple[float, float, float]] = [(fixed[n], *span[n]) for n in fixed if n in span]
    x_of = {n: fixed[n] for n in fixed}
    order = sorted((n for n in span if n not in fixed and n not in rails),
                   key=lambda n: (n not in strap_y and n not in met3_at, n not in exit_x, span[n][0]))
    for net in order:
        lo, hi = span[net]
        mean = sum(x for _, x in term.get(net, [(0, W_COL / 2)])) / max(1, len(term.get(net, [])))
        cands = sorted(grid, key=lambda v: (side_cost(net, v), abs(v - mean), v))
        if net in exit_x:          # a jog needs its two vias apart, and no other net's exit column
            cands = [v for v in cands if abs(v - exit_x[net]) >= 0.45 and
                     all(abs(v - e) >= 0.35 for e in exit_x.values())]
        for x in ([exit_x[net]] if net in exit_x else []) + cands:
            if not split_ok(net, x):
                continue
            vias2 = (([strap_y[net]] if net in strap_y else []) + met3_at.get(net, [])) if guard else []
            # one column, two nets: their end pads (via2 pads 0.37 tall) keep 0.14 apart
            if all(abs(x - px) >= 0.399 or hi + 0.52 < plo or lo - 0.52 > phi for px, plo, phi in placed) and all(
                    abs(x - px) >= 0.799 or y2 + 0.51 < plo or y2 - 0.51 > phi
                    for px, plo, phi in placed for y2 in vias2):
                x_of[net] = x
                placed.append((x, lo, hi))
                # a via2 pad is wider than a via1 pad: keep the neighbouring columns off its height
                placed += [(x + dx, y2 - 0.1, y2 + 0.1) for y2 in vias2 for dx in (-0.40, 0.40)]  # (guard)
                break
        else:
            busy = sorted((px, n) for n, px in x_of.items() if not (span[n][1] + 0.41 < lo or span[n][0] - 0.41 > hi))
            raise RuntimeError(f"{name}: no free track for {net} ({lo:.2f}-{hi:.2f}); busy {busy}")
    bad = [sp for sp in splits if not split_ok(sp[2], x_of.get(sp[2], sp[1]))]
    if bad:
        raise RuntimeError(f"{name}: stubs of two nets meet on slots {bad}")
    st.tracks = x_of
    jogs = [n for n in exit_x if x_of[n] != exit_x[n]]
    # a net leaving column x jogs below any net that enters column x
    for _ in range(len(jogs) ** 2):
        for i in range(len(jogs) - 1):
            a, b = jogs[i], jogs[i + 1]
            if abs(x_of[b] - exit_x[a]) < 0.4:
                jogs[i], jogs[i + 1] = b, a
    JOG = 0.6
    dev_top = top
    top = round(top + JOG * len(jogs), 3)
    st.height = round(top - y0, 3)
    for k, net in enumerate(jogs):
        yj = dev_top + 0.1 + JOG * k
        a, b = sorted((x_of[net], exit_x[net]))
        st.r("metal1", a - 0.16, yj - 0.13, b + 0.16, yj + 0.13)
        for x in (a, b):
            st.r("via1", x - 0.13, yj - 0.13, x + 0.13, yj + 0.13)
            st.r("metal2", x - 0.13, yj - 0.16, x + 0.13, yj + 0.16)
        st.r("metal2", x_of[net] - TRACK_HW, dev_top - 0.5, x_of[net] + TRACK_HW, yj + 0.16)
        st.r("metal2", exit_x[net] - TRACK_HW, yj - 0.16, exit_x[net] + TRACK_HW, top)

    # stubs, vias, tracks
    for net, ts in term.items():
        if net in local and len({x for _, x in ts}) == 1:
            continue                                  # shared diffusion only
        for y, x in ts:
            st.r("viali", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if net in local:
            xs = [x for _, x in ts]
            y = ts[0][0]
            if max(xs) - min(xs) > 0.01:
                st.r("metal1", min(xs) - 0.145, y - 0.115, max(xs) + 0.145, y + 0.115)
            continue
        if net in rails and net not in x_of:
            tx = rails[net]
            for y, x in ts:
                st.r("metal1", min(x - 0.145, tx), y - 0.115, max(x + 0.145, tx), y + 0.115)
            continue
        tx = x_of[net]
        for y, x in ts:
            a, b = min(x - 0.145, tx - 0.16), max(x + 0.145, tx + 0.16)
            if b - a < 0.4:                           # met1 minimum area, away from a second stub
                a, b = (b - 0.4, b) if (round(y, 3), net) in left_of else (a, a + 0.4)
            st.r("metal1", a, y - 0.115, b, y + 0.115)
            st.r("metal1", tx - 0.16, y - 0.13, tx + 0.16, y + 0.13)
            st.r("via1", tx - 0.13, y - 0.13, tx + 0.13, y + 0.13)
            st.r("metal2", tx - 0.13, y - 0.16, tx + 0.13, y + 0.16)
    for net, tx in x_of.items():
        if net not in span:
            continue
        lo, hi = span[net]
        if net in jogs:
            hi = min(hi, dev_top - 0.5)
        elif exits.get(net) in ("top", "both"):
            hi = top
        st.r("metal2", tx - TRACK_HW, lo - 0.16 if lo > y0 else lo, tx + TRACK_HW, hi + 0.16 if hi < top else hi)
    for net, ys_ in met3_at.items():
        tx = x_of[net]
        for y in ys_:
            st.r("metal2", tx - 0.14, y - 0.185, tx + 0.14, y + 0.185)
            st.r("via2", tx - 0.14, y - 0.14, tx + 0.14, y + 0.14)
            st.r("metal3", tx - 0.375, y - 0.165, tx + 0.375, y + 0.165)    # met3 minimum area
    st.straps = dict(strap_y)
    # pads close together on one track: fill the notch between them
    pads_by_x: dict = {}
    for net in x_of:
        ys_ = [y for y, _ in term.get(net, [])] + met3_at.get(net, []) + ([strap_y[net]] if net in strap_y else [])
        pads_by_x.setdefault(x_of[net], []).extend((y, net) for y in ys_)
    for tx, ps in pads_by_x.items():
        ps.sort()
        for (ya, na), (yb, nb) in zip(ps, ps[1:]):
            if na == nb and 0 < yb - ya < 0.75:
                st.r("metal2", tx - 0.13, ya, tx + 0.13, yb)
    for net, y in strap_y.items():
        tx = x_of[net]
        st.r("metal2", tx - 0.14, y - 0.185, tx + 0.14, y + 0.185)
        st.r("via2", tx - 0.14, y - 0.14, tx + 0.14, y + 0.14)
        st.r("metal3", 0, y - 0.165, W_COL, y + 0.165)
        st.labels.append((net, "metal3", 0, y - 0.165, 0.3, y + 0.165))

    # rails, taps, well: tap strips and contacts centred on the cell edges, so that mirrored
    # neighbours overlap them exactly
    st.r("psubdiff", -0.165, y0 + 0.1, 0.165, top - 0.1)
    st.r("psubdiffcont", -0.085, y0 + 0.22, 0.085, top - 0.22)
    st.r("locali", -0.165, y0 + 0.1, 0.165, top - 0.1)
    st.r("viali", -0.085, y0 + 0.22, 0.085, top - 0.22)
    st.r("metal1", -0.115, y0, RAIL_IN, top)
    st.r("nwell", NWELL_X, y0 - 0.08, W_COL + 0.345, top + 0.08)
    st.r("nsubdiff", W_COL - 0.165, y0 + 0.1, W_COL + 0.165, top - 0.1)
    st.r("nsubdiffcont", W_COL - 0.085, y0 + 0.22, W_COL + 0.085, top - 0.22)
    st.r("locali", W_COL - 0.165, y0 + 0.1, W_COL + 0.165, top - 0.1)
    st.r("viali", W_COL - 0.085, y0 + 0.22, W_COL + 0.085, top - 0.22)
    st.r("metal1", W_COL - RAIL_IN, y0, W_COL + 0.115, top)
    st.labels.append(("vss", "metal1", 0, y0 + 0.3, 0.23, y0 + 0.6))
    st.labels.append(("vdd", "metal1", W_COL - 0.23, y0 + 0.3, W_COL, y0 + 0.6))
    for net, e in exits.items():
        tx = exit_x.get(net, x_of[net])
        yl = top - 0.3 if e in ("top", "both") else y0
        st.labels.append((net, "metal2", tx - TRACK_HW, yl, tx + TRACK_HW, yl + 0.3))
    return st


# ------------------------------------------------------------------ Tcl output
def um(v: float) -> str:
    return f"{v:.3f}um"


def tcl_rects(rects, labels=(), ports: list[str] | None = None, dx: float = 0.0, dy: float = 0.0) -> str:
    out = []
    for layer, x1, y1, x2, y2 in rects:
        out.append(f"box values {um(x1 + dx)} {um(y1 + dy)} {um(x2 + dx)} {um(y2 + dy)}; paint {layer}")
    idx = {p: i + 1 for i, p in enumerate(ports or [])}
    for net, layer, x1, y1, x2, y2 in labels:
        out.append(f"box values {um(x1 + dx)} {um(y1 + dy)} {um(x2 + dx)} {um(y2 + dy)}; label {net} c {layer}")
        if net in idx:
            out.append(f"port make {idx[net]}; port {net} class inout; port {net} use signal")
    return "\n".join(out) + "\n"


def clear_cell(name: str) -> str:
    return (f"load {name} -force\nbox values -200um -200um 200um 200um\nselect area\ndelete\nselect clear\n")


def abut_box(x1, y1, x2, y2) -> str:
    return (f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}\n"
            "property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]\n")


def parse_abut(out: str, tag: str) -> tuple[float, float]:
    m = re.search(rf"^ABUT\|{tag}\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M)
    if not m:
        raise RuntimeError(f"no abutment box of {tag}")
    x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())
    return x2 - x1, y2 - y1
