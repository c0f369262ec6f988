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
