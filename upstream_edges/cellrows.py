"""Rows of row cells (upstream_edges/rowcell.py) assembled into one block, wired above the cells.

Cells keep their own layout (instances, so every copy of a cell is the same geometry); row 0 is placed
as drawn, row 1 mirrored in y on top of it (the two rows share the vdd rail). Between cells a gap is
filled with rails, taps and n-well, and bridged in met2 on the tracks named for it (the bias lines).
Nets between cells are wired in two layers above the cells' met2: a via2 on the pin's met2 track,
a vertical met3 stub per pin, a via3 and one horizontal met4 track per net (met3 vertical, met4
horizontal, so the wiring is planar by construction). The vss rails of the two rows are strapped in
met3. Ports are met4 (or, for a one-pin net, met3) labels.

    block = Block("stage_row", ports, rows=[[("xc1", dcell, conn), 0.8, ...], [...]], bridges=...)
    tcl = block.tcl(cell_tcl_paths)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .rowcell import DIFF_Y0, GRID, RAIL_HW, TAP_HW, RowCell

M3_HW = 0.2            # met3 stub half width (via2 and via3 with their met3 enclosures fit)
M3_SPACE = 0.3
M4_HW = 0.2            # met4 track half width (via3 0.2 + 2 x 0.065)
M4_PITCH = 0.7
VIA2_HW = 0.14         # Magic via2 box: cut 0.2 + met2 enclosure 0.04
VIA3_HW = 0.16         # Magic via3 box: cut 0.2 + met3 enclosure 0.06


@dataclass
class Placed:
    name: str
    cell: RowCell
    conn: dict            # cell pin -> block net
    row: int
    x: float


@dataclass
class Block:
    name: str
    ports: list[str]
    rows: list[list]                       # per row: (inst, RowCell, {pin: net}) items and gaps: a width
                                           # (um) or (width, {net: track}) to bridge those tracks in met2
    abutted: set = field(default_factory=set)     # nets joined by abutment/bridges (port access only)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def __post_init__(self):
        self.H = next(it[1].H for it in self.rows[0] if isinstance(it, tuple) and len(it) == 3)
        self.placed: list[Placed] = []
        gaps = []
        for r, items in enumerate(self.rows):
            x = 0.0
            for it in items:
                if isinstance(it, (float, tuple)) and not (isinstance(it, tuple) and len(it) == 3):
                    w, br = it if isinstance(it, tuple) else (it, {})
                    # the filler's n-well follows the cell on its left (its edge height depends on the cell's wn)
                    left = next((p.cell for p in reversed(self.placed) if p.row == r), None)
                    gaps.append((r, x, x + w, br, left))
                    x += w
                    continue
                name, cell, conn = it
                if cell.H != self.H:
                    raise ValueError(f"{name}: row height {cell.H} != {self.H}")
                missing = set(cell.ports) - set(conn)
                if missing:
                    raise ValueError(f"{name}: pins not connected: {sorted(missing)}")
                self.placed.append(Placed(name, cell, conn, r, x))
                x += cell.W
        self.W = max(max(p.x + p.cell.W for p in self.placed if p.row == r) for r in range(len(self.rows)))
        self.HT = self.H * len(self.rows)
        for r, x1, x2, br, left in gaps:
            self._filler(r, x1, x2, br, left)
        self._route()

    # ---------------------------------------------------------------- geometry
    def R(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, x1, y1, x2, y2))

    def y(self, row: int, y: float) -> float:
        """Block y of a cell's y: even rows as drawn, odd rows mirrored (rows share their rails)."""
        return row * self.H + y if row % 2 == 0 else (row + 1) * self.H - y

    def _filler(self, row, x1, x2, bridges, left=None):
        """Rails, taps, li, n-well over a gap; met2 bridges of the bridged tracks."""
        H = self.H
        for yc, tap, cont, well in ((0.0, "psubdiff", "psubdiffcont", False), (H, "nsubdiff", "nsubdiffcont", True)):
            yy = self.y(row, yc)
            self.R(tap, x1 + (0.2 if well else 0.0), yy - TAP_HW, x2 - (0.2 if well else 0.0), yy + TAP_HW)
            k = 1
            while x1 + GRID * k + GRID / 2 <= x2 - GRID:      # squares on the grid, as the cells' rails
                xc = x1 + GRID * k + GRID / 2
                self.R(cont, xc - 0.085, yy - 0.085, xc + 0.085, yy + 0.085)
                self.R("viali", xc - 0.085, yy - 0.085, xc + 0.085, yy + 0.085)
                k += 1
            self.R("locali", x1, yy - 0.085, x2, yy + 0.085)
            self.R("metal1", x1, yy - RAIL_HW, x2, yy + RAIL_HW)
        wn = (left or self.placed[0].cell).wn
        a, b = self.y(row, DIFF_Y0 + wn + 0.44), self.y(row, H + TAP_HW + 0.18)
        self.R("nwell", x1, min(a, b), x2, max(a, b))
        for net, t in bridges.items():
            yt = self.y(row, self.placed[0].cell.track_y(t))
            self.R("metal2", x1, yt - 0.14, x2, yt + 0.14)

    def pins(self):
        """block net -> list of (inst, x range for a via2, y) of every cell pin on it."""
        out: dict[str, list] = {}
        for p in self.placed:
            for pin, net in p.conn.items():
                if pin in ("vdd", "vss"):
                    continue
                a, b, yt = p.cell.track_ext[pin]
                out.setdefault(net, []).append((p.name, p.x + max(a, 0) + 0.2, p.x + min(b, p.cell.W) - 0.2,
                                                self.y(p.row, yt)))
        return out

    def _route(self):
        pins = self.pins()
        # nets whose cell pins are already joined by abutment or bridges need only their port access
        joined = set(self.abutted) | {n for n, ps in pins.items() if len(ps) == 1}
        stubs: list[tuple[str, float, float, float]] = []     # net, x, y1, y2 (met3)
        # straps joining the rows' rails at the left edge: vss (rails at even multiples of H), vdd (odd)
        nrow = len(self.rows)
        for net, xs, first in (("vss", 0.3, 0), ("vdd", 1.1, 1)):
            ys = [k * self.H for k in range(first, nrow + 1, 2)]
            if len(ys) < 2:
                continue
            for yy in ys:
                self.R("metal2", xs - 0.2, yy - 0.2, xs + 0.2, yy + 0.2)
                self.R("via1", xs - 0.13, yy - 0.13, xs + 0.13, yy + 0.13)
                self.R("via2", xs - VIA2_HW, yy - VIA2_HW, xs + VIA2_HW, yy + VIA2_HW)
            self.R("metal3", xs - M3_HW, ys[0] - 0.2, xs + M3_HW, ys[-1] + 0.2)
            stubs.append((net, xs, ys[0] - 0.2, ys[-1] + 0.2))
        ntr = int((self.HT - 1.0) / M4_PITCH) + 1
        track_y = [0.5 + M4_PITCH * i for i in range(ntr)]
        busy: dict[int, list] = {i: [] for i in range(ntr)}      # met4 track -> x intervals taken
        plan = {}
        for net in sorted(pins, key=lambda n: min(p[1] for p in pins[n])):
            ps = pins[net]
            if net in joined:
                plan[net] = None
                continue
            # the met4 wire stays within the pins' via2 ranges (+ its ends), so nets share a track
            # where those ranges are apart
            lo, hi = min(p[1] for p in ps) - 0.3 - M4_PITCH, max(p[2] for p in ps) + 0.3 + M4_PITCH
            ym = sum(p[3] for p in ps) / len(ps)
            free = [i for i in range(ntr) if all(b <= lo or a >= hi for a, b in busy[i])]
            if not free:
                raise ValueError(f"{self.name}: no met4 track left for {net}")
            t = min(free, key=lambda i: abs(track_y[i] - ym))
            busy[t].append((lo, hi))
            plan[net] = track_y[t]

        def clash(net, x, y1, y2):
            # same-net stubs too (met3 spacing holds within a net), unless one is right on the other
            return any((n != net or abs(x - sx) > 1e-6) and abs(x - sx) < 2 * M3_HW + M3_SPACE - 1e-9
                       and y1 < b + M3_SPACE and a < y2 + M3_SPACE for n, sx, a, b in stubs)

        self.wires = {}
        for net, ps in sorted(pins.items(), key=lambda kv: min(p[2] - p[1] for p in kv[1])):
            ty = plan[net]
            xs_net = []
            for inst, xa, xb, yp in (ps if ty is not None else ps[:1]):
                y1, y2 = (min(yp, ty) - 0.2, max(yp, ty) + 0.2) if ty is not None else (yp - 0.4, yp + 0.4)
                if y2 - y1 < 0.8:                                  # met3 minimum area 0.24 um2
                    y1, y2 = (y1 + y2) / 2 - 0.4, (y1 + y2) / 2 + 0.4
                cands = [xa + 0.05 * k for k in range(int((xb - xa) / 0.05 + 1e-6) + 1)]
                mid = (xa + xb) / 2
                x = next((c for c in sorted(cands, key=lambda c: abs(c - mid)) if not clash(net, c, y1, y2)), None)
                if x is None:
                    raise ValueError(f"{self.name}: no met3 column for {net} at {inst}")
                stubs.append((net, x, y1, y2))
                xs_net.append(x)
                self.R("via2", x - VIA2_HW, yp - VIA2_HW, x + VIA2_HW, yp + VIA2_HW)
                self.R("metal3", x - M3_HW, y1, x + M3_HW, y2)
                if ty is not None:
                    self.R("via3", x - VIA3_HW, ty - VIA3_HW, x + VIA3_HW, ty + VIA3_HW)
            if ty is not None:
                self.R("metal4", min(xs_net) - 0.3, ty - M4_HW, max(xs_net) + 0.3, ty + M4_HW)
                if net in self.ports:
                    self.labels.append((net, "metal4", xs_net[0] - 0.1, ty - M4_HW, xs_net[0] + 0.1, ty + M4_HW))
            elif net in self.ports:
                yp = ps[0][3]
                self.labels.append((net, "metal3", xs_net[0] - 0.1, yp - 0.2, xs_net[0] + 0.1, yp + 0.2))
            self.wires[net] = dict(met4_y=ty, met3_x=xs_net)
        for net, yy in (("vss", 0.0), ("vdd", self.H)):
            self.R("metal1", 0.6, yy - 0.2, 1.0, yy + 0.2)     # top-level paint for the rail's label
            self.labels.append((net, "metal1", 0.6, yy - 0.2, 1.0, yy + 0.2))

    # ---------------------------------------------------------------- output
    def tcl(self, sources: list, at: Path | None = None) -> str:
        """Magic Tcl of the block; the cells' Tcl files (sources) are sourced relative to this file when
        its folder (at) is given, so the committed script does not hold a machine's paths."""
        import os
        um = lambda v: f"{v:.3f}um"
        out = [f"# {self.name}: generated by upstream_edges/cellrows.py; do not edit."]
        if at is None:
            out += [f"source {s}" for s in sources]
        else:
            out += [f"source [file join [file dirname [info script]] {os.path.relpath(s, at)}]" for s in sources]
        out += [f"proc {self.name}_draw {{}} {{"]
        for c in sorted({p.cell.name for p in self.placed}):
            out.append(f"{c}_draw")
        out += [f"load {self.name} -force",
                "box values -200um -200um 200um 200um ; select area ; delete ; select clear"]
        for p in self.placed:
            orient, yy = ("0", p.row * self.H) if p.row % 2 == 0 else ("v", (p.row + 1) * self.H)
            out.append(f"box values 0 0 0 0 ; getcell {p.cell.name} {orient} child 0 0 parent {um(p.x)} {um(yy)}")
            out.append(f"identify {p.name} ; select clear")
        for layer in ("nwell", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "locali", "viali", "metal1", "via1",
                      "metal2", "via2", "metal3", "via3", "metal4"):
            for (l, x1, y1, x2, y2) in self.rects:
                if l == layer:
                    out.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)} ; paint {l}")
        out.append(f"box values 0um 0um {um(self.W)} {um(self.HT)}")
        out.append("property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]")
        idx = {p: i + 1 for i, p in enumerate(self.ports)}
        done = set()
        for net, layer, x1, y1, x2, y2 in self.labels:
            out.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)} ; label {net} c {layer}")
            if net in idx and net not in done:
                done.add(net)
                out.append(f"port make {idx[net]} ; port {net} class inout ; port {net} use signal")
        out += ["select top cell", f"save {self.name}", "}", ""]
        return "\n".join(out)


def block_netlist(block: Block, cell_netlists: dict, out: Path) -> Path:
    """The block as a .subckt calling its cells, after the cells' own .subckt netlists (the schematic
    side of the block's LVS); cell_netlists maps a cell name to its netlist file."""
    text = [Path(cell_netlists[c]).read_text() for c in sorted({p.cell.name for p in block.placed})]
    top = [f".subckt {block.name} {' '.join(block.ports)}"]
    for p in block.placed:
        top.append(f"{p.name} {' '.join(p.conn[q] for q in p.cell.ports)} {p.cell.name}")
    top.append(".ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text + top) + "\n")
    return out


def check_block(block: Block, tcl: Path, schematic: Path, work: Path):
    """Draw the block (its Tcl sources the cells' Tcl), full-deck DRC, extract, netgen LVS.
    Returns ({rule: count}, Lvs)."""
    from .layout_flow import netgen_lvs, parse_drc, run_magic
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.mag"):
        f.unlink()
    out = run_magic(f"source {tcl.resolve()}\n{block.name}_draw\nload {block.name}\ndrc_report {block.name}\n"
                    f"extract all\next2spice lvs\next2spice -o {block.name}_lvs.spice\ngds write {block.name}.gds\n"
                    "quit -noprompt\n", work, timeout=600)
    drc = parse_drc(out, block.name)
    lvs = netgen_lvs(work / f"{block.name}_lvs.spice", schematic.resolve(), block.name, work / f"{block.name}_lvs.log")
    return drc, lvs
