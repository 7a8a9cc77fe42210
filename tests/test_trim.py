import math
import random

import pytest

from pa60 import trim

TARGET = trim.TARGET_MA
LIMIT = trim.TOLERANCE * TARGET
LSB = TARGET / 64


class Part:
    """A macro beside an idle baseband on one supply, read as a tester reads it."""

    def __init__(self, currents, baseband=5.0, drift=0.0, leakage=0.002, noise=0.0, seed=None):
        self.currents = list(currents)
        self.baseband = baseband
        self.drift = drift
        self.leakage = leakage
        self.noise = noise
        self.random = random.Random(seed)
        self.calls = []

    def __call__(self, code, enable):
        load = self.baseband + self.drift * len(self.calls)
        self.calls.append((code, enable))
        value = load + (self.currents[code] if enable else self.leakage)
        if self.noise:
            value += self.random.gauss(0.0, self.noise)
        return value

    def true(self, code):
        return self.currents[code] - self.leakage


def dac(gain=1.0, dnl=None, offset=0.0):
    dnl = dnl or [0.0] * trim.CODES
    return [offset + gain * LSB * (trim.FIXED_STEPS + code + dnl[code]) for code in range(trim.CODES)]


def line(at_15, step):
    return [at_15 + step * (code - 15) for code in range(trim.CODES)]


def nearest(part):
    return min(range(trim.CODES), key=lambda code: abs(part.true(code) - TARGET))


def population(seed, count, gains=(0.8, 1.25), dnl=0.45):
    generator = random.Random(seed)
    for _ in range(count):
        steps = [generator.uniform(-dnl, dnl) for _ in range(trim.CODES)]
        yield Part(dac(generator.uniform(*gains), steps), baseband=generator.uniform(0.0, 10.0))


# nearest code, both orders

def test_target_nearer_the_lower_code():
    part = Part(line(33.90, 0.50))
    result = trim.trim(part)
    assert (result.code, result.accepted, result.pinned) == (15, True, False)
    assert result.reading_ma == pytest.approx(part.true(15), abs=1e-9)


def test_target_nearer_the_upper_code():
    part = Part(line(33.60, 0.50))
    result = trim.trim(part)
    assert (result.code, result.accepted, result.pinned) == (16, True, False)
    assert result.reading_ma == pytest.approx(part.true(16), abs=1e-9)


def test_reading_is_the_macro_alone():
    part = Part(line(33.90, 0.50), baseband=9.0, leakage=0.05)
    result = trim.trim(part)
    assert result.reading_ma == pytest.approx(33.85, abs=1e-9)
    assert result.table == {code: pytest.approx(part.true(code), abs=1e-9) for code in result.table}


def test_enable_swapped_is_rejected():
    part = Part(dac())
    result = trim.trim(lambda code, enable: part(code, not enable))
    assert not result.accepted
    assert "below range" in result.reason


# monotonic parts

def test_nominal_part_takes_three_pairs_at_most():
    for gain in [0.78 + 0.01 * step for step in range(46)]:
        part = Part(dac(gain))
        result = trim.trim(part)
        assert result.readings <= 6, gain
        if abs(part.true(nearest(part)) - TARGET) <= LIMIT:
            assert result.accepted and result.code == nearest(part), gain


def test_parts_with_dnl_take_the_nearest_code():
    accepted = 0
    for part in population(seed=11, count=2000):
        result = trim.trim(part)
        best = nearest(part)
        if abs(part.true(best) - TARGET) <= LIMIT:
            assert result.accepted and result.code == best
            accepted += 1
        else:
            assert not result.accepted
        assert result.readings == len(part.calls) <= trim.WORST_READINGS
    assert accepted > 1500


def test_worst_count_is_reached_and_never_passed():
    counts = []
    for ties_above in (False, True):
        below, above = -1, trim.CODES
        calls = []

        # The adversary answers every probe so that the most codes stay unknown, and never
        # contradicts a monotonic DAC.
        def adversary(code, enable):
            nonlocal below, above
            calls.append(code)
            if not enable:
                return 5.0
            left, right = code - below - 1, above - code - 1
            if left > right or (left == right and ties_above):
                above = code
                return 5.0 + TARGET + 3.0 + 0.01 * code
            below = code
            return 5.0 + TARGET - 3.0 + 0.01 * code

        result = trim.trim(adversary)
        assert result.readings == len(calls)
        counts.append(result.readings)
    assert max(counts) == trim.WORST_READINGS == 12


# code range

@pytest.mark.parametrize("at_0, accepted", [(35.5, True), (35.9, True), (36.2, False), (37.0, False)])
def test_pinned_at_code_0(at_0, accepted):
    part = Part([at_0 + LSB * code for code in range(trim.CODES)], leakage=0.0)
    result = trim.trim(part)
    assert (result.code, result.pinned, result.accepted) == (0, True, accepted)
    assert accepted or "above range" in result.reason


@pytest.mark.parametrize("at_31, accepted", [(32.5, True), (32.1, True), (31.8, False), (30.0, False)])
def test_pinned_at_code_31(at_31, accepted):
    part = Part([at_31 - LSB * (31 - code) for code in range(trim.CODES)], leakage=0.0)
    result = trim.trim(part)
    assert (result.code, result.pinned, result.accepted) == (31, True, accepted)
    assert accepted or "below range" in result.reason


def test_gap_around_the_target_is_rejected():
    currents = [31.5 + 0.01 * code if code < 20 else 36.6 + 0.01 * code for code in range(trim.CODES)]
    result = trim.trim(Part(currents, leakage=0.0))
    assert not result.accepted and not result.pinned
    assert "codes 19 and 20" in result.reason


# noise

def noisy_population(seed, count):
    """Parts near either end of the code range and with wide gaps, where a reading decides."""
    generator = random.Random(seed)
    for index in range(count):
        kind = index % 3
        steps = [generator.uniform(-0.45, 0.45) for _ in range(trim.CODES)]
        if kind == 0:
            currents = dac(generator.uniform(35.5, 37.0) / dac()[0], steps)
        elif kind == 1:
            currents = dac(generator.uniform(31.0, 32.5) / dac()[31], steps)
        else:
            gap = generator.randrange(8, 24)
            currents = dac(generator.uniform(0.9, 1.1), steps)
            currents = [value + (generator.uniform(3.5, 4.5) if code >= gap else 0.0)
                        for code, value in enumerate(currents)]
        yield currents, generator.randrange(1 << 30)


def escapes(noise, told, seed=5, count=3000):
    found = rejected = 0
    for currents, part_seed in noisy_population(seed, count):
        part = Part(currents, noise=noise, seed=part_seed)
        result = trim.trim(part, noise_ma=told)
        rejected += not result.accepted
        if result.accepted and abs(part.true(result.code) - TARGET) > LIMIT:
            found += 1
    return found, rejected


def test_noise_never_takes_a_code_outside_the_limit():
    assert escapes(noise=trim.MAX_NOISE_MA, told=trim.MAX_NOISE_MA)[0] == 0


def test_same_noise_unguarded_takes_codes_outside_the_limit():
    assert escapes(noise=trim.MAX_NOISE_MA, told=0.0)[0] > 0


def test_noise_of_a_tenth_of_a_milliamp_costs_no_good_part():
    rejected = 0
    for index, part in enumerate(population(seed=13, count=2000, gains=(0.85, 1.2), dnl=0.3)):
        part.noise, part.random = 0.1, random.Random(index)
        result = trim.trim(part, noise_ma=0.1)
        rejected += not result.accepted
        assert abs(part.true(result.code) - TARGET) <= LSB + 4 * math.sqrt(2) * 0.1
    assert rejected == 0


@pytest.mark.parametrize("noise", [-0.1, trim.MAX_NOISE_MA + 0.01, math.nan, "0.1"])
def test_noise_outside_its_range_fails(noise):
    with pytest.raises(ValueError):
        trim.trim(Part(dac()), noise_ma=noise)


# non-monotonic DAC

def test_major_carry_falling_never_takes_a_code_outside_the_limit():
    accepted = 0
    for gain in [0.8 + 0.002 * step for step in range(226)]:
        currents = dac(gain)
        currents = [value - (3 * LSB if code >= 16 else 0.0) for code, value in enumerate(currents)]
        part = Part(currents)
        result = trim.trim(part)
        if result.accepted:
            accepted += 1
            assert abs(part.true(result.code) - TARGET) <= LIMIT
    assert accepted > 150


def test_scrambled_dac_never_takes_a_code_outside_the_limit():
    generator = random.Random(17)
    for _ in range(2000):
        currents = [generator.uniform(26.0, 42.0) for _ in range(trim.CODES)]
        part = Part(currents)
        result = trim.trim(part)
        assert result.readings <= trim.WORST_READINGS
        if result.accepted:
            assert abs(part.true(result.code) - TARGET) <= LIMIT


def test_falling_upper_half_is_rejected_without_a_local_search():
    currents = [33.0 + 0.5 * code for code in range(16)] + [20.0 + 0.3 * code for code in range(16)]
    result = trim.trim(Part(currents, leakage=0.0))
    assert not result.accepted
    assert "below range" in result.reason
    assert abs(currents[2] - TARGET) <= LIMIT


# baseband drift

def test_readings_come_in_pairs_at_one_code():
    part = Part(dac(1.1))
    trim.trim(part)
    assert [enable for _, enable in part.calls] == [True, False] * (len(part.calls) // 2)
    assert all(part.calls[index][0] == part.calls[index + 1][0] for index in range(0, len(part.calls), 2))


@pytest.mark.parametrize("drift", [0.3, -0.3])
def test_baseband_drifting_between_readings(drift):
    for gain in [0.8 + 0.01 * step for step in range(45)]:
        part = Part(dac(gain), baseband=5.0, drift=drift)
        result = trim.trim(part)
        assert result.accepted
        assert abs(part.true(result.code) - TARGET) <= gain * LSB / 2 + abs(drift) + 1e-9, gain
        assert result.reading_ma == pytest.approx(part.true(result.code) - drift, abs=1e-9)


# bad readings

@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "34.1", b"34.1", True, [34.1]])
@pytest.mark.parametrize("at", [0, 1, 3])
def test_bad_reading_fails(bad, at):
    part = Part(dac())

    def read(code, enable):
        value = part(code, enable)
        return bad if len(part.calls) - 1 == at else value

    with pytest.raises(trim.TrimError):
        trim.trim(read)


def test_numpy_readings_are_taken():
    numpy = pytest.importorskip("numpy")
    part = Part(line(33.90, 0.50))
    result = trim.trim(lambda code, enable: numpy.float64(part(code, enable)))
    assert (result.code, result.accepted) == (15, True)
