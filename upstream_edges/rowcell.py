"""Row-cell layout generator for the generator's leaf cells (see gen/LAYOUT.md).

A cell is one row: vss rail and p-tap at y = 0, n-devices above it, p-devices below the vdd rail
and n-tap at y = H (both rails centred on the row edges, so mirrored rows share them). Gates are
vertical; every terminal sits on a column of a 0.40 um grid. Each signal net gets one horizontal
met2 track (pitch 0.40 um, over the devices); every terminal reaches its net's track by a vertical
met1 stub in its own column, so the wiring is planar by construction (met1 vertical, met2
horizontal). S/D terminals on their own rail go down/up in li1. Neighbouring devices share a
diffusion column when the facing terminals are on the same net.

The geometry is computed here and written out as a Magic Tcl script of paint/label commands
(gen/<cell>/layout.tcl), which the layout driver runs through upstream_edges/layout_flow.py.

    cell = RowCell(name, devices(netlist, subckt), ports, rows, pins)
    tcl = cell.tcl()
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# ---- fixed rules of the row (um); see gen/LAYOUT.md
GRID = 0.40            # column pitch: met1 stub 0.26 + 0.14 space
STUB = 0.13            # half width of a met1 stub / met2 track
VIA_EXT = 0.17         # stub and track reach past a via/mcon centre
RAIL_HW = 0.24         # met1 rail half height (rail centred on the row edge)
TAP_HW = 0.145         # tap diffusion half height
DIFF_Y0 = 0.42         # n-diffusion bottom above the row edge (tap 0.145 + space 0.27)
PAD_GAP = {"n": 0.11, "p": 0.16}   # diffusion to gate pad (licon.14 0.19 n, licon.9+psdm.5a 0.235 p, - 0.08)
PAD_PAD = 0.23         # n pad to p pad (poly space 0.21)
PAD_H = 0.33
DIFF_END = 0.145       # diffusion past an end contact-column centre
CONT_IN = 0.06         # diffusion enclosure of the contact column in y
TRACK_Y0 = 0.55        # first met2 track centre (its via1 pad 0.14 from the vss rail)
TRACK_PITCH = 0.42     # met2 tracks 0.28 wide (a via2 fits anywhere on one) + 0.14 space
TRACK_HW = 0.14
NTRACKS_MIN = 8        # the row is made tall enough for 8 tracks
PORT_SPAN = 1.6        # least length of a port's track (terminal centres)
MODELS = {"sky130_fd_pr__nfet_01v8": ("n", "nfet"), "sky130_fd_pr__nfet_01v8_lvt": ("n", "nfetlvt"),
          "sky130_fd_pr__pfet_01v8": ("p", "pfet"), "sky130_fd_pr__pfet_01v8_lvt": ("p", "pfetlvt")}
RAILS = ("vss", "vdd")


def rail_contacts(w: float) -> list[float]:
    """x of the tap-contact and mcon squares of a rail: on the 0.4 um grid (x = 0.2 + 0.4 k), so that
    the rails of cells placed on the grid and of a mirrored row over them overlap square on square
    (Magic forbids contacts that abut or partly overlap across cells)."""
    n = int(round(w / GRID))
    return [round(GRID * k + GRID / 2, 3) for k in range(1, n - 1)]


def row_height(wn: float, wp: float) -> float:
    """Row height for the tallest n and p finger: tap, devices, pads, pads, devices, tap."""
    h = 2 * DIFF_Y0 + wn + wp + PAD_GAP["n"] + PAD_GAP["p"] + 2 * PAD_H + PAD_PAD
    return round(math.ceil(h / 0.05 - 1e-6) * 0.05, 2)


@dataclass
class Device:
    name: str
    kind: str          # "n" | "p"
    mtype: str         # magic device type
    d: str
    g: str
    s: str
    w: float
    l: float
    m: int = 1


def _num(v: str, params: dict) -> float:
    v = v.strip("{}'\"")
    return float(params.get(v, v))


def devices(netlist: Path, cell: str) -> list[Device]:
    """Transistors of a .subckt, sub-circuits flattened (instance names joined by '.'), m kept."""
    text = netlist.read_text()
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"\s\w+='[^']*'", "", text)        # xschem's ad/as/pd/ps expressions
    subs: dict[str, tuple[list[str], dict, list[str]]] = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        words = m.group(2).split()
        ports = [w for w in words if "=" not in w]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        lines = [l for l in m.group(3).splitlines() if l.strip() and l.strip()[0] in "xXmM"]
        subs[m.group(1)] = (ports, params, lines)

    out: list[Device] = []

    def walk(name: str, netmap: dict, params: dict, prefix: str, mult: int):
        ports, defaults, lines = subs[name]
        p = dict(defaults, **params)
        for line in lines:
            w = line.split()
            kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
            pos = [x for x in w[1:] if "=" not in x]
            model = pos[-1]
            nets = [netmap.get(n, prefix + n) for n in pos[:-1]]
            mm = int(_num(kv.get("m", "1"), p))      # m multiplies; xschem's mult only scales mismatch
            if model in MODELS:
                kind, mtype = MODELS[model]
                nf = int(_num(kv.get("nf", "1"), p))
                if nf != 1:
                    raise ValueError(f"{w[0]}: nf={nf} not supported, use m")
                d, g, s, b = nets
                want = "vss" if kind == "n" else "vdd"
                if b != want:
                    raise ValueError(f"{w[0]}: body {b}, the row ties {kind}-bodies to {want}")
                out.append(Device(prefix + w[0], kind, mtype, d, g, s, _num(kv["W"], p), _num(kv["L"], p), mult * mm))
            else:
                sub_ports = subs[model][0]
                inner = {sp: n for sp, n in zip(sub_ports, nets)}
                sp = {k: str(_num(v, p)) for k, v in kv.items() if k != "m"}
                walk(model, inner, sp, prefix + w[0] + ".", mult * mm)

    ports = subs[cell][0]
    walk(cell, {q: q for q in ports}, {}, "", 1)
    return out


@dataclass
class Term:
    net: str
    kind: str          # "n" | "p"
    x: float
    ylo: float         # range of possible via/mcon centres
    yhi: float
    gate: bool
    dev: str


@dataclass
class RowCell:
    name: str
    devs: list[Device]
    ports: list[str]
    rows: dict                     # {"n": [...], "p": [...]}: device names, "name:f" flips, ints = empty columns
    pins: dict = field(default_factory=dict)    # net -> "l" | "r" | "lr" (track reaches that cell edge)
    fixed: dict = field(default_factory=dict)   # net -> track index (negative counts from the top)
    wn: float = 1.0                # tallest n finger
    wp: float = 1.0
    width_cols: int | None = None  # cell width in columns (default: as placed)
    shifts: int = 0                # also try the p row shifted by -shifts..shifts columns
    align: bool = False            # move p devices so their gates sit above n gates of the same net
    li_links: bool = True          # join a gate to a neighbouring contact column of its net in li1

    def __post_init__(self):
        self.H = max(row_height(self.wn, self.wp),
                     round(math.ceil((2 * TRACK_Y0 + (NTRACKS_MIN - 1) * TRACK_PITCH) / 0.05 - 1e-6) * 0.05, 2))
        self.ntracks = int(math.floor((self.H - 2 * TRACK_Y0) / TRACK_PITCH + 1e-6)) + 1
        # placement names drop the instance letter: "M1" for XM1, "i1.mp" for xi1.xmp
        self.bydev = {".".join(p[1:] for p in d.name.split(".")): d for d in self.devs}
        rows = self.rows
        err = None
        for k in sorted(range(-self.shifts, self.shifts + 1), key=abs):
            self.rows = dict(rows, n=([-k] if k < 0 else []) + list(rows.get("n", [])),
                             p=([k] if k > 0 else []) + list(rows.get("p", [])))
            self.rects, self.labels, self.terms, self._sd, self._ngates = [], [], [], {}, {}
            try:
                self._place()
                self._route()
                self.shift = k
                break
            except ValueError as e:
                if "no track assignment" not in str(e):
                    raise
                err = err or e
        else:
            raise err
        self.rows = rows

    # ------------------------------------------------------------------ geometry helpers
    def R(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, x1, y1, x2, y2))

    def ymap(self, kind, y1, y2):
        """n rows are drawn from the bottom edge, p rows mirrored from the top edge."""
        return (y1, y2) if kind == "n" else (self.H - y2, self.H - y1)

    def track_y(self, t: int) -> float:
        return TRACK_Y0 + TRACK_PITCH * t

    # ------------------------------------------------------------------ placement
    def _fingers(self, d: Device, wmax: float) -> list[float]:
        """Finger widths: the total W (w x m) in the fewest fingers of at most wmax, on the 5 nm grid
        (netgen adds the widths of parallel fingers, so the sum is what LVS compares)."""
        tot = round(d.w * d.m / 0.005)
        n = max(1, math.ceil(tot * 0.005 / wmax - 1e-9))
        base = tot // n
        return [(base + (1 if i < tot - base * n else 0)) * 0.005 for i in range(n)]

    def _place(self):
        """Place both rows left to right; a "|" item in both lists starts the next group of devices
        at one column in both rows (so a gate's n and p devices stay above each other)."""
        used = set()
        self.maxcol = 0
        segs = {k: [[]] for k in ("n", "p")}
        for kind in segs:
            for item in self.rows.get(kind, []):
                if item == "|":
                    segs[kind].append([])
                else:
                    segs[kind][-1].append(item)
        nseg = max(len(v) for v in segs.values())
        state = {k: [1, None] for k in segs}            # next column, net of the last diffusion column
        for i in range(nseg):
            if i:
                start = max(c + (2 if last is not None else 0) for c, last in state.values())
                state = {k: [start, None] for k in segs}
            for kind in segs:
                items = segs[kind][i] if i < len(segs[kind]) else []
                state[kind] = self._place_seg(kind, items, *state[kind], used)
        missing = set(self.bydev) - used
        used.clear()
        self._finish_place(missing)

    def _place_seg(self, kind, items, col, last_net, used):
        wmax = self.wn if kind == "n" else self.wp
        gap = 0
        for k, item in enumerate(items):
            if isinstance(item, int):
                gap += item
                continue
            name, _, flag = item.partition(":")
            d = self.bydev[name]
            if d.kind != kind:
                raise ValueError(f"{name} is a {d.kind}-device placed in the {kind} row")
            used.add(name)
            widths = self._fingers(d, wmax)
            nfing = len(widths)
            flip = "f" in flag or (not flag and last_net is not None and last_net != d.s
                                   and last_net == d.d)
            nxt = items[k + 1] if k + 1 < len(items) and isinstance(items[k + 1], str) else None
            if not flag and last_net not in (d.s, d.d) and nxt:
                # free orientation: end on a net the next device can share
                nd = self.bydev[nxt.partition(":")[0]]
                right = d.d if nfing % 2 else d.s
                if right not in (nd.s, nd.d) and nfing % 2 and d.s in (nd.s, nd.d):
                    flip = True
            a, b = (d.d, d.s) if flip else (d.s, d.d)
            j = math.ceil((d.l + 0.28) / (2 * GRID) - 1e-9)      # gate to contact column, in columns
            if last_net is None:
                start = col + gap
            elif last_net == a and gap == 0:
                start = col
            else:
                start = col + 2 + gap
            if kind == "p" and self.align and gap == 0:
                # put the gate above an n gate of the same net (inverter-like column: one stub)
                free = [start] + ([col + 2] if start == col else [])
                want = sorted(g - j for g in self._ngates.get(d.g, []) if g - j >= free[0])
                for s in want:
                    if s - free[0] > 8:
                        break
                    if s == start or s >= col + 2:
                        start = s
                        break
            gap = 0
            c = start
            right = a
            for f in range(nfing):
                left, right = (a, b) if f % 2 == 0 else (b, a)
                self._diff_finger(kind, d, c, c + 2 * j, widths[f], left, right)
                c += 2 * j
            last_net, col = right, c
            self.maxcol = max(self.maxcol, c)
        return [col + gap, last_net]

    def _finish_place(self, missing):
        if missing:
            raise ValueError(f"{self.name}: devices not placed: {sorted(missing)}")
        self.ncols = self.width_cols or self.maxcol + 1
        if self.ncols < self.maxcol + 1:
            raise ValueError(f"{self.name}: width_cols {self.width_cols} < {self.maxcol + 1}")
        self.W = round(GRID * self.ncols, 3)
        self._sd_columns()

    def _diff_finger(self, kind, d: Device, c1, c2, w, left, right):
        """One finger: diffusion from column c1 to c2, gate in between; records its S/D columns."""
        x1, x2 = GRID * c1, GRID * c2
        xg = (x1 + x2) / 2
        if kind == "n":
            self._ngates.setdefault(d.g, []).append((c1 + c2) // 2)
        diff = "ndiff" if kind == "n" else "pdiff"
        # the contact columns get their diffusion in _sd_columns, at the height of the shorter finger
        # past the column centre far enough for the 0.25 um diffusion overhang of the gate (poly.7)
        extra = max(0.0, 0.25 - ((x2 - x1) / 2 - d.l / 2))
        self.R(diff, *self._xy(kind, x1 - extra, DIFF_Y0, x2 + extra, DIFF_Y0 + w))
        # pads of a row sit at one height, above its tallest finger (never beside a diffusion)
        pb = DIFF_Y0 + (self.wn if kind == "n" else self.wp) + PAD_GAP[kind]
        self.R("poly", *self._xy(kind, xg - d.l / 2, DIFF_Y0 - 0.13, xg + d.l / 2, pb))
        self.R(d.mtype, *self._xy(kind, xg - d.l / 2, DIFF_Y0, xg + d.l / 2, DIFF_Y0 + w))
        hw = max(0.135, d.l / 2)
        self.R("poly", *self._xy(kind, xg - hw, pb, xg + hw, pb + PAD_H))
        self.R("pc", *self._xy(kind, xg - 0.085, pb + 0.08, xg + 0.085, pb + 0.25))
        self.R("locali", *self._xy(kind, xg - 0.085, pb, xg + 0.085, pb + PAD_H))
        yc = pb + PAD_H / 2
        yc = yc if kind == "n" else self.H - yc
        self.terms.append(Term(d.g, kind, xg, yc, yc, True, d.name))
        self.sd.setdefault((kind, c1), []).append((left, w))
        self.sd.setdefault((kind, c2), []).append((right, w))

    def _xy(self, kind, x1, y1, x2, y2):
        ya, yb = self.ymap(kind, y1, y2)
        return (x1, ya, x2, yb)

    @property
    def sd(self):
        if not hasattr(self, "_sd"):
            self._sd = {}
        return self._sd

    def _sd_columns(self):
        for (kind, c), lst in sorted(self.sd.items()):
            nets = {n for n, _ in lst}
            if len(nets) != 1:
                raise ValueError(f"{self.name}: column {c} ({kind}) joins nets {nets}: flip a device")
            net = nets.pop()
            w = min(wv for _, wv in lst)
            x = GRID * c
            cont = "ndc" if kind == "n" else "pdc"
            self.R("ndiff" if kind == "n" else "pdiff", *self._xy(kind, x - DIFF_END, DIFF_Y0, x + DIFF_END,
                                                                 DIFF_Y0 + w))
            self.R(cont, *self._xy(kind, x - 0.085, DIFF_Y0 + CONT_IN, x + 0.085, DIFF_Y0 + w - CONT_IN))
            own = "vss" if kind == "n" else "vdd"
            if net == own:
                # li down to the tap strip under the rail
                self.R("locali", *self._xy(kind, x - 0.085, 0, x + 0.085, DIFF_Y0 + w - CONT_IN + 0.08))
            else:
                self.R("locali", *self._xy(kind, x - 0.085, DIFF_Y0 + CONT_IN - 0.08, x + 0.085,
                                           DIFF_Y0 + w - CONT_IN + 0.08))
                lo, hi = DIFF_Y0 + CONT_IN + 0.085, DIFF_Y0 + w - CONT_IN - 0.085
                lo, hi = (lo, max(lo, hi))
                if kind == "p":
                    lo, hi = self.H - hi, self.H - lo
                self.terms.append(Term(net, kind, x, lo, hi, False, f"col{c}"))
        if self.li_links:
            self._li_links()

    def _li_links(self):
        """A gate whose neighbouring contact column (0.4 um away, same row) is on its net, e.g. a
        diode-connected load, is joined to it in li1 at the pad: one terminal less to wire."""
        sd = {(t.kind, round(t.x, 3)): t for t in self.terms if not t.gate}
        keep = []
        for t in self.terms:
            if t.gate and t.net not in RAILS:
                side = next((sd[(t.kind, round(t.x + dx, 3))] for dx in (GRID, -GRID)
                             if (t.kind, round(t.x + dx, 3)) in sd and sd[(t.kind, round(t.x + dx, 3))].net == t.net),
                            None)
                if side is not None:
                    w = self.wn if t.kind == "n" else self.wp
                    pb = DIFF_Y0 + w + PAD_GAP[t.kind]
                    x1, x2 = min(t.x, side.x) - 0.085, max(t.x, side.x) + 0.085
                    self.R("locali", *self._xy(t.kind, side.x - 0.085, DIFF_Y0 + CONT_IN, side.x + 0.085, pb + PAD_H))
                    self.R("locali", *self._xy(t.kind, x1, pb, x2, pb + PAD_H))
                    continue
            keep.append(t)
        self.terms = keep

    # ------------------------------------------------------------------ routing
    def _net_span(self, net, terms):
        xs = [t.x for t in terms]
        lo, hi = min(xs), max(xs)
        if net in self.ports and hi - lo < PORT_SPAN:
            # a port track is long enough for the via2 landings of the block's met3 wiring
            c = min(max((lo + hi) / 2, 0.24 + PORT_SPAN / 2), self.W - 0.24 - PORT_SPAN / 2)
            lo, hi = min(lo, c - PORT_SPAN / 2), max(hi, c + PORT_SPAN / 2)
        e = self.pins.get(net, "")
        if "l" in e:
            lo = -1.0
        if "r" in e:
            hi = self.W + 1.0
        return lo, hi

    def _route(self):
        bynet: dict[str, list[Term]] = {}
        for t in self.terms:
            bynet.setdefault(t.net, []).append(t)
        for p in self.ports:
            if p not in RAILS and p not in bynet:
                raise ValueError(f"{self.name}: port {p} has no terminal")
        # a net inside one shared diffusion column needs no wire at all
        local = {n for n, ts in bynet.items() if n not in RAILS and n not in self.ports and len(ts) == 1}
        self.terms = [t for t in self.terms if t.net not in local]
        bynet = {n: ts for n, ts in bynet.items() if n not in local}
        nets = [n for n in bynet if n not in RAILS]
        span = {n: self._net_span(n, bynet[n]) for n in nets}
        T = self.ntracks
        fixed = {n: (t % T) for n, t in self.fixed.items() if n in span}

        def stub(t: Term, track: int | None, net: str):
            """met1 interval (y1, y2) of a terminal's stub to its track (or rail)."""
            if net == "vss":
                ty = 0.0
            elif net == "vdd":
                ty = self.H
            else:
                ty = self.track_y(track)
            ym = min(max(ty, t.ylo), t.yhi)
            return ym, ty, (min(ym, ty) - VIA_EXT, max(ym, ty) + VIA_EXT)

        # terminals that need met1: signal nets, and gates / foreign-rail S/D on a rail
        cols: dict[float, list[tuple[str, Term]]] = {}
        for t in self.terms:
            if t.net in RAILS and not t.gate and t.net == ("vss" if t.kind == "n" else "vdd"):
                continue
            cols.setdefault(round(t.x, 3), []).append((t.net, t))

        def ok_col(assign, x):
            iv = []
            for net, t in cols[x]:
                if net in RAILS:
                    iv.append((net, stub(t, None, net)[2]))
                elif net in assign:
                    iv.append((net, stub(t, assign[net], net)[2]))
            for i in range(len(iv)):
                for j in range(i + 1, len(iv)):
                    (na, a), (nb, b) = iv[i], iv[j]
                    if na != nb and a[0] < b[1] + 0.14 - 1e-9 and b[0] < a[1] + 0.14 - 1e-9:
                        return False
            return True

        def ok_track(assign, net, t):
            lo, hi = span[net]
            for m, tt in assign.items():
                if tt == t and m != net:
                    l2, h2 = span[m]
                    if not (hi + 0.46 - 1e-9 <= l2 or h2 + 0.46 - 1e-9 <= lo):
                        return False
            return True

        order = sorted(nets, key=lambda n: (n not in fixed, -(span[n][1] - span[n][0])))
        assign: dict[str, int] = {}

        # vertical constraints: in a column, the net of the lower terminal wants the lower track
        below: dict[str, set] = {n: set() for n in nets}
        for lst in cols.values():
            for na, ta in lst:
                for nb, tb in lst:
                    if na != nb and na in below and nb in below and ta.yhi < tb.ylo:
                        below[nb].add(na)
        depth: dict[str, int] = {}

        def level(n, seen=()):
            if n not in depth:
                depth[n] = 0 if n in seen else 1 + max([level(m, seen + (n,)) for m in below[n]], default=-1)
            return depth[n]

        height: dict[str, int] = {}
        above = {n: {m for m in nets if n in below[m]} for n in nets}

        def up(n, seen=()):
            if n not in height:
                height[n] = 0 if n in seen else 1 + max([up(m, seen + (n,)) for m in above[n]], default=-1)
            return height[n]

        def pref(net):
            lo, hi = level(net), T - 1 - up(net)          # tracks the constraint chains leave free
            ys = [(t.ylo + t.yhi) / 2 for t in bynet[net]]
            ym = sum(ys) / len(ys)
            return sorted(range(T), key=lambda t: (not lo <= t <= hi, abs(self.track_y(t) - ym)))

        steps = [0]
        deepest = [0]

        def solve(i):
            if i == len(order):
                return True
            steps[0] += 1
            if i > deepest[0]:
                deepest[0] = i
                deepest.append(dict(assign))
            if steps[0] > 60000:
                return False
            net = order[i]
            cands = [fixed[net]] if net in fixed else pref(net)
            for t in cands:
                if not ok_track(assign, net, t):
                    continue
                assign[net] = t
                if all(ok_col(assign, round(tm.x, 3)) for tm in bynet[net] if round(tm.x, 3) in cols):
                    if solve(i + 1):
                        return True
                del assign[net]
            return False

        if not solve(0) and __import__("os").environ.get("ROWCELL_DEBUG"):
            stuck = order[deepest[0]]
            for t in range(T):
                a = dict(deepest[-1], **{stuck: t})
                bad = [x for x in (round(tm.x, 3) for tm in bynet[stuck]) if x in cols
                       and not ok_col(a, x)]
                print(a, ok_track(deepest[-1], stuck, t))
                print(f"debug {stuck} alone on track {t}: span ok={ok_track({}, stuck, t)} bad columns {bad}",
                      [(n, round(tm.ylo, 2), round(tm.yhi, 2)) for x in bad for n, tm in cols[x]])
        if not assign or len(assign) < len(order):
            raise ValueError(f"{self.name}: no track assignment with {T} tracks (place differently); "
                             f"routed {order[:deepest[0]]}, stuck at {order[deepest[0]]} "
                             f"(columns {sorted(round(t.x, 2) for t in bynet[order[deepest[0]]])})")
        self.assign = assign
        # paint stubs, vias and tracks
        for x, lst in cols.items():
            for net, t in lst:
                ym, ty, (y1, y2) = stub(t, assign.get(net), net)
                self.R("viali", x - 0.085, ym - 0.085, x + 0.085, ym + 0.085)
                if net == "vss":
                    y1 = 0.0
                if net == "vdd":
                    y2 = self.H
                self.R("metal1", x - STUB, y1, x + STUB, y2)
                if net not in RAILS:
                    self.R("via1", x - 0.13, ty - 0.13, x + 0.13, ty + 0.13)
        ext = {n: (max(span[n][0] - 0.16, 0.0), min(span[n][1] + 0.16, self.W)) for n in nets}
        self.pinpads = {}
        self.track_ext = {n: (round(a, 3), round(b, 3), round(self.track_y(assign[n]), 3)) for n, (a, b) in ext.items()}
        for net in nets:
            y = self.track_y(assign[net])
            self.R("metal2", ext[net][0], y - TRACK_HW, ext[net][1], y + TRACK_HW)
            if net in self.ports:
                # a via2 lands anywhere on the 0.28 um track at least 0.185 um from its ends
                xp = (ext[net][0] + ext[net][1]) / 2
                self.pinpads[net] = (round(xp, 3), round(y, 3))
                self.labels.append((net, "metal2", xp - 0.1, y - TRACK_HW, xp + 0.1, y + TRACK_HW))
        self._rails()

    def _rails(self):
        W, H = self.W, self.H
        for y, net, tap, cont, well in ((0.0, "vss", "psubdiff", "psubdiffcont", None),
                                        (H, "vdd", "nsubdiff", "nsubdiffcont", "nwell")):
            self.R(tap, 0.2 if well else 0.0, y - TAP_HW, W - (0.2 if well else 0.0), y + TAP_HW)
            for xc in rail_contacts(W):
                self.R(cont, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
                self.R("viali", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
            self.R("locali", 0.0, y - 0.085, W, y + 0.085)
            self.R("metal1", 0.0, y - RAIL_HW, W, y + RAIL_HW)
            self.labels.append((net, "metal1", 0.1, y - RAIL_HW, 0.5, y + RAIL_HW))
        # n-well: from between the rows to past the n-tap
        yw = DIFF_Y0 + self.wn + 0.34 + 0.1
        self.R("nwell", 0.0, yw, W, H + TAP_HW + 0.18)

    # ------------------------------------------------------------------ output
    def tcl(self) -> str:
        um = lambda v: f"{v:.3f}um"
        out = [f"# {self.name}: generated by upstream_edges/rowcell.py from the cell's netlist and its",
               f"# placement in {self.name}'s layout.py; do not edit (regenerated by the layout driver).",
               f"# row height {self.H} um, width {self.W} um, {self.ntracks} met2 tracks; "
               f"tracks: " + ", ".join(f"{n}={t}" for n, t in sorted(self.assign.items(), key=lambda a: a[1])),
               f"proc {self.name}_draw {{}} {{",
               f"load {self.name} -force",
               "box values -100um -100um 100um 100um ; select area ; delete ; select clear"]
        order = ["nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "nfet", "nfetlvt", "pfet",
                 "pfetlvt", "ndc", "pdc", "pc", "psubdiffcont", "nsubdiffcont", "locali", "viali",
                 "metal1", "via1", "metal2"]
        for layer in order:
            for (l, x1, y1, x2, y2) in self.rects:
                if l == layer:
                    out.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)} ; paint {l}")
        out.append(f"box values 0um 0um {um(self.W)} {um(self.H)}")
        out.append("property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]")
        out += label_tcl(self.labels, {p: i + 1 for i, p in enumerate(self.ports)})
        out += ["select top cell", f"save {self.name}", "}", ""]
        return "\n".join(out)


def label_tcl(labels, ports: dict[str, int]) -> list[str]:
    """Magic Tcl for labels (net, layer, x1, y1, x2, y2, ...) in um; the first label of each net in
    ports becomes port number ports[net]."""
    out, made = [], set()
    for net, layer, x1, y1, x2, y2, *_ in labels:
        out.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um ; label {net} c {layer}")
        if net in ports and net not in made:
            made.add(net)
            out.append(f"port make {ports[net]} ; port {net} class inout ; port {net} use signal")
    return out


# ---------------------------------------------------------------------- driver steps
MAGIC_CHECK = """\
source {tcl}
{cell}_draw
load {cell}
drc_report {cell}
select top cell
puts "ABUT|[property FIXED_BBOX]"
extract all
ext2spice lvs
ext2spice -o {cell}_lvs.spice
gds write {cell}.gds
quit -noprompt
"""


@dataclass
class Verdict:
    cell: str
    w: float
    h: float
    drc: dict
    lvs: object

    @property
    def ok(self) -> bool:
        return not self.drc and self.lvs.ok

    def lines(self) -> list[str]:
        detail = "; ".join(f"{n} x {why}" for why, n in sorted(self.drc.items()))
        return [f"{self.cell} area: {self.w:.2f} x {self.h:.2f} um = {self.w * self.h:.1f} um2 (abutment box)",
                f"DRC {self.cell}: {sum(self.drc.values())} errors (drc(full), taps included)"
                + (f" [{detail}]" if detail else ""),
                f"LVS {self.cell}: " + ("match" if self.lvs.ok else "MISMATCH: " + ", ".join(self.lvs.problems))
                + f" (report {self.lvs.report})"]


def check(cell: RowCell, tcl: Path, schematic: Path, work: Path) -> Verdict:
    """Draw the cell from its Tcl in Magic, full-deck DRC, extract, netgen LVS against the schematic."""
    from .layout_flow import netgen_lvs, parse_drc, run_magic
    work = work.resolve()
    tcl = tcl.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob(f"{cell.name}*.mag"):
        f.unlink()
    out = run_magic(MAGIC_CHECK.format(tcl=tcl, cell=cell.name), work, timeout=300)
    drc = parse_drc(out, cell.name)
    lvs = netgen_lvs(work / f"{cell.name}_lvs.spice", schematic.resolve(), cell.name, work / f"{cell.name}_lvs.log")
    return Verdict(cell.name, cell.W, cell.H, drc, lvs)


def drive(folder: Path, cells: list[tuple[RowCell, Path]], title: str = "") -> int:
    """Layout driver of one folder: write <folder>/layout.tcl (every cell's draw proc), check each
    cell (DRC, LVS), draw <folder>/figures/layout_<cell>.png, write build/layout/<cell>.json and
    print one verdict line per check. Returns the exit code (0: every cell clean)."""
    import json
    import time

    from . import runner
    from .layout_flow import COLOURS, layout_png

    COLOURS.setdefault("nmoslvt", COLOURS["nmos"])
    COLOURS.setdefault("pmoslvt", COLOURS["pmos"])
    t0 = time.time()
    tcl = folder / "layout.tcl"
    tcl.write_text("\n".join(c.tcl() for c, _ in cells))
    bad = 0
    for cell, sch in cells:
        v = check(cell, tcl, sch, runner.BUILD / "genlayout" / cell.name)
        for line in v.lines():
            print(line)
        bad += not v.ok
        fig = layout_png(runner.BUILD / "genlayout" / cell.name / f"{cell.name}.mag",
                         folder / "figures" / f"layout_{cell.name}.png", cell.W, cell.H,
                         f"{cell.name} {cell.W:.2f} x {cell.H:.2f} um (dashed: abutment box)",
                         (max(4.0, min(16.0, cell.W * 0.9 + 1)), 3.6))
        dest = runner.BUILD / "layout" / f"{cell.name}.json"
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_text(json.dumps({"drc_errors": sum(v.drc.values()), "lvs_match": v.lvs.ok,
                                    "area_um2": round(cell.W * cell.H, 3), "width_um": cell.W,
                                    "height_um": cell.H, "tracks": cell.assign, "pins": cell.pinpads,
                                    "track_extent": cell.track_ext}, indent=1) + "\n")
    print(f"{title or folder.name} layout: {len(cells) - bad}/{len(cells)} cells clean "
          f"({time.time() - t0:.1f} s); figures in {folder / 'figures'}")
    return 1 if bad else 0


def place_by_instance(devs: list[Device], first: list[list[str]] | None = None) -> dict:
    """Rows for a hierarchical cell: one aligned group ("|") per leaf sub-circuit instance, in netlist
    order; `first` lists groups of top-level devices (placement names) to put in front."""
    def pname(d):
        return ".".join(p[1:] for p in d.name.split("."))

    groups: dict[str, list[Device]] = {}
    for d in devs:
        key = pname(d).rpartition(".")[0] or pname(d)
        groups.setdefault(key, []).append(d)
    ordered = [[groups.pop(n) for n in g] for g in (first or [])]
    ordered = [[d for part in g for d in part] for g in ordered] + list(groups.values())
    rows = {"n": [], "p": []}
    for g in ordered:
        for kind in rows:
            if rows[kind]:
                rows[kind].append("|")
            rows[kind] += [pname(d) for d in g if d.kind == kind]
    return rows


def specialise(src: Path, dst: Path) -> Path:
    """Copy of a hierarchical netlist in which every instance of a parameterised .subckt (xschem's
    `mult={mu} m={mu}`) calls a copy of that subckt with the parameters written in, because netgen
    does not evaluate subckt parameters (it would compare m=1). Devices and nets stay as drawn."""
    text = re.sub(r"\n\+", " ", src.read_text())
    subs = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        words = m.group(2).split()
        subs[m.group(1)] = ([w for w in words if "=" not in w],
                            dict(w.split("=", 1) for w in words if "=" in w), m.group(3))
    made: dict[str, str] = {}

    def emit(name: str, params: dict) -> str:
        ports, defaults, body = subs[name]
        p = dict(defaults, **params)
        key = name + "".join(f"__{k}_{v}" for k, v in sorted(p.items()))
        if key in made:
            return key
        made[key] = ""
        lines = []
        for line in body.splitlines():
            w = line.split()
            pos = [x for x in w[1:] if "=" not in x]
            if w and w[0][0] in "xX" and pos and pos[-1] in subs:
                kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
                cell = pos[-1]
                if cell in subs:
                    inner = emit(cell, {k: str(_num(v, p)).rstrip("0").rstrip(".") for k, v in kv.items()
                                        if k in subs[cell][1]})
                    line = " ".join([w[0]] + pos[:-1] + [inner])
            for k, v in p.items():
                line = line.replace("{" + k + "}", v)
            lines.append(line)
        made[key] = f".subckt {key} {' '.join(ports)}\n" + "\n".join(lines).strip("\n") + "\n.ends\n"
        return key

    top = next(iter(subs))
    emit(top, {})
    out = made.pop(top).replace(f".subckt {top}", f".subckt {top}", 1)
    dst.write_text("\n".join(list(made.values()) + [out]))
    return dst


MAGIC_PEX = """\
source {tcl}
{cell}_draw
load {cell}
select top cell
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}_c.spice
ext2sim labels on
ext2sim
extresist tolerance 10
{ignore}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {cell}_pex.spice
quit -noprompt
"""


def extract_rc(cell: str, tcl: Path, work: Path, no_r: tuple = ("vdd", "vss")) -> tuple[Path, int, int]:
    """Extract a cell with parasitic R and C (Magic extresist); returns (netlist, #R, #C) and raises
    if the netlist holds no R or no C (an extraction without parasitics must not pass as one).
    The nets in no_r (the rails: microamps, and hundreds of tap-contact nodes) keep their C but get no R."""
    from .layout_flow import run_magic
    work = work.resolve()
    ignore = "\n".join(f"extresist ignore {n}" for n in no_r)
    run_magic(MAGIC_PEX.format(tcl=tcl.resolve(), cell=cell, ignore=ignore), work, timeout=300)
    out = work / f"{cell}_pex.spice"
    fix_grounded_caps(out, work / f"{cell}_c.spice")
    lines = out.read_text().splitlines()
    n_r = sum(1 for l in lines if re.match(r"^R\S*\s", l))
    n_c = sum(1 for l in lines if re.match(r"^C\S*\s", l))
    if not n_r or not n_c:
        raise RuntimeError(f"{out}: {n_r} resistors, {n_c} capacitors: not an RC extraction")
    return out, n_r, n_c


def _base_net(node: str) -> str:
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def net_total_caps(netlist: Path, ground: str = "vss") -> dict[str, float]:
    """Each net's total capacitance (fF): grounded plus every coupling, resistor nodes (net.t0, net.n1)
    summed into their net."""
    cap = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)f?(\s.*)?$")
    total: dict[str, float] = {}
    for line in netlist.read_text().splitlines():
        m = cap.match(line)
        if m and m.group(1) != m.group(2):
            for n in {_base_net(m.group(1)), _base_net(m.group(2))} - {ground}:
                total[n] = total.get(n, 0.0) + float(m.group(3))
    return total


def fix_grounded_caps(rc: Path, c_only: Path, ground: str = "vss") -> dict:
    """extresist adds every coupling capacitor of a net to the net's substrate capacitance as well
    (magic resis/ResReadExt.c; RTimothyEdwards/magic issue 550) while ext2spice keeps the coupling
    capacitor, so the RC netlist holds each coupling twice. Scale the grounded capacitors of every
    net's resistor nodes so that they sum to the net's substrate capacitance in the plain C extraction
    of the same layout, plus the couplings of the plain extraction that the RC netlist lost (ext2spice
    drops a net's couplings when extresist renames all of its nodes): those stay grounded, as extresist
    meant. Rewrites rc (the original is kept as <name>.raw); returns {net: (grounded C before, after)} fF."""
    cap = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)f?(\s.*)?$")

    def caps(text):
        for line in text.splitlines():
            m = cap.match(line)
            if m and m.group(2) != m.group(3):
                yield line, m, _base_net(m.group(2)), _base_net(m.group(3)), float(m.group(4))

    sub: dict[str, float] = {}
    plain: dict[frozenset, float] = {}
    for _, _, a, b, v in caps(c_only.read_text()):
        if ground in (a, b):
            sub[b if a == ground else a] = sub.get(b if a == ground else a, 0.0) + v
        else:
            plain[frozenset((a, b))] = plain.get(frozenset((a, b)), 0.0) + v
    text = rc.read_text()
    rc.with_suffix(".raw").write_text(text)
    grounded: dict[str, float] = {}
    kept = set()
    for _, _, a, b, v in caps(text):
        if ground in (a, b):
            n = b if a == ground else a
            grounded[n] = grounded.get(n, 0.0) + v
        else:
            kept.add(frozenset((a, b)))
    target = dict(sub)
    for pair, v in plain.items():
        if pair not in kept:
            for n in pair:
                target[n] = target.get(n, 0.0) + v
    scale = {n: target[n] / g for n, g in grounded.items() if n in target and g > 0}
    out = []
    for line in text.splitlines():
        m = cap.match(line)
        if m and m.group(2) != m.group(3) and ground in (_base_net(m.group(2)), _base_net(m.group(3))):
            n = _base_net(m.group(3) if _base_net(m.group(2)) == ground else m.group(2))
            if n in scale:
                line = f"{m.group(1)} {m.group(2)} {m.group(3)} {float(m.group(4)) * scale[n]:.6g}f{m.group(5) or ''}"
        out.append(line)
    rc.write_text("\n".join(out) + "\n")
    return {n: (grounded[n], grounded[n] * scale.get(n, 1.0)) for n in grounded}
