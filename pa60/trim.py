"""Production trim of pa60's quiescent current from the supply current that EN switches."""

import math
import numbers
from dataclasses import dataclass, field

TARGET_MA = 34.0
TOLERANCE = 0.06
CODES = 32
MID_SCALE = 16

# The DAC has a fixed part of 48 steps, so code c gives about (48 + c) / 64 of the target.
FIXED_STEPS = 48

GUARD_SIGMAS = 4.0
MAX_NOISE_MA = 0.25
WORST_PAIRS = 6
WORST_READINGS = 2 * WORST_PAIRS


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    code: int
    reading_ma: float
    accepted: bool
    pinned: bool
    reason: str
    readings: int
    table: dict = field(default_factory=dict)


def trim(read, noise_ma=0.0, target_ma=TARGET_MA, tolerance=TOLERANCE):
    """Find the trim code whose current lies nearest the target, or reject the part.

    read(code, enable) sets TRIM[4:0] to code and EN high (True) or low (False), waits for the
    supply to settle and returns the VDD current in mA, baseband included. The baseband must stay
    static. The macro's current at a code is the EN-high reading less the EN-low reading taken
    right after it, so a baseband load that drifts slowly adds only its drift over one reading.
    A reading that is missing, not a real number or not finite raises TrimError.

    The search keeps the nearest codes read below and at or above the target, starting from
    mid-scale. Each next code is estimated from the reading nearest the target, taking the current
    as proportional to 48 + code, and is then held where both sides can still be finished with the
    readings left. The worst case is therefore 6 pairs (12 readings), because 2**6 - 1 >= 32 codes.
    No search does better for every monotonic DAC, since 5 comparisons tell apart only 32 of the
    33 places where the target can fall. A part near the nominal gain mostly takes 3 pairs, and
    about one in a hundred takes all 6.

    noise_ma is the rms noise of one reading (0 to 0.25 mA), so a pair carries sqrt(2) times
    that. The nearer of the two codes around the target is accepted only if its reading lies within
    the tolerance less a guard of 4 sigma of a pair, so a code outside the limit is taken only when
    a reading errs by more than 4 sigma. The baseband's drift over one reading adds to that error
    and must be counted in noise_ma. A part that can't reach the guarded window is rejected with the reason, whether its
    current lies beyond the code range or the DAC leaves a gap around the target. A DAC that is not
    monotonic still leaves the search on two adjacent codes whose readings straddle the target, and
    the same check holds it. There is no local search, so such a part may be rejected although
    another code would have trimmed it.
    """
    if not (isinstance(noise_ma, numbers.Real) and 0 <= noise_ma <= MAX_NOISE_MA):
        raise ValueError(f"noise_ma {noise_ma!r} is outside 0 to {MAX_NOISE_MA} mA")
    window = tolerance * target_ma - GUARD_SIGMAS * math.sqrt(2) * noise_ma
    if window <= 0:
        raise ValueError(f"a noise of {noise_ma} mA leaves no window around {target_ma} mA")
    table = {}
    count = 0

    def reading(code, enable):
        nonlocal count
        value = read(code, enable)
        count += 1
        state = "high" if enable else "low"
        if value is None:
            raise TrimError(f"no reading at code {code} with EN {state}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"reading {value!r} at code {code} with EN {state} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise TrimError(f"reading {value} at code {code} with EN {state} is not finite")
        return value

    def estimate():
        anchor = min(table, key=lambda code: abs(table[code] - target_ma))
        if table[anchor] <= 0:
            return (below + above + 1) // 2
        crossing = (FIXED_STEPS + anchor) * target_ma / table[anchor] - FIXED_STEPS
        crossing = min(max(crossing, -1.0), float(CODES))

        # Of the two codes around the estimate, read first the one farther from the codes
        # already read, because a probe beside a read code leaves the least room for the rest.
        nearest = [code for code in (math.floor(crossing), math.floor(crossing) + 1) if below < code < above]
        if not nearest:
            return round(crossing)
        return max(nearest, key=lambda code: min(code - below, above - code))

    # search
    below, above = -1, CODES
    left = WORST_PAIRS
    code = MID_SCALE
    while above - below > 1:
        reach = 2 ** (left - 1) - 1
        code = min(max(code, above - 1 - reach, below + 1), below + 1 + reach, above - 1)
        high = reading(code, True)
        low = reading(code, False)
        table[code] = high - low
        left -= 1
        if table[code] < target_ma:
            below = code
        else:
            above = code
        code = estimate()

    # nearest code and its check
    candidates = [code for code in (below, above) if 0 <= code < CODES]
    code = min(candidates, key=lambda code: (abs(table[code] - target_ma), code))
    value = table[code]
    pinned = below < 0 or above >= CODES
    if abs(value - target_ma) <= window:
        return Trim(code, value, True, pinned, "", count, table)
    if below < 0:
        reason = f"current above range: code 0 reads {value:.3f} mA"
    elif above >= CODES:
        reason = f"current below range: code {CODES - 1} reads {value:.3f} mA"
    else:
        reason = (f"no code within the limit: codes {below} and {above} read "
                  f"{table[below]:.3f} and {table[above]:.3f} mA")
    return Trim(code, value, False, pinned, f"{reason} against {target_ma:g} +/- {window:.3f} mA", count, table)
