"""pa60 driven by a 60 GHz tone from given slow states, for the P1dB and model benches."""

import itertools
import re

import numpy as np

from . import bench, measure, spice, steady

F0 = 60e9
SAMPLES_PER_CYCLE = 80
STEP = 1 / (F0 * SAMPLES_PER_CYCLE)
RUN_NS = 0.5
FIT_FROM = 0.2e-9
CYCLES = 15
CODE = 16

# Slow states of a level: the bias filter voltage, the device temperature rise, and the current
# that the supply network carries beyond the run's own operating point. 0.5 mV on the base bias
# is 2 % of collector current, well inside 0.1 dB of P1dB, and 0.1 mA of supply current moves the
# VDD pin by about 0.6 mV in a run.
TOLERANCE = [0.5e-3, 0.25, 0.1e-3]
MAX_STEP = [50e-3, 30.0, 10e-3]
DELTAS = [2e-3, 1.0, 1e-3]

# a 0.5 ns run takes about 10 s of CPU; long runs get time in proportion
RUN_TIMEOUT_S = 600
RUN_TIMEOUT_S_PER_NS = 45


class Circuit:
    """Probe names inside pa60, read from the netlists that signoff supplies."""

    def __init__(self, netlist):
        text = bench.read(netlist) + bench.read(spice.ROOT / "spice" / "pa60_core.spice")
        unit = bench.subcircuit(text, "pa_unit")
        devices = bench.instances(unit, "npn13G2")
        if len(devices) < 4:
            raise spice.SimulationError(f"pa_unit holds {len(devices)} npn13G2 instances")
        core = bench.subcircuit(text, "pa60_core")
        filters = bench.instances(core, "bias_filter")
        if len(filters) != 2:
            raise spice.SimulationError(f"pa60_core holds {len(filters)} bias_filter instances")
        self.thermal = [f"xpa.xcore.{unit_name}.{device}.t" for unit_name in ("xunit_a", "xunit_b")
                        for device in devices]
        self.filter_nodes = ["xpa.xcore.bf_a", "xpa.xcore.bf_b"]


def run_level(settings, circuit, folder, name, emf, state, run_ns=RUN_NS, fit_from=FIT_FROM, hold=False,
              supply_offset=0.0):
    """One short transient from the slow states given; returns the drift and the figures.

    With hold, sources pin the filter nodes and the device temperatures at the given state for
    the whole run, so that only the supply network and the buffer move. supply_offset moves the
    supply source from the corner's VDD.

    DC power and base current come from the devices' own currents (the collector and base feeds),
    because the supply network and the buffer output are still settling within the run.
    """
    v_filter, rise, supply_extra = state
    ic = " ".join([f"v({node})={v_filter:.6f}" for node in circuit.filter_nodes]
                  + [f"v({node})={rise:.4f}" for node in circuit.thermal])
    vectors = ["v(rfout)", "i(vsupply)", "v(xpa.xcore.bf_a)", "v(xpa.xcore.bf_b)", "v(xpa.vbias)",
               "v(xpa.xcore.c_a)", "v(xpa.xcore.e_a)", "v(xpa.xcore.c_b)", "v(xpa.xcore.e_b)",
               "i(l.xpa.xcore.xlc_a.lmain)", "i(l.xpa.xcore.xlc_b.lmain)", "i(l.xpa.xcore.xlb_a.lmain)", "i(l.xpa.xcore.xlb_b.lmain)",
               "v(vdd)"]
    vectors += [f"v({node})" for node in circuit.thermal]

    holds = []
    if hold:
        holds = [f"vhold_filter_{n} {node} 0 dc {v_filter:.6f}" for n, node in enumerate(circuit.filter_nodes)]
        holds += [f"vhold_rise_{n} {node} 0 dc {rise:.4f}" for n, node in enumerate(circuit.thermal)]
    vdd = settings["vdd"] + supply_offset
    supply = "{vdd}" if supply_offset == 0 else f"{{vdd{supply_offset:+.6g}}}"

    # The drive raises the supply current at once, but the bench's 1 nH holds its operating-point
    # current, so from the undriven state the decap would sag through every short run. This sink
    # draws the extra current in the operating point, so that the supply network starts in its
    # driven DC state, and hands it to the units over the first cycle.
    supply_start = f"bsupply_start vdd 0 i={supply_extra:.6g}*max(0, 1 - time*{F0:g})"

    # only the probes are kept, because a long run would otherwise hold every node in memory
    saved = [re.sub(r"^i\((l\..*)\)$", r"\1#branch", vector) for vector in vectors]

    def body(start):
        return "\n".join([
            bench.pins(CODE, f"vsignal src 0 sin(0 {emf:.6g} {F0:g})", start, supply),
            supply_start,
            *holds,
            f".ic {ic}",
            ".options method=gear reltol=1e-4 maxord=2",
            ".control",
            f"save {' '.join(saved)}",
            "op",
            f"tran {STEP:.10g} {run_ns}n 0 {2 * STEP:.10g}",
            f"linearize {' '.join(vectors)}",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc",
        ])

    texts = [spice.deck(f"pa60 drive {name}", spice.header(settings["header"]), settings["netlist"], body(start))
             for start in bench.STARTS]
    spice.run_first(texts, folder, name, timeout=RUN_TIMEOUT_S + RUN_TIMEOUT_S_PER_NS * run_ns)
    data = spice.table(folder / f"{name}.txt", vectors)
    t = data["time"]
    filter_mean = (data["v(xpa.xcore.bf_a)"] + data["v(xpa.xcore.bf_b)"]) / 2
    rise_mean = np.mean([data[f"v({node})"] for node in circuit.thermal], axis=0)
    supply_slope = measure.slope(t, data["v(vdd)"], F0, fit_from)
    drift = [measure.slope(t, filter_mean, F0, fit_from), measure.slope(t, rise_mean, F0, fit_from), supply_slope]
    # the feed inductors run from the unit's pin outwards, so collector current reads negative
    collectors = -sum(measure.late_mean(t, data[f"i(l.xpa.xcore.xlc_{unit}.lmain)"], F0, CYCLES) for unit in "ab")
    output = measure.tone(t, data["v(rfout)"], F0, CYCLES)
    figures = {
        "pout_dbm": measure.dbm(measure.tone_power(t, data["v(rfout)"], F0, CYCLES)),
        # the source is sin(), so its phase at 60 GHz is -90 degrees
        "phase_deg": float(np.degrees(np.angle(output / -1j))),
        "collectors_a": collectors,
        "pdc_w": vdd * (collectors + settings["rest_a"]),
        "supply_w": -vdd * measure.late_mean(t, data["i(vsupply)"], F0, CYCLES),
        "vdd_v": measure.late_mean(t, data["v(vdd)"], F0, CYCLES),
        "filter_late_v": measure.late_mean(t, filter_mean, F0, CYCLES),
        "rise_late_k": measure.late_mean(t, rise_mean, F0, CYCLES),
        "residual_supply_v_per_s": supply_slope,
        "residual_buffer_v_per_s": measure.slope(t, data["v(xpa.vbias)"], F0, fit_from),
        "vce_peak_v": measure.largest_peak(t, [data[f"v(xpa.xcore.c_{unit})"] - data[f"v(xpa.xcore.e_{unit})"]
                                                for unit in "ab"], F0, CYCLES),
        "ib_net_a": measure.lowest_mean(t, [data[f"i(l.xpa.xcore.xlb_{unit}.lmain)"] for unit in "ab"], F0, CYCLES),
    }
    return drift, figures


def quiescent(settings, circuit, folder):
    """Filter voltage and device temperature rise at the operating point, with no drive, and no
    extra supply current.

    It also sets settings["rest_a"], the supply current beside the two collectors (bias chain and
    leakage), which DC power under drive adds to the collectors' own currents.
    """
    currents = ["i(vsupply)", "i(l.xpa.xcore.xlc_a.lmain)", "i(l.xpa.xcore.xlc_b.lmain)"]
    names = [f"v({node})" for node in circuit.filter_nodes + circuit.thermal] + currents
    texts = [spice.deck("pa60 quiescent", spice.header(settings["header"]), settings["netlist"],
                        "\n".join([bench.pins(CODE, start=start), ".options method=gear reltol=1e-4", ".control",
                                   "op", *[f"print {name}" for name in names], ".endc"]))
             for start in bench.STARTS]
    found = spice.values(spice.run_first(texts, folder, "quiescent")[0], names)
    settings["rest_a"] = -found["i(vsupply)"] + found["i(l.xpa.xcore.xlc_a.lmain)"] + found["i(l.xpa.xcore.xlc_b.lmain)"]
    if not 0 < settings["rest_a"] < 5e-3:
        raise spice.SimulationError(f"bias chain current {settings['rest_a']:.4g} A is out of range")
    filter_v = np.mean([found[f"v({node})"] for node in circuit.filter_nodes])
    rise = np.mean([found[f"v({node})"] for node in circuit.thermal])
    return np.array([filter_v, rise, 0.0])


def settle(settings, circuit, folder, name, pin_dbm, guess, jacobian, max_runs):
    """Steady state of the slow states at one drive level, by the secant iteration from a guess.

    With no Jacobian yet, a finite-difference one is taken at the guess first.
    """
    emf = measure.emf_for(pin_dbm)
    runs = itertools.count(1)

    def drift(x):
        return run_level(settings, circuit, folder, f"{name}_run{next(runs)}", emf, x)

    first = None
    if jacobian is None:
        jacobian, *first = steady.finite_difference(drift, guess, DELTAS)
    return steady.solve(drift, guess, jacobian, TOLERANCE, max_runs, MAX_STEP, first)
