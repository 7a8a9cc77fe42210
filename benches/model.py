"""pa60's behavioural model fitted at one corner from short runs of the transistors, and its figures."""

import math
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60 import bench, measure, spice, steady  # noqa: E402
from pa60.drive import CODE, Circuit, quiescent, run_level, settle  # noqa: E402
from pa60.model import Model, fit_phase, fit_rapp, fit_saturation_slope, saturation_share  # noqa: E402

SMALL_DBM = -20.0
FIT_DBM = [2.0, 8.0]
CHECK_DBM = 5.0
MAX_RUNS = 8

SUPPLY_STEP_V = 20e-3
BASE_STEP_V = 2e-3
SAT_BASE_STEP_V = 5e-3
RIPPLE_HZ = 10e6
RIPPLE_PEAK_V = 10e-3

# The held deck pins the filter nodes through 1 uH, which holds their DC and leaves them free
# at 60 GHz, where the stub's own cold-end capacitor grounds them.
HOLD_HENRY = 1e-6


def small_signal(settings, folder, filter_v):
    """S21 at 60 GHz, the supply's reach into the bases, and the gain's sensitivities."""
    vdd = settings["vdd"]
    base = "(v(xpa.xcore.base_a) + v(xpa.xcore.base_b)) / 2"
    s21 = "mag(2 * v(rfout))"

    def source(start, holds=()):
        return "\n".join([
            bench.pins(CODE, "vsignal src 0 dc 0 ac 1", start, supply="dc {vdd} ac 0"),
            *holds,
            ".options method=gear reltol=1e-4",
        ])

    # bias running: gain, the base's DC shift with VDD, and the ripple transfer
    free = [".control", "op", f"let vdd_0 = v(vdd)", "print vdd_0",
            "ac lin 1 60e9 60e9", "let s21_re = real(2 * v(rfout))", "let s21_im = imag(2 * v(rfout))",
            "print s21_re s21_im"]
    for label, offset in (("p", SUPPLY_STEP_V), ("m", -SUPPLY_STEP_V)):
        free += [f"alter vsupply dc = {vdd + offset:.6f}", "op",
                 f"let vdd_{label} = v(vdd)", f"let base_{label} = {base}", f"print vdd_{label} base_{label}"]
    free += [f"alter vsupply dc = {vdd:.6f}", "alter vsignal acmag = 0", "alter vsupply acmag = 1",
             f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
    for unit in "ab":
        free += [f"let h_{unit}_re = real(v(xpa.xcore.base_{unit}) / v(vdd))",
                 f"let h_{unit}_im = imag(v(xpa.xcore.base_{unit}) / v(vdd))", f"print h_{unit}_re h_{unit}_im"]
    free.append(".endc")
    texts = [spice.deck("pa60 model, bias running", spice.header(settings["header"]), settings["netlist"],
                        source(start) + "\n" + "\n".join(free)) for start in bench.STARTS]
    log, _ = spice.run_first(texts, folder, "small_signal")
    found = spice.values(log, ["vdd_0", "s21_re", "s21_im", "vdd_p", "base_p", "vdd_m", "base_m",
                               "h_a_re", "h_a_im", "h_b_re", "h_b_im"])

    # filter nodes held: gain against base bias and against VDD alone
    holds = []
    for unit in "ab":
        holds += [f"lhold_{unit} xpa.xcore.bf_{unit} hold_{unit} {HOLD_HENRY:g}",
                  f"vhold_{unit} hold_{unit} 0 dc {filter_v:.6f}"]
    held = [".control"]
    cases = [("bp", filter_v + BASE_STEP_V, vdd), ("bm", filter_v - BASE_STEP_V, vdd),
             ("cp", filter_v, vdd + SUPPLY_STEP_V), ("cm", filter_v, vdd - SUPPLY_STEP_V)]
    for label, hold_v, supply_v in cases:
        held += [f"alter vhold_a dc = {hold_v:.6f}", f"alter vhold_b dc = {hold_v:.6f}",
                 f"alter vsupply dc = {supply_v:.6f}", "op", f"let vdd_{label} = v(vdd)",
                 f"let base_{label} = {base}", f"print vdd_{label} base_{label}",
                 "ac lin 1 60e9 60e9", f"let s21_{label} = {s21}", f"print s21_{label}"]
    held.append(".endc")
    texts = [spice.deck("pa60 model, filter held", spice.header(settings["header"]), settings["netlist"],
                        source(start, holds) + "\n" + "\n".join(held)) for start in bench.STARTS]
    log, _ = spice.run_first(texts, folder, "held")
    names = [f"{kind}_{label}" for label, _, _ in cases for kind in ("vdd", "base", "s21")]
    found.update(spice.values(log, names))
    return found


def sensitivity(found, high, low, over):
    """d ln|S21| / d(over) between two held cases."""
    return (math.log(found[f"s21_{high}"]) - math.log(found[f"s21_{low}"])) / (found[f"{over}_{high}"]
                                                                                - found[f"{over}_{low}"])


def extrapolate(known, pin_dbm):
    """Slow states at a new level from a parabola in input power through three solved levels.

    The filter's drop follows the base current, which grows about as the drive power and faster
    near saturation, so a straight line in dBm lands tens of mV short of the next level.
    """
    powers = np.array([10 ** (level / 10) for level, _ in known])
    states = np.array([state for _, state in known])
    return np.array([np.polyval(np.polyfit(powers, column, 2), 10 ** (pin_dbm / 10)) for column in states.T])


def main():
    started = clock.process_time()
    settings = spice.environment()
    folder = Path(settings["dir"])
    circuit = Circuit(settings["netlist"])

    state = quiescent(settings, circuit, folder)
    found = small_signal(settings, folder, state[0])

    # drive levels, each with the bias filter and die temperature in steady state
    levels = {}
    jacobian = None
    previous = [(None, state)]
    for pin in [SMALL_DBM, FIT_DBM[0], CHECK_DBM, FIT_DBM[1]]:
        guess = previous[-1][1]
        if len(previous) >= 4:
            guess = extrapolate(previous[-3:], pin)
        result = settle(settings, circuit, folder, f"level{pin:+03.0f}", pin, guess, jacobian, MAX_RUNS)
        if not result.converged:
            raise steady.SteadyStateError(f"the level of {pin:+.1f} dBm did not reach its steady state")
        jacobian = result.jacobian
        previous.append((pin, result.x))
        levels[pin] = result
        print(f"level {pin:+.1f} dBm: pout {result.record['pout_dbm']:+.3f} dBm, "
              f"phase {result.record['phase_deg']:.2f} deg, runs {result.runs}, "
              f"filter {result.x[0]:.4f} V, rise {result.x[1]:.2f} K")

    # AM-AM and AM-PM
    small = levels[SMALL_DBM].record
    gain_db = small["pout_dbm"] - SMALL_DBM
    psat_dbm, smoothness = fit_rapp(gain_db, [(pin, levels[pin].record["pout_dbm"]) for pin in FIT_DBM])
    phase_linear, phase_square = fit_phase([(pin, levels[pin].record["phase_deg"] - small["phase_deg"]) for pin in FIT_DBM])

    # saturated output against VDD, from the last level held at VDD +/- one step
    held = {}
    for label, offset in (("p", SUPPLY_STEP_V), ("m", -SUPPLY_STEP_V)):
        _, held[label] = run_level(settings, circuit, folder, f"saturation_{label}", measure.emf_for(FIT_DBM[1]),
                                   levels[FIT_DBM[1]].x, hold=True, supply_offset=offset)
    for label, offset in (("bp", SAT_BASE_STEP_V), ("bm", -SAT_BASE_STEP_V)):
        _, held[label] = run_level(settings, circuit, folder, f"saturation_{label}", measure.emf_for(FIT_DBM[1]),
                                   levels[FIT_DBM[1]].x + [offset, 0.0, 0.0], hold=True)
    output_per_v = (math.log(10) / 20 * (held["p"]["pout_dbm"] - held["m"]["pout_dbm"])
                    / (held["p"]["vdd_v"] - held["m"]["vdd_v"]))
    output_per_base_v = math.log(10) / 20 * (held["bp"]["pout_dbm"] - held["bm"]["pout_dbm"]) / (2 * SAT_BASE_STEP_V)
    gain_vdd = sensitivity(found, "cp", "cm", "vdd")
    share = saturation_share(FIT_DBM[1], gain_db, psat_dbm, smoothness)
    gain_base = sensitivity(found, "bp", "bm", "base")
    sat_vdd = fit_saturation_slope(share, gain_vdd, output_per_v)
    sat_base = fit_saturation_slope(share, gain_base, output_per_base_v)

    worse = max("ab", key=lambda unit: abs(complex(found[f"h_{unit}_re"], found[f"h_{unit}_im"])))
    model = Model(
        vdd_v=found["vdd_0"], gain_db=gain_db, phase_deg=small["phase_deg"],
        psat_dbm=psat_dbm, smoothness=smoothness, am_pm_deg_per_mw=phase_linear,
        am_pm_deg_per_mw2=phase_square,
        gain_vdd_per_v=gain_vdd, gain_base_per_v=gain_base,
        base_dc_per_v=(found["base_p"] - found["base_m"]) / (found["vdd_p"] - found["vdd_m"]),
        ripple_hz=RIPPLE_HZ, base_ripple_re=found[f"h_{worse}_re"], base_ripple_im=found[f"h_{worse}_im"],
        sat_vdd_per_v=sat_vdd, sat_base_per_v=sat_base)
    model.to_json(folder / "model.json", settings["corner"])

    pin_1db, p1db = model.p1db()
    check = levels[CHECK_DBM].record["pout_dbm"]
    s21_db = 10 * math.log10(found["s21_re"] ** 2 + found["s21_im"] ** 2)
    print(f"# the model's figures at {settings['corner']}, parameters in model.json")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"pin_1db_dbm = {pin_1db:.3f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"psat_dbm = {psat_dbm:.3f}")
    print(f"smoothness = {smoothness:.3f}")
    print(f"am_pm_p1db_deg = {model.output(pin_1db)[1] - model.phase_deg:.3f}")
    print(f"psat_vdd_db_per_v = {20 * math.log10(math.e) * sat_vdd:.3f}")
    print(f"gain_vdd_db_per_v = {20 * math.log10(math.e) * model.slow_gain_per_v:.3f}")
    print(f"base_ripple_db = {20 * math.log10(abs(complex(model.base_ripple_re, model.base_ripple_im))):.2f}")
    print(f"am_sideband_small_dbc = {model.sideband_dbc(SMALL_DBM, RIPPLE_PEAK_V):.2f}")
    print(f"am_sideband_dbc = {model.sideband_dbc(pin_1db, RIPPLE_PEAK_V):.2f}")
    print(f"supply_am_rejection_db = {-model.sideband_dbc(pin_1db, RIPPLE_PEAK_V):.2f}")
    print("# the model against the transistors' own runs")
    print(f"check_error_db = {model.output(CHECK_DBM)[0] - check:.3f}")
    print(f"gain_minus_s21_db = {gain_db - s21_db:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
