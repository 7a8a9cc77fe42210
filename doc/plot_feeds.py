"""doc/pa60_feeds.png from make feed-sweep: python3 doc/plot_feeds.py build/feed_sweep"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FEEDS = {"b": ("base", "xlb_a"), "c": ("collector", "xlc_a"), "e": ("emitter", "xle_a")}
LIMIT_STYLE = {"color": "dimgrey", "linestyle": ":", "linewidth": 1.6}


class SweepError(RuntimeError):
    pass


def computed_feeds(core):
    """Each feed's inductance in pH as pa60_core gives it."""
    text = Path(core).read_text()
    found = {}
    for feed, (_, name) in FEEDS.items():
        match = re.search(rf"(?m)^{name}\s.*\bl={{?([\d.]+)p\b", text)
        if not match:
            raise SweepError(f"{core} gives no value in pH for {name}")
        found[feed] = float(match[1])
    return found


def sweep(folder, feed, row, corner):
    """(scale, value) pairs of one row at one corner from a sweep of one feed."""
    path = Path(folder) / feed / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise SweepError(f"{path}: {error}") from error
    points = []
    for entry in rows:
        where = entry["where"].split()
        if entry["row"] != row or where[0] != corner:
            continue
        scales = dict(item.split("=") for item in where[1:])
        others = [float(scales[f"feed_{other}"]) for other in FEEDS if other != feed]
        if others != [1.0, 1.0]:
            raise SweepError(f"{path}: {entry['where']} moves another feed")
        points.append((float(scales[f"feed_{feed}"]), float(entry["value"])))
    if len(points) < 5:
        raise SweepError(f"{path}: {len(points)} points of {row} at {corner}")
    return sorted(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--core", default=str(ROOT / "spice" / "pa60_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "pa60_feeds.png"))
    options = parser.parse_args(argv)

    values = computed_feeds(options.core)
    figure, (gain, stability) = plt.subplots(1, 2, figsize=(10, 4))
    for feed, (label, _) in FEEDS.items():
        points = sweep(options.folder, feed, "s21_feeds", "ss_hot")
        gain.plot([scale for scale, _ in points], [value for _, value in points], marker="o",
                  label=f"{label} ({values[feed]:g} pH)")
        points = sweep(options.folder, feed, "k_feeds", "ff_cold")
        stability.plot([scale for scale, _ in points], [value for _, value in points], marker="o",
                       label=f"{label} ({values[feed]:g} pH)")

    gain.axhline(7, **LIMIT_STYLE)
    stability.axhline(1, **LIMIT_STYLE)
    for axes in (gain, stability):
        axes.axvspan(0.7, 1.3, color="0.92", zorder=0)
        axes.set_xscale("log")
        axes.set_xticks([0.5, 0.7, 1, 1.3, 2])
        axes.set_xticklabels(["0.5", "0.7", "1", "1.3", "2"])
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.set_xlabel("feed inductance / computed value")
        axes.grid(True, which="major", alpha=0.3)
        axes.legend(fontsize=8)
    gain.set_ylabel("S21 at 60 GHz, ss_hot (dB)")
    stability.set_ylabel("Rollett K, lowest from 1 to 110 GHz, ff_cold")
    figure.suptitle("pa60 against each feed inductance, the others at their computed values (extracted)")
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"plot_feeds: {error}", file=sys.stderr)
        sys.exit(1)
