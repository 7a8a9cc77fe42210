"""Trim of pa60's quiescent current at 27 C and 1.2 V, one mismatch sample a call."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60 import bench, spice, trim  # noqa: E402

TARGET_MA = 34.0
MID_SCALE = 16
DRIFT_TEMPS = [-20.0, 85.0]

# the operating point must agree with the end of the settling transient, or it did not converge
OP_AGREEMENT = 2e-3

RETRIES = []


def quiescent_ma(settings, folder, code, temp=None):
    name = f"code{code:02d}" + ("" if temp is None else f"_{temp:+.0f}c")
    texts = [spice.deck(f"pa60 trim {name}", spice.header(settings["header"], temp), settings["netlist"],
                        body(code, start)) for start in bench.STARTS]
    log, retries = spice.run_first(texts, folder, name)
    RETRIES.append(retries)
    found = spice.values(log, ["iq_op", "iq_ma"])
    if abs(found["iq_op"] - found["iq_ma"]) > OP_AGREEMENT * abs(found["iq_ma"]):
        raise spice.SimulationError(f"{name}: operating point {found['iq_op']:.4f} mA against "
                                    f"{found['iq_ma']:.4f} mA after settling")
    return found["iq_ma"]


def body(code, start):
    return "\n".join([
        bench.pins(code, start=start),
        ".options method=gear reltol=1e-4",
        ".control",
        "op",
        "let iq_op = -1000 * i(vsupply)",
        "print iq_op",
        "tran 0.2n 40n",
        "meas tran iq_tran avg i(vsupply) from=30n to=40n",
        "let iq_ma = -1000 * iq_tran",
        "print iq_ma",
        ".endc",
    ])


def main():
    settings = spice.environment()
    folder = Path(settings["dir"])

    result = trim.search(lambda code: quiescent_ma(settings, folder, code), TARGET_MA)
    untrimmed = result.measured.get(MID_SCALE)
    if untrimmed is None:
        untrimmed = quiescent_ma(settings, folder, MID_SCALE)
    drift = [quiescent_ma(settings, folder, result.code, temp) for temp in DRIFT_TEMPS]

    print(f"trim_code = {result.code}")
    print(f"pinned = {int(result.pinned)}")
    print(f"evaluations = {result.evaluations}")
    print(f"iq_untrimmed_ma = {untrimmed:.4f}")
    print(f"iq_trimmed_ma = {result.value:.4f}")
    for temp, value in zip(DRIFT_TEMPS, drift):
        print(f"iq_{'cold' if temp < 0 else 'hot'}_ma = {value:.4f}")
    print(f"op_retries = {sum(RETRIES)}")
    print(f"iq_drift_pct = {max(100 * abs(value / result.value - 1) for value in drift):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
