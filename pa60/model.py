"""Behavioural model of pa60 at 60 GHz: gain, AM-AM and AM-PM compression, and supply-induced AM.

Powers are in dBm and amplitudes in sqrt(mW), so an amplitude is 10^(P/20). The equations:

    AM-AM (Rapp)     A_out = g A_in / (1 + u^(2p))^(1/(2p)),      u = g A_in / A_sat
    AM-PM            phase = phase_0 + k_1 P_in + k_2 P_in^2,  P_in = A_in^2 in mW
    supply, slow     ln g(V) = ln g_0 + (S_c + S_b H_dc)(V - V_0),  A_sat(V) = A_sat,0 (1 + S_sat (V - V_0))
    supply, ripple   dln A_out / dV = (1 - w)(S_c + S_b H(f)) + w (S_sat + S_bsat H(f)),  w = u^(2p) / (1 + u^(2p))

S_c is the gain's sensitivity to VDD with the base bias held, S_b its sensitivity to the base bias,
H the transfer from VDD to the unit bases (H_dc with the bias loop settled, H(f) at the ripple
frequency), and S_sat and S_bsat the saturated output's sensitivities to VDD and to the base bias.
w is the share of the output that saturation has already taken, so a ripple reaches a compressed
carrier through the saturated output instead of the gain. A collector swing limited by a hard knee would give S_sat = 1 / (V_0 - V_knee).
"""

import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path


class ModelError(ValueError):
    pass


# name: (unit, where the model bench takes it from)
SOURCES = {
    "vdd_v": ("V", "the corner's supply"),
    "gain_db": ("dB", "transducer gain of a -20 dBm tone at 60 GHz, slow states in steady state"),
    "phase_deg": ("deg", "phase of RFOUT against the source at the same level"),
    "psat_dbm": ("dBm", "Rapp fit through the levels of +2 and +8 dBm, slow states in steady state"),
    "smoothness": ("", "the same fit"),
    "am_pm_deg_per_mw": ("deg/mW", "k_1: through the phase change at +2 and +8 dBm"),
    "am_pm_deg_per_mw2": ("deg/mW^2", "k_2: the same fit"),
    "gain_vdd_per_v": ("1/V", "S_c: ln|S21| at VDD +/-20 mV, bias filter nodes held at their operating point"),
    "gain_base_per_v": ("1/V", "S_b: ln|S21| with the bias filter nodes held at +/-2 mV"),
    "base_dc_per_v": ("V/V", "H_dc: base voltage at VDD +/-20 mV, bias loop settled"),
    "ripple_hz": ("Hz", "frequency of the ripple transfer below"),
    "base_ripple_re": ("V/V", "H(f): VDD to the worse unit base, small-signal, real part"),
    "base_ripple_im": ("V/V", "H(f): imaginary part"),
    "sat_vdd_per_v": ("1/V", "S_sat: output at +8 dBm with VDD +/-20 mV, slow states held, less the gain's share"),
    "sat_base_per_v": ("1/V", "S_bsat: output at +8 dBm with the filter nodes held at +/-5 mV, less the gain's share"),
}


@dataclass(frozen=True)
class Model:
    vdd_v: float
    gain_db: float
    phase_deg: float
    psat_dbm: float
    smoothness: float
    am_pm_deg_per_mw: float
    am_pm_deg_per_mw2: float
    gain_vdd_per_v: float
    gain_base_per_v: float
    base_dc_per_v: float
    ripple_hz: float
    base_ripple_re: float
    base_ripple_im: float
    sat_vdd_per_v: float
    sat_base_per_v: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} = {value!r} is not a finite number")
        if not self.smoothness > 0:
            raise ModelError(f"smoothness {self.smoothness} must be positive")
        if not self.sat_vdd_per_v > 0:
            raise ModelError(f"the saturated output must rise with VDD, not {self.sat_vdd_per_v} per V")
        if not self.ripple_hz > 0:
            raise ModelError("the ripple transfer needs a positive frequency")

    # AM-AM and AM-PM, at the model's own supply or another

    def psat_at(self, vdd=None):
        if vdd is None:
            return self.psat_dbm
        scale = 1 + self.sat_vdd_per_v * (vdd - self.vdd_v)
        if not scale > 0:
            raise ModelError(f"VDD {vdd} V lies below where the model saturates at zero")
        return self.psat_dbm + 20 * math.log10(scale)

    @property
    def slow_gain_per_v(self):
        """dln g/dVDD with the bias loop settled: S_c + S_b H_dc."""
        return self.gain_vdd_per_v + self.gain_base_per_v * self.base_dc_per_v

    def gain_at(self, vdd=None):
        if vdd is None:
            return self.gain_db
        return self.gain_db + 20 * math.log10(math.e) * self.slow_gain_per_v * (vdd - self.vdd_v)

    def saturation_share(self, pin_dbm, vdd=None):
        return saturation_share(pin_dbm, self.gain_at(vdd), self.psat_at(vdd), self.smoothness)

    def output(self, pin_dbm, vdd=None):
        """Output power in dBm and phase in degrees for a CW input, at the model's VDD or another."""
        gain = self.gain_at(vdd)
        pout = pin_dbm + gain - compression_db(pin_dbm, gain, self.psat_at(vdd), self.smoothness)
        power = 10 ** (pin_dbm / 10)
        phase = self.phase_deg + self.am_pm_deg_per_mw * power + self.am_pm_deg_per_mw2 * power ** 2
        return pout, phase

    def p1db(self):
        """Input and output power at 1 dB of compression, in closed form from the Rapp law."""
        p = self.smoothness
        u_db = 10 / p * math.log10(10 ** (p / 10) - 1)
        pout = self.psat_dbm + u_db - 1
        return pout - self.gain_db + 1, pout

    # supply ripple

    def ripple_sensitivity(self, pin_dbm):
        """dln(A_out)/dVDD for a ripple at ripple_hz, complex, per volt."""
        share = self.saturation_share(pin_dbm)
        transfer = complex(self.base_ripple_re, self.base_ripple_im)
        return ((1 - share) * (self.gain_vdd_per_v + self.gain_base_per_v * transfer)
                + share * (self.sat_vdd_per_v + self.sat_base_per_v * transfer))

    def sideband_dbc(self, pin_dbm, ripple_peak_v):
        """Each AM sideband against the carrier for a sinusoidal ripple of the given peak on VDD."""
        if not ripple_peak_v > 0:
            raise ModelError("the ripple amplitude must be positive")
        index = abs(self.ripple_sensitivity(pin_dbm)) * ripple_peak_v
        if index == 0:
            raise ModelError("the ripple leaves no AM on the carrier")
        return 20 * math.log10(index / 2)

    # parameters

    def to_json(self, path, corner):
        record = {"corner": corner,
                  "parameters": {name: {"value": getattr(self, name), "unit": SOURCES[name][0],
                                        "source": SOURCES[name][1]} for name in SOURCES}}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            record = json.loads(Path(path).read_text())
            given = record["parameters"]
            values = {name: given[name]["value"] for name in SOURCES}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: parameters missing or unreadable ({error!r})") from error
        unknown = set(given) - set(SOURCES)
        if unknown:
            raise ModelError(f"{path}: unknown parameters {sorted(unknown)}")
        return cls(**values), record.get("corner", "")


def amplitude(power_dbm):
    return 10 ** (power_dbm / 20)


def saturation_share(pin_dbm, gain_db, psat_dbm, smoothness):
    """w = u^(2p) / (1 + u^(2p)), the share of the ideal output that saturation takes."""
    power = amplitude(pin_dbm + gain_db - psat_dbm) ** (2 * smoothness)
    return power / (1 + power)


def compression_db(pin_dbm, gain_db, psat_dbm, smoothness):
    """Gain lost to the Rapp law, 20 log10 of (1 + u^(2p))^(1/(2p)).

    It is taken in log space, because deep in saturation at a large p the share of the output that
    saturation takes rounds to 1 and its complement to 0.
    """
    exponent = smoothness * (pin_dbm + gain_db - psat_dbm) / 10
    return 10 / smoothness * (max(exponent, 0.0) + math.log10(1 + 10 ** -abs(exponent)))


# fits from the bench's drive levels

def fit_rapp(gain_db, levels):
    """Psat and smoothness p of the Rapp law through two (pin, pout) points in compression.

    For a given p the first point fixes A_sat in closed form; the second point's error then falls
    as p rises, and we bisect it.
    """
    if len(levels) != 2:
        raise ModelError("the Rapp fit takes exactly two levels")
    (pin_1, pout_1), (pin_2, pout_2) = sorted(levels)
    drops = [pin + gain_db - pout for pin, pout in ((pin_1, pout_1), (pin_2, pout_2))]
    if not 0 < drops[0] < drops[1]:
        raise ModelError(f"the levels must compress, the higher one more: drops {drops[0]:.3f} and {drops[1]:.3f} dB")

    def psat_for(p):
        ratio = amplitude(drops[0]) ** (2 * p) - 1
        return pin_1 + gain_db - 20 / (2 * p) * math.log10(ratio)

    def error(p):
        return pin_2 + gain_db - compression_db(pin_2, gain_db, psat_for(p), p) - pout_2

    low, high = 0.2, 20.0
    if error(low) * error(high) > 0:
        raise ModelError("no smoothness from 0.2 to 20 fits both levels")
    for _ in range(100):
        middle = (low + high) / 2
        if error(middle) * error(low) > 0:
            low = middle
        else:
            high = middle
    p = (low + high) / 2
    return psat_for(p), p


def fit_phase(levels):
    """k_1 and k_2 of the AM-PM law through two (pin, phase change) points."""
    if len(levels) != 2:
        raise ModelError("the phase fit takes exactly two levels")
    (pin_1, phase_1), (pin_2, phase_2) = levels
    power_1, power_2 = 10 ** (pin_1 / 10), 10 ** (pin_2 / 10)
    determinant = power_1 * power_2 ** 2 - power_2 * power_1 ** 2
    if determinant == 0:
        raise ModelError("two levels of one power do not fix the phase law")
    linear = (phase_1 * power_2 ** 2 - phase_2 * power_1 ** 2) / determinant
    square = (power_1 * phase_2 - power_2 * phase_1) / determinant
    return linear, square


def fit_saturation_slope(share, gain_per_v, output_per_v):
    """The saturated output's log slope, from the output's slope at a level of the given share.

    The output's slope dln(A_out)/dV is (1 - w) times the gain's slope plus w times the saturated
    output's, so we take the gain's share away.
    """
    if not 0.2 <= share < 1:
        raise ModelError(f"a saturation share of {share:.2f} is too little compression to fix the saturated output")
    return (output_per_v - (1 - share) * gain_per_v) / share


# records outside CI

def records(path, what, ripple_v=10e-3):
    """The model's long records, from -20 dBm in up to +8 dBm, the highest level that it is fitted at."""
    model, corner = Model.from_json(path)
    print(f"# model of pa60 at {corner}, parameters from {path}")
    if what == "compression":
        print("pin_dbm,pout_dbm,gain_db,phase_change_deg")
        for tenth in range(-200, 81, 5):
            pin = tenth / 10
            pout, phase = model.output(pin)
            print(f"{pin:.1f},{pout:.3f},{pout - pin:.3f},{phase - model.phase_deg:.3f}")
    elif what == "supply":
        pin_1db, _ = model.p1db()
        print(f"vdd_v,gain_db,psat_dbm,pout_at_pin_{pin_1db:.2f}dbm")
        for step in range(13):
            vdd = 1.14 + 0.01 * step
            print(f"{vdd:.2f},{model.gain_at(vdd):.3f},{model.psat_at(vdd):.3f},{model.output(pin_1db, vdd)[0]:.3f}")
    elif what == "ripple":
        print(f"ripple of {ripple_v * 1e3:g} mV peak at {model.ripple_hz / 1e6:g} MHz on VDD")
        print("pin_dbm,pout_dbm,sideband_dbc")
        for pin in range(-20, 9):
            print(f"{pin},{model.output(pin)[0]:.3f},{model.sideband_dbc(pin, ripple_v):.2f}")
    else:
        raise ModelError(f"no record named {what}")


def main(arguments):
    parser = argparse.ArgumentParser(description="records of the pa60 model from a model bench's parameters")
    parser.add_argument("record", choices=["compression", "supply", "ripple"])
    parser.add_argument("parameters", help="model.json written by the model bench")
    parser.add_argument("--ripple-mv", type=float, default=10.0)
    options = parser.parse_args(arguments)
    records(options.parameters, options.record, options.ripple_mv * 1e-3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
