"""A PNG of a Magic cell with its whole hierarchy, drawn from the .mag files (no GDS reader needed):
every cell's rectangles are flattened through the `use`/`transform` records and rasterised layer by
layer into one image (diffusion, poly, li1, met1..met4, n-well), so even the macro renders quickly.

    python -m sram.layout_image build/macro sram16x16 out.png
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

UNIT = 0.005          # um per internal unit (magscale 1 2 at 0.01 um lambda)
# layer -> (RGB, opacity), drawn in this order
LAYERS = [("nwell", (0.75, 0.75, 1.0), 0.5),
          (("ndiff", "ndiffc", "ntransistor", "nmos", "psubdiff", "psubdiffcont", "ndc"), (0.2, 0.65, 0.25), 0.8),
          (("pdiff", "pdiffc", "ptransistor", "pmos", "nsubdiff", "nsubdiffcont", "pdc"), (0.8, 0.5, 0.15), 0.8),
          (("poly", "polycont", "pc", "ntransistor", "ptransistor", "nmos", "pmos"), (0.85, 0.15, 0.15), 0.7),
          (("locali", "viali"), (0.6, 0.35, 0.85), 0.45),
          (("metal1", "via1"), (0.2, 0.5, 1.0), 0.35),
          (("metal2", "via2"), (1.0, 0.35, 0.75), 0.35),
          (("metal3", "via3"), (0.1, 0.75, 0.75), 0.35),
          (("metal4",), (0.55, 0.55, 0.1), 0.35)]


def read_mag(path: Path):
    rects, uses = [], []
    layer = None
    use = None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            use = None
        elif line.startswith("rect ") and layer:
            rects.append((layer, *map(int, line.split()[1:5])))
        elif line.startswith("use "):
            use = [line.split()[1], None]
            uses.append(use)
        elif line.startswith("transform ") and use is not None:
            use[1] = tuple(map(int, line.split()[1:7]))
    return rects, uses


def flatten(folder: Path, cell: str, tf=(1, 0, 0, 0, 1, 0), out=None, cache=None):
    out = [] if out is None else out
    cache = {} if cache is None else cache
    if cell not in cache:
        cache[cell] = read_mag(folder / f"{cell}.mag")
    rects, uses = cache[cell]
    a, b, c, d, e, f = tf
    for layer, x1, y1, x2, y2 in rects:
        xa, ya = a * x1 + b * y1 + c, d * x1 + e * y1 + f
        xb, yb = a * x2 + b * y2 + c, d * x2 + e * y2 + f
        out.append((layer, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))
    for sub, t2 in uses:
        a2, b2, c2, d2, e2, f2 = t2
        # compose: parent(child(p))
        flatten(folder, sub, (a * a2 + b * d2, a * b2 + b * e2, a * c2 + b * f2 + c,
                              d * a2 + e * d2, d * b2 + e * e2, d * c2 + e * f2 + f), out, cache)
    return out


def render(folder: Path, cell: str, png: Path, title: str, px_um: float = 0.05, max_px: int = 2400) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = {n for names, _, _ in LAYERS for n in ((names,) if isinstance(names, str) else names)}
    rects = [r for r in flatten(Path(folder), cell) if r[0] in drawn]     # not checkpaint etc.
    xs = [r[1] for r in rects] + [r[3] for r in rects]
    ys = [r[2] for r in rects] + [r[4] for r in rects]
    x0, y0, x1, y1 = min(xs), min(ys), max(xs), max(ys)
    scale = max(px_um, (x1 - x0) * UNIT / max_px, (y1 - y0) * UNIT / max_px) / UNIT   # units per pixel
    w, h = int((x1 - x0) / scale) + 1, int((y1 - y0) / scale) + 1
    img = np.ones((h, w, 3))
    by_layer: dict = {}
    for r in rects:
        by_layer.setdefault(r[0], []).append(r)
    for names, rgb, alpha in LAYERS:
        names = (names,) if isinstance(names, str) else names
        mask = np.zeros((h, w), bool)
        for n in names:
            for _, a, b, c, d in by_layer.get(n, []):
                mask[int((b - y0) / scale):int((d - y0) / scale) + 1, int((a - x0) / scale):int((c - x0) / scale) + 1] = True
        img[mask] = img[mask] * (1 - alpha) + np.array(rgb) * alpha
    fw = 11.0
    fig, ax = plt.subplots(figsize=(fw, min(12.0, max(3.0, 1.2 + (fw - 1.5) * h / w))))
    ax.imshow(img[::-1], extent=(x0 * UNIT, x1 * UNIT, y0 * UNIT, y1 * UNIT), interpolation="nearest")
    ax.set_xlim(x0 * UNIT, x1 * UNIT)
    ax.set_ylim(y0 * UNIT, y1 * UNIT)
    ax.set_aspect("equal", adjustable="box")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.set_title(title, fontsize=9)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


if __name__ == "__main__":
    print(render(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), sys.argv[2]))
