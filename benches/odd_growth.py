"""Growth of the odd mode after opposite kicks into the bases, from the oddmode benches' records.

Usage: odd_growth.py [CASE ...], the cases idle and drive by default.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60 import measure, spice  # noqa: E402

F0 = 60e9
KICK_S = 100e-12
WINDOW_S = 250e-12
WINDOWS = 8

# ten times the deck's reltol on the largest collector voltage: below that a difference is the
# simulator's error, not a mode
FLOOR_RELTOL = 10 * 1e-4


def main(cases):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    figures = {}
    for case in cases or ["idle", "drive"]:
        if case not in ("idle", "drive"):
            raise ValueError(f"unknown case {case}")
        data = spice.table(folder / f"odd_{case}.txt", ["coll_a", "coll_b"])
        difference = data["coll_a"] - data["coll_b"]
        if case == "drive":
            # Take out what repeats with the carrier, which the integrator leaves in the
            # difference of two driven units, so that only a free odd mode is judged.
            difference = measure.free_part(data["time"], difference, F0)
        peaks = measure.window_peaks(data["time"], difference, KICK_S, WINDOW_S, WINDOWS)
        floor = FLOOR_RELTOL * max(abs(data["coll_a"]).max(), abs(data["coll_b"]).max())
        figures[case] = measure.growth(peaks, floor)
        print(f"odd_floor_{case}_v = {floor:.4g}")
        print(f"odd_first_{case}_v = {peaks[0]:.4g}")
        print(f"odd_last_{case}_v = {peaks[-1]:.4g}")
        print(f"odd_growth_{case} = {figures[case]:.4g}")
    print(f"odd_growth = {measure.worst_growth(figures.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
