"""Summary of make trim-samples: trimmed currents, codes, readings and untrimmed spread a corner."""

import argparse
import re
import statistics
import sys
from collections import Counter
from pathlib import Path

KEYS = ["trim_code", "rejected", "pinned", "readings", "iq_untrimmed_ma", "iq_trimmed_ma"]


class RecordError(RuntimeError):
    pass


def read_sample(log_text, name="sample"):
    """The trim bench's printed values of one sample; every key must be there once."""
    found = {}
    for key in KEYS:
        matches = re.findall(rf"(?m)^{key} = (\S+)$", log_text)
        if len(matches) != 1:
            raise RecordError(f"{name}: {key} printed {len(matches)} times")
        try:
            found[key] = float(matches[0])
        except ValueError:
            raise RecordError(f"{name}: {key} = {matches[0]!r} is not a number") from None
    return found


def corner_samples(folder):
    logs = sorted(Path(folder).glob("spec/trim/*_sample_*/command.log"))
    if not logs:
        raise RecordError(f"{folder} holds no trim samples")
    return [read_sample(log.read_text(), log.parent.name) for log in logs]


def summary(samples):
    trimmed = [sample["iq_trimmed_ma"] for sample in samples]
    untrimmed = [sample["iq_untrimmed_ma"] for sample in samples]
    codes = [int(sample["trim_code"]) for sample in samples]
    pairs = Counter(int(sample["readings"]) // 2 for sample in samples)
    return {
        "samples": len(samples),
        "rejected": sum(sample["rejected"] > 0 for sample in samples),
        "pinned": sum(sample["pinned"] > 0 for sample in samples),
        "trimmed_ma": (min(trimmed), max(trimmed)),
        "untrimmed_ma": (min(untrimmed), max(untrimmed)),
        "codes": (min(codes), max(codes)),
        "pairs": dict(sorted(pairs.items())),
        "untrimmed_sigma_pct": 100 * statistics.stdev(untrimmed) / statistics.mean(untrimmed),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/trim_samples/CORNER of each corner")
    options = parser.parse_args(argv)
    print(f"{'corner':<10} {'samples':>7} {'rejected':>8} {'pinned':>6} {'trimmed mA':>15} {'codes':>7} "
          f"{'untrimmed mA':>15} {'sigma':>6}  pairs")
    for folder in options.folders:
        found = summary(corner_samples(folder))
        pairs = " ".join(f"{count}x{number}" for number, count in found["pairs"].items())
        print(f"{Path(folder).name:<10} {found['samples']:>7} {found['rejected']:>8} {found['pinned']:>6} "
              f"{found['trimmed_ma'][0]:>7.2f}-{found['trimmed_ma'][1]:<7.2f} "
              f"{found['codes'][0]:>3}-{found['codes'][1]:<3} "
              f"{found['untrimmed_ma'][0]:>7.2f}-{found['untrimmed_ma'][1]:<7.2f} {found['untrimmed_sigma_pct']:>5.1f}%  {pairs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
