# ----------------------------------------------------------------------
# trellis_plot.py  picture of a redundant search
# ----------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from ..core import trellis

BRANCHES_DRAWN = 512


def draw(walk: trellis.Walk, path: Path, title: str = "") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    weights = walk.weights
    figure, axes = pyplot.subplots(figsize=(7.0, 4.5), dpi=120)

    # every branch the search can take, while the tree is small enough to read
    level = [(float(weights[0]), 0)]
    for k, weight in enumerate(weights[1:], start=1):
        if len(level) * 2 > BRANCHES_DRAWN:
            break
        following = []
        for value, _ in level:
            for sign in (1, -1):
                axes.plot([k, k + 1], [value, value + sign * weight], color="0.82", lw=0.8,
                          zorder=1)
                following.append((value + sign * weight, k))
        level = following

    # taken path, settled and as seen by the comparator
    times = [c.step for c in walk.comparisons]
    axes.plot([0] + times, [0.0] + [c.target for c in walk.comparisons], "-o", color="tab:blue",
              lw=1.8, ms=3, label="DAC settled", zorder=3)
    axes.plot(times, [c.seen for c in walk.comparisons], "o", color="tab:red", ms=5,
              label="DAC at the comparison", zorder=4)
    for c in walk.comparisons:
        axes.annotate(str(c.decision), (c.step, c.target), textcoords="offset points",
                      xytext=(4, 4), fontsize=8, color="tab:blue")
    axes.axhline(walk.vin, color="tab:green", ls="--", lw=1.2, label=f"Vin = {walk.vin:g} LSB")

    axes.set_xticks([0] + times)
    axes.set_xticklabels(["0"] + [f"t{t}" for t in times])
    axes.set_ylim(-1, 2 * weights[0] + 1)
    axes.set_ylabel("V_DAC (LSB)")
    axes.set_title(title or f"weights {','.join(map(str, weights))}: code {walk.code}, "
                            f"ideal {walk.ideal}", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, color="0.92", lw=0.6)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path
