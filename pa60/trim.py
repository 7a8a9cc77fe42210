"""Trim code search: the code whose quiescent current lies nearest the target."""

from dataclasses import dataclass


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    code: int
    value: float
    evaluations: int
    pinned: bool
    measured: dict


def search(measure, target, low=0, high=31):
    """Bisect a current that rises with the code, then take the nearer of the two codes around target.

    A code at either end that still misses the target is returned as pinned. Every measured pair is
    checked for order, so a current that falls with the code fails instead of trimming wrong.
    """
    if not low < high:
        raise TrimError("the code range is empty")
    measured = {}

    def value(code):
        if code not in measured:
            current = float(measure(code))
            if current != current:
                raise TrimError(f"code {code} gave no current")
            measured[code] = current
            codes = sorted(measured)
            for first, second in zip(codes, codes[1:]):
                if measured[second] < measured[first]:
                    raise TrimError(f"current falls from code {first} ({measured[first]:.4g}) "
                                    f"to {second} ({measured[second]:.4g})")
        return measured[code]

    value(low)
    value(high)
    if value(low) >= target:
        return Trim(low, value(low), len(measured), value(low) > target, measured)
    if value(high) <= target:
        return Trim(high, value(high), len(measured), value(high) < target, measured)

    below, above = low, high
    while above - below > 1:
        middle = (below + above) // 2
        if value(middle) < target:
            below = middle
        else:
            above = middle
    code = below if target - value(below) < value(above) - target else above
    return Trim(code, value(code), len(measured), False, measured)
