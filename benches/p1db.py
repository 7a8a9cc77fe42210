"""Output P1dB of pa60 at 60 GHz, with the bias filter and the device temperature in steady state."""

import itertools
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60 import measure, spice, steady  # noqa: E402
from pa60.drive import TOLERANCE, Circuit, quiescent, run_level, settle  # noqa: E402

# coarse below compression, then 1 dB steps until the gain has fallen 3 dB
FIRST_LEVELS = [-20.0, -10.0, -4.0, -1.0]
FINE_STEP_DB = 1.0
MAX_LEVELS = 16
STOP_COMPRESSION_DB = 3.0
MAX_RUNS = 6

# The stability check's Jacobian: 1 ns runs fitted from 0.3 ns, and larger steps than the
# sweep's, so that each drift it differences is well above the simulator's tolerance (reltol 1e-4
# of 0.9 V). Runs of 2 ns gave eigenvalues within 10 % of these at ss_hot for twice the CPU.
STABILITY_RUN_NS = 1.0
STABILITY_FIT_FROM = 0.3e-9
STABILITY_DELTAS = [10e-3, 3.0]


def levels():
    yield from FIRST_LEVELS
    level = FIRST_LEVELS[-1]
    while True:
        level += FINE_STEP_DB
        yield level


def main(arguments):
    hold_ns = float(arguments[arguments.index("--hold-ns") + 1]) if "--hold-ns" in arguments else None
    free_ns = float(arguments[arguments.index("--free-ns") + 1]) if "--free-ns" in arguments else None
    started = clock.process_time()
    settings = spice.environment()
    folder = Path(settings["dir"])
    circuit = Circuit(settings["netlist"])

    state = quiescent(settings, circuit, folder)
    print(f"quiescent_filter_v = {state[0]:.5f}")
    print(f"quiescent_rise_k = {state[1]:.3f}")
    jacobian = None

    # steady states so far, quiescent first; each level's guess extrapolates from them
    states = [state]
    sweep = []
    for index, pin in enumerate(levels()):
        if index >= MAX_LEVELS:
            break
        guess = states[-1] if len(states) < 3 else states[-1] + (states[-1] - states[-3]) / 2
        result = settle(settings, circuit, folder, f"level{index:02d}", pin, guess, jacobian, MAX_RUNS)
        state, jacobian = result.x, result.jacobian
        states.append(state)
        figures = result.record
        gain = figures["pout_dbm"] - pin
        sweep.append((pin, figures, result))
        print(f"level {index}: pin {pin:+.1f} dBm, pout {figures['pout_dbm']:+.2f} dBm, gain {gain:.2f} dB, "
              f"runs {result.runs}, filter {state[0]:.4f} V, rise {state[1]:.2f} K, "
              f"supply extra {state[2] * 1e3:.2f} mA, "
              f"last steps {result.step[0] * 1e3:.3f} mV {result.step[1]:.3f} K {result.step[2] * 1e3:.3f} mA"
              + ("" if result.converged else ", not converged"))
        if len(sweep) >= 3 and sweep[0][1]["pout_dbm"] - sweep[0][0] - gain >= STOP_COMPRESSION_DB:
            break

    with open(folder / "sweep.csv", "w") as table:
        table.write("pin_dbm,pout_dbm,pdc_mw,vce_peak_v,ib_net_ua,runs,converged\n")
        for level, figures, result in sweep:
            table.write(f"{level:.2f},{figures['pout_dbm']:.4f},{1e3 * figures['pdc_w']:.3f},"
                        f"{figures['vce_peak_v']:.4f},{1e6 * figures['ib_net_a']:.2f},{result.runs},"
                        f"{int(result.converged)}\n")

    pin = np.array([level for level, _, _ in sweep])
    pout = np.array([figures["pout_dbm"] for _, figures, _ in sweep])
    pdc = np.array([figures["pdc_w"] for _, figures, _ in sweep])
    pin_1db, p1db = measure.compression(pin, pout)
    nearest = int(np.argmin(np.abs(pin - pin_1db)))
    _, _, at_p1db = sweep[nearest]

    # slow-loop stability at the level nearest P1dB and at the last level, from a fresh
    # finite-difference Jacobian of long runs at each solved state
    taus = {}
    checks = {"p1db": nearest, "last": len(sweep) - 1} if nearest != len(sweep) - 1 else {"p1db": nearest}
    for label, index in checks.items():
        level, _, result = sweep[index]
        emf = measure.emf_for(level)
        runs = itertools.count(1)

        # The supply network stays at its solved state: its own mode rings within a few
        # nanoseconds, far faster than the loop of the filter and the die temperature.
        def drift_long(x, supply=result.x[2]):
            drift, record = run_level(settings, circuit, folder, f"stability_{label}_run{next(runs)}", emf,
                                      np.append(x, supply), STABILITY_RUN_NS, STABILITY_FIT_FROM)
            return drift[:2], record

        jacobian_long, _, _ = steady.finite_difference(drift_long, result.x[:2], STABILITY_DELTAS)
        eigenvalues, taus[label] = steady.stability(jacobian_long)
        for number, value in enumerate(sorted(eigenvalues, key=lambda e: -e.real)):
            print(f"eigenvalue_{label}_{number}_per_us = {value.real * 1e-6:.4f}")
        print(f"slow_tau_{label}_ns = {taus[label] * 1e9:.2f}")
    slow_tau = steady.slowest(taus.values())

    print(f"small_signal_gain_db = {pout[0] - pin[0]:.3f}")
    print(f"pin_1db_dbm = {pin_1db:.3f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"pdc_mw = {1e3 * measure.at_level(pin, pdc, pin_1db):.3f}")
    print(f"pdc_supply_mw = {1e3 * at_p1db.record['supply_w']:.3f}")
    print(f"vce_peak_v = {measure.at_level(pin, [f['vce_peak_v'] for _, f, _ in sweep], pin_1db):.4f}")
    print(f"ib_net_ua = {1e6 * measure.at_level(pin, [f['ib_net_a'] for _, f, _ in sweep], pin_1db):.2f}")
    print(f"psat_dbm = {pout.max():.3f}")
    print(f"pae_peak_pct = {measure.pae_pct(pin, pout, pdc).max():.3f}")
    print(f"slow_tau_ns = {slow_tau * 1e9:.2f}")
    print(f"residual_filter_mv_per_us = {at_p1db.drift[0] * 1e3 * 1e-6:.4f}")
    print(f"residual_rise_k_per_us = {at_p1db.drift[1] * 1e-6:.4f}")
    print(f"residual_supply_mv_per_us = {at_p1db.record['residual_supply_v_per_s'] * 1e3 * 1e-6:.4f}")
    print(f"residual_buffer_mv_per_us = {at_p1db.record['residual_buffer_v_per_s'] * 1e3 * 1e-6:.4f}")
    print(f"step_filter_mv = {at_p1db.step[0] * 1e3:.4f}")
    print(f"step_rise_k = {at_p1db.step[1]:.4f}")
    print(f"supply_extra_ma = {at_p1db.x[2] * 1e3:.3f}")
    print(f"vdd_pin_v = {at_p1db.record['vdd_v']:.4f}")
    print(f"levels = {len(sweep)}")
    print(f"unconverged_levels = {sum(not result.converged for _, _, result in sweep)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    steady.accept(at_p1db.converged, slow_tau)

    # outside CI: the level nearest P1dB held for a long run, against the sweep's DC power
    if hold_ns is not None:
        level, figures, result = sweep[nearest]
        _, held = run_level(settings, circuit, folder, "hold", measure.emf_for(level), result.x,
                            hold_ns, hold_ns * 1e-9 / 2, hold=True)
        print(f"hold_ns = {hold_ns:g}")
        print(f"pdc_level_mw = {1e3 * figures['pdc_w']:.3f}")
        print(f"pdc_hold_supply_mw = {1e3 * held['supply_w']:.3f}")
        print(f"pdc_hold_error_pct = {100 * (figures['pdc_w'] / held['supply_w'] - 1):.3f}")
        print(f"residual_hold_supply_mv_per_us = {held['residual_supply_v_per_s'] * 1e3 * 1e-6:.4f}")
        print(f"residual_hold_buffer_mv_per_us = {held['residual_buffer_v_per_s'] * 1e3 * 1e-6:.4f}")

    # outside CI: the level nearest P1dB left free for a long run from the state the sweep accepted
    if free_ns is not None:
        level, figures, result = sweep[nearest]
        _, free = run_level(settings, circuit, folder, "free", measure.emf_for(level), result.x,
                            free_ns, free_ns * 1e-9 / 2)
        changes = [free["filter_late_v"] - result.x[0], free["rise_late_k"] - result.x[1]]
        print(f"free_ns = {free_ns:g}")
        print(f"free_filter_change_mv = {changes[0] * 1e3:.4f}")
        print(f"free_rise_change_k = {changes[1]:.4f}")
        print(f"free_pout_change_db = {free['pout_dbm'] - figures['pout_dbm']:.4f}")
        print(f"free_vdd_change_mv = {(free['vdd_v'] - figures['vdd_v']) * 1e3:.3f}")
        print(f"pdc_level_mw = {1e3 * figures['pdc_w']:.3f}")
        print(f"pdc_free_supply_mw = {1e3 * free['supply_w']:.3f}")
        print(f"pdc_free_error_pct = {100 * (figures['pdc_w'] / free['supply_w'] - 1):.3f}")
        if not all(abs(change) <= tolerance for change, tolerance in zip(changes, TOLERANCE[:2])):
            raise steady.SteadyStateError("the accepted state drifted past the sweep's tolerance in the free run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
