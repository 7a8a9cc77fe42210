"""Production trim of pa60 on the transistors at 27 C and 1.2 V, one mismatch sample a call."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60 import bench, spice, trim  # noqa: E402

DRIFT_TEMPS = [-20.0, 85.0]

# Idle baseband on the shared VDD pin, about 5 mA. The trim procedure is never told it.
BASEBAND_OHM = 230

# Simulated readings carry no noise.
NOISE_MA = 0.0

# the operating point must agree with the end of the settling transient, or it did not converge
OP_AGREEMENT = 2e-3

RETRIES = []


def settled(code, start):
    return "\n".join([
        bench.pins(code, start=start, baseband_ohm=BASEBAND_OHM),
        ".options method=gear reltol=1e-4",
        ".control",
        "op",
        "let iq_op = 1000 * i(vmacro)",
        "print iq_op",
        "tran 0.2n 40n",
        "meas tran macro_tran avg i(vmacro) from=30n to=40n",
        "meas tran supply_tran avg i(vsupply) from=30n to=40n",
        "let iq_ma = 1000 * macro_tran",
        "let high_ma = -1000 * supply_tran",
        "print iq_ma high_ma",
    ])


def body(code, start, readings):
    lines = [settled(code, start)]

    # The EN-low reading is a second operating point in the same deck, which costs a tenth of a
    # second against a few seconds for a second deck.
    if readings:
        lines += ["alter ven dc=0", "op", "let low_ma = -1000 * i(vsupply)", "print low_ma"]
    return "\n".join(lines + [".endc"])


def measure(settings, folder, code, temp=None):
    """pa60's own settled current at a code, and at 27 C the tester's two VDD readings."""
    name = f"code{code:02d}" + ("" if temp is None else f"_{temp:+.0f}c")
    readings = temp is None
    texts = [spice.deck(f"pa60 trim {name}", spice.header(settings["header"], temp), settings["netlist"],
                        body(code, start, readings)) for start in bench.STARTS]
    log, retries = spice.run_first(texts, folder, name)
    RETRIES.append(retries)
    found = spice.values(log, ["iq_op", "iq_ma"] + (["high_ma", "low_ma"] if readings else []))
    if abs(found["iq_op"] - found["iq_ma"]) > OP_AGREEMENT * abs(found["iq_ma"]):
        raise spice.SimulationError(f"{name}: operating point {found['iq_op']:.4f} mA against "
                                    f"{found['iq_ma']:.4f} mA after settling")

    # A failed operating point silently becomes a transient one, which can leave the EN-low
    # reading short of its settled value.
    if "transient op started" in log.lower():
        raise spice.SimulationError(f"{name}: an operating point fell back to a transient one")
    return found


def main():
    settings = spice.environment()
    folder = Path(settings["dir"])
    decks = {}

    def read(code, enable):
        if enable or code not in decks:
            decks[code] = measure(settings, folder, code)
        return decks[code]["high_ma" if enable else "low_ma"]

    # the search always reads mid-scale first
    result = trim.trim(read, noise_ma=NOISE_MA)

    print(f"trim_code = {result.code}")
    print(f"rejected = {int(not result.accepted)}")
    print(f"pinned = {int(result.pinned)}")
    print(f"readings = {result.readings}")
    print(f"reading_ma = {result.reading_ma:.4f}")
    print(f"iq_untrimmed_ma = {decks[trim.MID_SCALE]['iq_ma']:.4f}")

    # A rejected part prints no trimmed figures and fails the run, so no row can pass on it.
    if not result.accepted:
        print(f"op_retries = {sum(RETRIES)}")
        print(f"part rejected: {result.reason}", file=sys.stderr)
        return 1

    trimmed = decks[result.code]["iq_ma"]
    drift = [measure(settings, folder, result.code, temp)["iq_ma"] for temp in DRIFT_TEMPS]
    print(f"iq_trimmed_ma = {trimmed:.4f}")
    for temp, value in zip(DRIFT_TEMPS, drift):
        print(f"iq_{'cold' if temp < 0 else 'hot'}_ma = {value:.4f}")
    print(f"op_retries = {sum(RETRIES)}")
    print(f"iq_drift_pct = {max(100 * abs(value / trimmed - 1) for value in drift):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
