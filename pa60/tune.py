"""Line tuning of pa60_core over the corners, the crossings and the feed window.

The search takes the sparam decks that `signoff sim` leaves for each corner, rewrites the lines,
cold-end capacitors, feeds and trim pins in them, and runs them in ngspice. A Nelder-Mead search
over the tuned parameters maximises the smallest margin of all the figures in TARGETS, scaled so
that one unit of margin means the same in each. `make tune` runs it; --write puts the values it
chose into spice/pa60_core.spice.
"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

FIGURES = ["s21_db", "s11_db", "k_min", "mu_min", "mu_min_above_10ghz"]

# tuned parameters: instance (both units), parameter, lower and upper bound
TUNED = [
    ("xline_in", "z0", 12.0, 60.0),
    ("xline_in", "len", 200e-6, 1200e-6),
    ("xstub", "z0", 40.0, 110.0),
    ("xstub", "len", 200e-6, 1400e-6),
    ("xchoke", "z0", 20.0, 90.0),
    ("xchoke", "len", 60e-6, 600e-6),
    ("xcold", "w", 20e-6, 70e-6),
    ("xline_out", "z0", 20.0, 80.0),
    ("xline_out", "len", 150e-6, 1000e-6),
]

# With --unit the ballast bypass of pa_unit is tuned too, by rewriting the size of its cap_rfcmim
# devices in the extracted unit; the layout and schematic then take the value by hand.
BYPASS = ("xunit", "bypass", 6e-6, 16e-6)

# Each check is (figure, limit, scale, sense): its margin is (value - limit)/scale for a floor
# and (limit - value)/scale for a ceiling, so that 1 dB of S21 weighs as 3 dB of S11 and 0.1 of K.
NOMINAL = [("s21_db", 8.0, 1.0, "min"), ("s11_db", -12.0, 3.0, "max"), ("k_min", 1.1, 0.1, "min"),
           ("mu_min_above_10ghz", 1.03, 0.1, "min")]
CROSSING = [("s21_db", 7.5, 1.0, "min"), ("s11_db", -10.0, 3.0, "max"), ("k_min", 1.05, 0.1, "min"),
            ("mu_min_above_10ghz", 1.02, 0.1, "min")]
WINDOW = [("s21_db", 7.0, 1.0, "min"), ("s11_db", -7.5, 3.0, "max"), ("k_min", 1.02, 0.1, "min"),
          ("mu_min_above_10ghz", 1.01, 0.1, "min")]

# TopMetal2 microstrip over Metal1: height and oxide permittivity for the width of a given z0
HEIGHT_UM = 9.77
PERMITTIVITY = 4.1

# With --load-aim the search also holds the parallel load resistance at the unit's collector at
# 60 GHz, as 10 log10(R/aim) in margin units. A higher load did not raise P1dB at ss_cold, where
# the compression comes from the input (design notes, P1dB margin), so the default leaves it out.
FREQUENCY = 60e9
EFFECTIVE_PERMITTIVITY = 3.2
PORT_LOAD_OHM = 100.0


class TuneError(RuntimeError):
    pass


def microstrip_z0(width_um, height_um=HEIGHT_UM, permittivity=PERMITTIVITY):
    """Hammerstad's characteristic impedance of a microstrip of zero thickness."""
    ratio = width_um / height_um
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 / math.sqrt(1 + 12 / ratio)
    if ratio < 1:
        return 60 / math.sqrt(effective) * math.log(8 / ratio + ratio / 4)
    return 376.73 / math.sqrt(effective) / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def microstrip_width(z0, height_um=HEIGHT_UM, permittivity=PERMITTIVITY):
    """Width in um of the microstrip of impedance z0, by bisection on the log of the width."""
    low, high = math.log(0.5), math.log(500.0)
    if not microstrip_z0(math.exp(high)) < z0 < microstrip_z0(math.exp(low)):
        raise TuneError(f"no TopMetal2 width from 0.5 to 500 um gives {z0} ohm")
    for _ in range(60):
        middle = (low + high) / 2
        if microstrip_z0(math.exp(middle), height_um, permittivity) > z0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def _section(impedance, admittance):
    return np.array([[1, impedance], [0, 1]]) @ np.array([[1, 0], [admittance, 1]])


def line_abcd(z0, length, frequency=FREQUENCY, eeff=EFFECTIVE_PERMITTIVITY):
    """ABCD matrix of spice/line.spice's ten lumped sections, Q of 15 at 60 GHz and above a few GHz."""
    omega = 2 * math.pi * frequency
    inductance = length / 10 * z0 * math.sqrt(eeff) / 2.99792458e8
    capacitance = length / 10 * math.sqrt(eeff) / (z0 * 2.99792458e8)
    series = 1j * omega * inductance + 2 * math.pi * FREQUENCY * inductance / 15 * math.sqrt(frequency / FREQUENCY)
    return np.linalg.matrix_power(_section(series, 1j * omega * capacitance), 10)


def _into(abcd, load):
    return (abcd[0, 0] * load + abcd[0, 1]) / (abcd[1, 0] * load + abcd[1, 1])


def collector_load(choke, output, feed_l, feed_r, frequency=FREQUENCY):
    """Impedance at the unit's collector in the even mode: the collector feed, then the choke
    (shorted at its cold end) beside the output line into twice the port's 50 ohm."""
    omega = 2 * math.pi * frequency
    choke_z = _into(line_abcd(choke["z0"], choke["len"], frequency), 0.0)
    output_z = _into(line_abcd(output["z0"], output["len"], frequency), PORT_LOAD_OHM)
    return feed_r + 1j * omega * feed_l + 1 / (1 / choke_z + 1 / output_z)


def parallel_resistance(impedance):
    return 1 / (1 / impedance).real


def collector_feed(core_text):
    """Inductance and 60 GHz resistance of the collector feed in pa60_core."""
    match = re.search(r"(?m)^xlc_a\s.*\bl=\{?([\d.e+-]+[fpnum]?)\S*\s+r60=(\S+)", core_text)
    if not match:
        raise TuneError("pa60_core has no collector feed xlc_a with l and r60")
    return _number(match[1]), _number(match[2])


def line_values(values, tuned=TUNED):
    """Instance lines' settings from a parameter vector: z0, len and the width that follows from z0."""
    settings = {}
    for (instance, name, _, _), value in zip(tuned, values):
        settings.setdefault(instance, {})[name] = value
    for instance, setting in settings.items():
        if "z0" in setting:
            setting["w"] = microstrip_width(setting["z0"]) * 1e-6
    return settings


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise TuneError(f"{text!r} is not a SPICE number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def _format(value, unit):
    return f"{value / {'u': 1e-6, 'p': 1e-12}[unit]:.4g}{unit}" if unit else f"{value:.4g}"


def rewrite(text, settings, feeds=(1.0, 1.0, 1.0), code=None):
    """A deck with the lines and cold-end capacitors set, the feeds scaled and the trim pins at a code."""
    lines = {name: setting for name, setting in settings.items() if name != "xunit"}

    def instance(match):
        name, unit_letter, rest = match[1], match[2], match[3]
        setting = lines.get(name)
        if not setting:
            return match[0]
        for key, value in setting.items():
            unit = "u" if key in ("len", "w", "l") else ""
            rest, count = re.subn(rf"\b{key}=\S+", f"{key}={_format(value, unit)}", rest)
            if key == "w" and name == "xcold":
                rest = re.sub(r"\bl=\S+", f"l={_format(value, 'u')}", rest)
            if not count:
                raise TuneError(f"{name}_{unit_letter} has no {key}")
        return f"{name}_{unit_letter}{rest}"

    text, count = re.subn(r"(?m)^(x\w+?)_([ab])(\s.*)$", instance, text)
    for name in lines:
        if len(re.findall(rf"(?m)^{name}_[ab]\s", text)) != 2:
            raise TuneError(f"the deck does not hold {name}_a and {name}_b")

    text, count = re.subn(r"(?m)^\.param feed_scale_b=\S+ feed_scale_c=\S+ feed_scale_e=\S+$",
                          ".param feed_scale_b={:g} feed_scale_c={:g} feed_scale_e={:g}".format(*feeds), text)
    if count != 1:
        raise TuneError("the deck holds no line of feed scales")

    if code is not None:
        for bit in range(5):
            level = "{vdd}" if code >> bit & 1 else "0"
            text, count = re.subn(rf"(?m)^vtrim{bit} trim{bit} 0 \S+$", f"vtrim{bit} trim{bit} 0 {level}", text)
            if count != 1:
                raise TuneError(f"the deck has no trim source vtrim{bit}")
    return text


def rewrite_cells(text, settings):
    """The cells' netlist with the unit's ballast bypass resized, where the settings ask for it."""
    bypass = settings.get("xunit", {}).get("bypass")
    if bypass is None:
        return text

    def unit(match):
        body, count = re.subn(r"cap_rfcmim l=\S+ w=\S+", f"cap_rfcmim l={_format(bypass, 'u')} w={_format(bypass, 'u')}",
                              match[0])
        if count != 4:
            raise TuneError(f"pa_unit holds {count} bypass capacitors, not 4")
        return body

    text, count = re.subn(r"(?ms)^\.subckt pa_unit .*?^\.ends", unit, text)
    if count != 1:
        raise TuneError("the cells' netlist holds no pa_unit")
    return text


def figures(log):
    """The bench's figures from an ngspice log; a figure that is missing or not finite is NaN."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in FIGURES:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    failed = re.search(r"(?im)^\s*error\b|could not be simulated|timestep too small", log)
    return {name: (math.nan if failed else found.get(name, math.nan)) for name in FIGURES}


def binding(result, checks):
    """Smallest scaled margin of one run's figures and the figure that sets it; a missing figure
    counts as a deep miss."""
    worst, name_worst = math.inf, None
    for name, limit, scale, sense in checks:
        value = result[name]
        if not math.isfinite(value):
            return -10.0, name
        value = ((value - limit) if sense == "min" else (limit - value)) / scale
        if value < worst:
            worst, name_worst = value, name
    return worst, name_worst


def margin(result, checks):
    return binding(result, checks)[0]


class Runner:
    """Runs rewritten decks of each corner in its own folder, several at a time."""

    def __init__(self, decks, jobs, folder):
        self.decks = decks
        self.jobs = jobs
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.cells = {corner: (deck.parent / "cells.spice").read_text() for corner, deck in decks.items()}
        init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
        init += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def _one(self, job):
        corner, text, cells = job
        with tempfile.TemporaryDirectory(dir=self.folder) as work:
            deck = Path(work) / "run.sp"
            deck.write_text(text)
            (Path(work) / "cells.spice").write_text(cells)
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2")
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                                  env=environment, timeout=300)
            return figures(done.stdout + done.stderr)

    def run(self, jobs):
        self.count += len(jobs)
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(self._one, jobs))


def window_points(low=0.7, high=1.3):
    return list(itertools.product((low, high), repeat=3))


def load_margin(settings, feed, aim):
    resistance = parallel_resistance(collector_load(settings["xchoke"], settings["xline_out"], *feed))
    return 10 * math.log10(resistance / aim), resistance


def evaluate(runner, texts, values, plan, tuned=TUNED, load=None):
    """Figures of every run of the plan for one parameter vector, and the smallest margin. load is
    (collector feed, aim in ohm) or None."""
    settings = line_values(values, tuned)
    cells = {corner: rewrite_cells(runner.cells[corner], settings) for corner in {step[0] for step in plan}}
    jobs, keys = [], []
    for corner, feeds, code, checks in plan:
        jobs.append((corner, rewrite(texts[corner], settings, feeds, code), cells[corner]))
        keys.append((corner, feeds, code, checks))
    results = runner.run(jobs)
    margins = [binding(result, key[3]) + (key,) for result, key in zip(results, keys)]
    worst = min(margins, key=lambda entry: entry[0])
    where = f"{worst[1]} at {worst[2][0]}, feeds {worst[2][1]}, code {worst[2][2] if worst[2][2] is not None else 16}"
    if load is not None:
        value, resistance = load_margin(settings, *load)
        if value < worst[0]:
            return value, list(zip(keys, results)), f"collector load {resistance:.1f} ohm"
    return worst[0], list(zip(keys, results)), where


def nelder_mead(function, start, steps, evaluations):
    """Maximises function over the unit cube, from start with the given initial steps."""
    dimension = len(start)
    points = [np.clip(start, 0, 1)]
    for index in range(dimension):
        point = start.copy()
        point[index] = point[index] + steps[index] if point[index] + steps[index] <= 1 else point[index] - steps[index]
        points.append(np.clip(point, 0, 1))
    scores = [function(point) for point in points]
    used = len(points)
    while used < evaluations:
        order = np.argsort(scores)[::-1]
        points = [points[index] for index in order]
        scores = [scores[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = np.clip(centre + (centre - points[-1]), 0, 1)
        score = function(reflected)
        used += 1
        if score > scores[0]:
            expanded = np.clip(centre + 2 * (centre - points[-1]), 0, 1)
            expanded_score = function(expanded)
            used += 1
            points[-1], scores[-1] = (expanded, expanded_score) if expanded_score > score else (reflected, score)
        elif score > scores[-2]:
            points[-1], scores[-1] = reflected, score
        else:
            contracted = np.clip(centre + 0.5 * (points[-1] - centre), 0, 1)
            contracted_score = function(contracted)
            used += 1
            if contracted_score > scores[-1]:
                points[-1], scores[-1] = contracted, contracted_score
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    scores[index] = function(points[index])
                    used += 1
    best = int(np.argmax(scores))
    return points[best], scores[best]


def current_values(core_text, cells_text=None, tuned=TUNED):
    """The tuned parameters' present values in pa60_core, and the bypass in the extracted unit."""
    values = []
    for instance, name, _, _ in tuned:
        if (instance, name) == BYPASS[:2]:
            unit = re.search(r"(?ms)^\.subckt pa_unit .*?^\.ends", cells_text or "")
            sizes = set(re.findall(r"cap_rfcmim l=(\S+) w=\S+", unit[0])) if unit else set()
            if len(sizes) != 1:
                raise TuneError("the extracted unit holds no single bypass size")
            values.append(_number(sizes.pop()))
            continue
        match = re.search(rf"(?m)^{instance}_a\s.*\b{name}=(\S+)", core_text)
        if not match:
            raise TuneError(f"spice/pa60_core.spice has no {name} on {instance}_a")
        values.append(_number(match[1]))
    return np.array(values)


def write_core(path, values, tuned=TUNED):
    """pa60_core.spice with the chosen values on both units' instances."""
    text = Path(path).read_text()
    settings = line_values(values, tuned)
    settings.pop("xunit", None)
    for instance, setting in settings.items():
        for unit in "ab":
            match = re.search(rf"(?m)^{instance}_{unit}\s.*$", text)
            if not match:
                raise TuneError(f"{path} has no {instance}_{unit}")
            line = match[0]
            for key, value in setting.items():
                unit_suffix = "u" if key in ("len", "w", "l") else ""
                line = re.sub(rf"\b{key}=\S+", f"{key}={_format(value, unit_suffix)}", line)
                if instance == "xcold" and key == "w":
                    line = re.sub(r"\bl=\S+", f"l={_format(value, 'u')}", line)
            text = text.replace(match[0], line)
    Path(path).write_text(text)


def decks_in(folder):
    """run.sp of each corner in a signoff sim output folder of the sparam bench, samples left out."""
    found = {}
    for deck in sorted(Path(folder).resolve().glob("*/run.sp")):
        if "_sample_" not in deck.parent.name:
            found[deck.parent.name] = deck
    if not found:
        raise TuneError(f"{folder} holds no sparam decks")
    return found


def report(rows):
    print(f"{'corner':<22} {'feeds b c e':<16} {'code':>4} {'S21 dB':>7} {'S11 dB':>7} {'K min':>6} "
          f"{'mu >10G':>7} {'margin':>7}")
    for (corner, feeds, code, checks), result in rows:
        print(f"{corner:<22} {' '.join(f'{scale:g}' for scale in feeds):<16} {code if code is not None else 16:>4} "
              f"{result['s21_db']:>7.2f} {result['s11_db']:>7.2f} {result['k_min']:>6.3f} "
              f"{result['mu_min_above_10ghz']:>7.3f} {margin(result, checks):>7.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", help="signoff sim output folder of sparam at the five corners (spec/sparam)")
    parser.add_argument("--crossings", help="the same for the crossings")
    parser.add_argument("--core", default="spice/pa60_core.spice")
    parser.add_argument("--evaluations", type=int, default=150, help="number of parameter vectors tried")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "4")))
    parser.add_argument("--window-corners", default="ss_hot,ff_cold",
                        help="corners at which every feed combination is run in the search")
    parser.add_argument("--window-codes", default="0",
                        help="trim codes of the window runs at ff_cold")
    parser.add_argument("--work", default="build/tune/runs")
    parser.add_argument("--unit", action="store_true", help="tune the unit's ballast bypass as well")
    parser.add_argument("--write", action="store_true", help="put the chosen line values into the core netlist")
    parser.add_argument("--window-raise", type=float, default=0.0,
                        help="raise the aims of K and mu in the feed window by this, to keep the rows above 1")
    parser.add_argument("--load-aim", type=float,
                        help="hold the collector's parallel load resistance at 60 GHz above this, in ohm")
    options = parser.parse_args(argv)

    decks = decks_in(options.corners)
    if options.crossings:
        decks.update(decks_in(options.crossings))
    texts = {corner: deck.read_text() for corner, deck in decks.items()}
    runner = Runner(decks, options.jobs, options.work)
    crossings = set(decks_in(options.crossings)) if options.crossings else set()

    window = [(name, limit + (options.window_raise if name in ("k_min", "mu_min_above_10ghz") else 0), scale, sense)
              for name, limit, scale, sense in WINDOW]
    plan = []
    for corner in decks:
        plan.append((corner, (1.0, 1.0, 1.0), None, CROSSING if corner in crossings else NOMINAL))
    for corner in options.window_corners.split(","):
        if corner not in decks:
            raise TuneError(f"no deck for window corner {corner}")
        codes = [int(code) for code in options.window_codes.split(",")] if corner.startswith("ff") else [None]
        for feeds in window_points():
            for code in codes:
                plan.append((corner, feeds, code, window))

    tuned = TUNED + [BYPASS] if options.unit else TUNED
    low = np.array([entry[2] for entry in tuned])
    high = np.array([entry[3] for entry in tuned])
    start = current_values(Path(options.core).read_text(), runner.cells[plan[0][0]], tuned)
    if np.any(start < low) or np.any(start > high):
        raise TuneError("a present value lies outside its bounds")
    core_text = Path(options.core).read_text()
    load = (collector_feed(core_text), options.load_aim) if options.load_aim else None
    cache = {}

    best = [-math.inf]

    def score(point):
        key = tuple(np.round(point, 6))
        if key not in cache:
            cache[key], _, where = evaluate(runner, texts, low + point * (high - low), plan, tuned, load)
            note = f", best so far, set by {where}" if cache[key] > best[0] else ""
            best[0] = max(best[0], cache[key])
            print(f"  try {len(cache):4d}: margin {cache[key]:7.3f}{note}", flush=True)
        return cache[key]

    print(f"{len(plan)} runs a try, {options.evaluations} tries, {options.jobs} at a time")
    before, rows, where = evaluate(runner, texts, start, plan, tuned, load)
    print(f"present values: smallest margin {before:.3f}, set by {where}")
    best, best_score = nelder_mead(score, (start - low) / (high - low), np.full(len(start), 0.08),
                                   options.evaluations)
    values = low + best * (high - low)
    if best_score < before:
        values, best_score = start, before

    final, rows, where = evaluate(runner, texts, values, plan, tuned, load)
    print(f"\nchosen after {runner.count} runs: smallest margin {final:.3f}, set by {where} "
          f"(present values {before:.3f})")
    for instance, setting in line_values(values, tuned).items():
        print(f"{instance:<10} " + " ".join(f"{key}={_format(value, 'u' if key in ('len', 'w', 'bypass') else '')}"
                                            for key, value in setting.items()))
    report(rows)
    settings = line_values(values, tuned)
    resistance = parallel_resistance(collector_load(settings["xchoke"], settings["xline_out"],
                                                    *collector_feed(core_text)))
    print(f"collector load at 60 GHz: {resistance:.1f} ohm in parallel")
    if options.write:
        write_core(options.core, values, tuned)
        print(f"written to {options.core}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
