"""Plot helpers: headless, byte-stable PNGs for committed datasheets."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")


def save_figure(fig, path: Path) -> Path:
    import matplotlib.pyplot as plt

    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    # no software/date stamp, so a rerun does not dirty the committed file
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)
    return path


def grouped_bars(ax, groups: list[str], series: dict, width: float | None = None) -> None:
    """One group of bars per x label (e.g. a corner), one bar per series in each group; series maps a legend label
    to {group: value} (a group without a value gets no bar)."""
    w = width or 0.8 / max(len(series), 1)
    for j, (label, vals) in enumerate(series.items()):
        xs = [k for k, g in enumerate(groups) if g in vals]
        ax.bar([k + (j - (len(series) - 1) / 2) * w for k in xs], [vals[groups[k]] for k in xs], w, label=label)
    ax.set_xticks(range(len(groups)))
    ax.set_xticklabels(groups)
