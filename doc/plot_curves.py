"""Datasheet curves of pa60 from one sign-off run: python3 doc/plot_curves.py [RUN] [--label TEXT]"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pa60 import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TRIM_CORNERS = ["tt", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_STYLE = {"color": "dimgrey", "linestyle": ":", "linewidth": 1.6, "zorder": 5}
F0_GHZ = 60
PSRR_MHZ = 10
CODES = 32


class CurveError(RuntimeError):
    pass


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "pa60.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def corner_folder(run, bench, corner):
    """A corner's run folder, also when the run was made with --at (tt_temp_27.0_vdd_1.2)."""
    found = [path for path in sorted((run / bench).glob(f"{corner}*")) if path.is_dir()
             and "_sample_" not in path.name
             and (path.name == corner or path.name.startswith((f"{corner}_temp_", f"{corner}_vdd_")))]
    if run / bench / corner in found:
        return run / bench / corner
    if len(found) != 1:
        raise CurveError(f"{run / bench}: expected one folder of corner {corner}, found {len(found)}")
    return found[0]


def columns(path, count, rows=None):
    """A wrdata table as an array, checked for its shape and for values that are not finite."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error
    if table.shape[1] != count or len(table) < 3 or (rows is not None and len(table) != rows):
        raise CurveError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"expected {rows or 'at least 3'} of {count}")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: values that are not finite")
    return table


def scale(path, table):
    """The shared x column of a wrdata table, which writes it once for every vector."""
    x = table[:, 0]
    if any(not np.allclose(table[:, index], x) for index in range(0, table.shape[1], 2)):
        raise CurveError(f"{path}: the vectors do not share one scale")
    if not np.all(np.diff(x) > 0):
        raise CurveError(f"{path}: the scale does not rise")
    return x


def sparam(run, corner):
    path = corner_folder(run, "sparam", corner) / "sparam.txt"
    table = columns(path, 6)
    return scale(path, table) / 1e9, table[:, 1], table[:, 3], table[:, 5]


def sweep(run, corner):
    path = corner_folder(run, "p1db", corner) / "sweep.csv"
    names = ("pin_dbm", "pout_dbm", "pdc_mw", "converged")
    try:
        with open(path) as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise CurveError(f"{path}: no column {', '.join(missing)}")
        table = {name: np.array([float(row[name]) for row in rows]) for name in names}
        pin, p1db = measure.compression(table["pin_dbm"], table["pout_dbm"])
        table["pae_pct"] = measure.pae_pct(table["pin_dbm"], table["pout_dbm"], table["pdc_mw"] * 1e-3)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error
    table["p1db"] = (pin, p1db)
    return table


def psrr(run, corner):
    path = corner_folder(run, "psrr", corner) / "psrr.txt"
    table = columns(path, 4)
    return scale(path, table) / 1e6, np.minimum(table[:, 1], table[:, 3])


def iq_code(run, corner):
    path = corner_folder(run, "iq_code", corner) / "iq_code.txt"
    table = columns(path, 2, CODES)
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise CurveError(f"{path}: the codes are not 0 to {CODES - 1}")
    return table[:, 1]


def limit_mark(axes, x0, x1, y, text, above=True, left=False):
    axes.plot([x0, x1], [y, y], **LIMIT_STYLE)
    axes.annotate(text, (x0 if left else x1, y), xytext=(0 if left else 3, 3 if above else -10),
                  textcoords="offset points", fontsize=7, color="dimgrey")


def finish(figure, axes_list, label, path):
    for axes in axes_list:
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    if label:
        figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_sparam(sparams, rows, label, out):
    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    for corner in CORNERS:
        ghz, s21, s11, _ = sparams[corner]
        axes.plot(ghz, s21, color=COLOURS[corner], linewidth=1, label=corner)
        axes.plot(ghz, s11, color=COLOURS[corner], linewidth=1, linestyle="--")

    axes.axvline(F0_GHZ, color="grey", linewidth=0.6)
    limit_mark(axes, 50, 70, rows["s21"]["min"], f"S21 at least {rows['s21']['min']:g} dB")
    limit_mark(axes, 50, 70, rows["s11"]["max"], f"S11 at most {rows['s11']['max']:g} dB", above=False)
    axes.set_xlim(0, 110)
    axes.set_ylim(-40, 15)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("S21 solid, S11 dashed (dB)", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    finish(figure, [axes], label, out / "pa60_sparam.png")


def plot_rollett_k(sparams, rows, label, out):
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        ghz, _, _, k = sparams[corner]
        axes.plot(ghz, k, color=COLOURS[corner], linewidth=1, label=corner)

    axes.axvline(F0_GHZ, color="grey", linewidth=0.6)
    limit_mark(axes, 1, 110, rows["k_min"]["min"], f"K above {rows['k_min']['min']:g}", left=True)
    axes.set_yscale("log")
    axes.set_xlim(0, 110)
    axes.set_ylim(0.8, 500)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("Rollett K", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper right")
    finish(figure, [axes], label, out / "pa60_rollett_k.png")


def plot_power(sweeps, rows, label, out):
    figure, (power, gain, pae) = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    for corner in CORNERS:
        table = sweeps[corner]
        pin, colour = table["pin_dbm"], COLOURS[corner]
        style = {"color": colour, "linewidth": 1, "marker": "o", "markersize": 2.5}
        power.plot(pin, table["pout_dbm"], label=corner, **style)
        gain.plot(pin, table["pout_dbm"] - pin, **style)
        pae.plot(pin, table["pae_pct"], **style)

        # P1dB on each curve, and levels whose slow states did not settle
        power.plot(*table["p1db"], marker="D", markersize=7, markerfacecolor="none", markeredgewidth=1.2,
                   color=colour, zorder=6)
        open_levels = table["converged"] == 0
        for axes, values in ((power, table["pout_dbm"]), (gain, table["pout_dbm"] - pin), (pae, table["pae_pct"])):
            axes.plot(pin[open_levels], values[open_levels], "x", color=colour, markersize=6)

    limit_mark(power, -20, 10, rows["p1db"]["min"], f"P1dB at least {rows['p1db']['min']:+g} dBm", left=True)
    limit_mark(power, -20, 10, rows["psat"]["min"], f"Psat {rows['psat']['min']:+g} dBm (stretch)", left=True)
    limit_mark(pae, -20, 10, rows["pae_peak"]["min"], f"peak PAE {rows['pae_peak']['min']:g} % (stretch)",
               left=True)
    power.set_ylabel("output power (dBm)", fontsize=9)
    gain.set_ylabel("gain (dB)", fontsize=9)
    pae.set_ylabel("PAE (%)", fontsize=9)
    for axes in (power, gain, pae):
        axes.set_xlabel("available input power (dBm)", fontsize=9)
        axes.set_xlim(-21, 13)
    handles, names = power.get_legend_handles_labels()
    handles += [Line2D([], [], color="grey", marker="D", markerfacecolor="none", linestyle=""),
                Line2D([], [], color="grey", marker="x", linestyle="")]
    names += ["P1dB", "not settled"]
    power.legend(handles, names, fontsize=7, loc="lower right")
    finish(figure, [power, gain, pae], label, out / "pa60_power.png")


def plot_psrr(rejections, rows, label, out):
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        mhz, rejection = rejections[corner]
        axes.plot(mhz, rejection, color=COLOURS[corner], linewidth=1, label=corner)

    axes.axvline(PSRR_MHZ, color="grey", linewidth=0.6)
    limit_mark(axes, 7, 14, rows["psrr"]["min"], f"at least {rows['psrr']['min']:g} dB at {PSRR_MHZ} MHz",
               above=False)
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100], ["1", "2", "5", "10", "20", "50", "100"])
    axes.set_xlabel("frequency (MHz)", fontsize=9)
    axes.set_ylabel("rejection, VDD to base (dB)", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper left")
    finish(figure, [axes], label, out / "pa60_psrr.png")


def plot_iq_code(currents, rows, label, out):
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    low, high = rows["iq_trimmed"]["min"], rows["iq_trimmed"]["max"]
    axes.axhspan(low, high, color="grey", alpha=0.15, linewidth=0)
    axes.annotate(f"after trim: {low:g} to {high:g} mA", (0, high), xytext=(2, 2), textcoords="offset points",
                  fontsize=7, color="dimgrey")
    for corner in TRIM_CORNERS:
        axes.plot(np.arange(CODES), currents[corner], color=COLOURS[corner], linewidth=1, marker="o", markersize=2.5,
                  label=f"{corner.split('_')[0]} process")

    axes.axvline(16, color="grey", linewidth=0.6)
    axes.annotate("mid-scale", (16, 1), xycoords=("data", "axes fraction"), xytext=(3, -10),
                  textcoords="offset points", fontsize=7, color="dimgrey")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("trim code, TRIM[4:0]", fontsize=9)
    axes.set_ylabel("quiescent current (mA)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, [axes], label, out / "pa60_iq_code.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="pa60 datasheet curves")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "pa60" / "spec",
                        help="spec folder of a signoff run or sim, holding BENCH/CORNER")
    parser.add_argument("--psrr", type=Path, help="spec folder of the psrr bench, if not the run's")
    parser.add_argument("--iq-code", type=Path, default=ROOT / "build" / "curves" / "iq_code" / "spec",
                        help="spec folder of the iq_code bench")
    parser.add_argument("--label", default="", help="run named in each plot's title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)

    # every file is read before any plot is drawn, so a bad run leaves doc/ as it was
    try:
        sparams = {corner: sparam(options.run, corner) for corner in CORNERS}
        sweeps = {corner: sweep(options.run, corner) for corner in CORNERS}
        rejections = {corner: psrr(options.psrr or options.run, corner) for corner in CORNERS}
        currents = {corner: iq_code(options.iq_code, corner) for corner in TRIM_CORNERS}
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    rows = limits()
    options.out.mkdir(parents=True, exist_ok=True)
    plot_sparam(sparams, rows, options.label, options.out)
    plot_rollett_k(sparams, rows, options.label, options.out)
    plot_power(sweeps, rows, options.label, options.out)
    plot_psrr(rejections, rows, options.label, options.out)
    plot_iq_code(currents, rows, options.label, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
