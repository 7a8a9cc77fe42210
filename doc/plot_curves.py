"""Plots S-parameters and the power sweep of the last `signoff run` into doc/pa60_curves.png."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pa60" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)

    for corner in CORNERS:
        rows = np.loadtxt(RUN / "sparam" / corner / "sparam.txt", ndmin=2)
        ghz = rows[:, 0] / 1e9
        line, = left.plot(ghz, rows[:, 1], label=corner)
        left.plot(ghz, rows[:, 3], "--", color=line.get_color())

        with open(RUN / "p1db" / corner / "sweep.csv") as table:
            sweep = list(csv.DictReader(table))
        pin = [float(row["pin_dbm"]) for row in sweep]
        pout = [float(row["pout_dbm"]) for row in sweep]
        right.plot(pin, pout, "o-", markersize=3, color=line.get_color(), label=corner)

    left.axvline(60, color="grey", linewidth=0.5)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("S21 solid, S11 dashed (dB)")
    left.set_ylim(-40, 15)
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("output power at 60 GHz (dBm)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)

    figure.suptitle("pa60 schematic, signoff run of every corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "pa60_curves.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
