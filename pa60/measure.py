"""Large-signal figures from sampled waveforms and power sweeps."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def available_dbm(emf_peak, source_ohm=50.0):
    """Available power of a sine source given by its open-circuit peak voltage."""
    return dbm(emf_peak ** 2 / (8 * source_ohm))


def emf_for(pin_dbm, source_ohm=50.0):
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def _check(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3 or not np.all(np.diff(time) > 0):
        raise MeasureError("time must rise and hold at least three samples")
    for wave in waves:
        if np.shape(wave) != time.shape or not np.all(np.isfinite(wave)):
            raise MeasureError("a waveform does not match its time axis or is not finite")
    return time


def window(time, frequency, cycles):
    """Index range holding exactly the last whole cycles of a uniformly sampled record."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
        raise MeasureError("samples are not uniform: linearize before measuring")
    per_cycle = 1.0 / (frequency * step)
    count = int(round(cycles * per_cycle))
    if abs(count - cycles * per_cycle) > 1e-3:
        raise MeasureError(f"{cycles} cycles are not a whole number of samples at this step")
    if count > len(time):
        raise MeasureError(f"record holds fewer than {cycles} cycles")
    return len(time) - count, len(time)


def tone(time, wave, frequency, cycles):
    """Complex peak amplitude of one frequency over the last whole cycles."""
    time = _check(time, wave)
    start, stop = window(time, frequency, cycles)
    phase = np.exp(-2j * np.pi * frequency * time[start:stop])
    return 2 * np.mean(np.asarray(wave)[start:stop] * phase)


def tone_power(time, wave, frequency, cycles, load_ohm=50.0):
    return abs(tone(time, wave, frequency, cycles)) ** 2 / (2 * load_ohm)


def late_mean(time, wave, frequency, cycles):
    time = _check(time, wave)
    start, stop = window(time, frequency, cycles)
    return float(np.mean(np.asarray(wave)[start:stop]))


def late_peak(time, wave, frequency, cycles):
    time = _check(time, wave)
    start, stop = window(time, frequency, cycles)
    return float(np.max(np.asarray(wave)[start:stop]))


def slope(time, wave, frequency, start_time):
    """Slope of a waveform's cycle means after a start time, in its units per second.

    Fitting the cycle means, rather than the samples, keeps the ripple at the carrier and its
    harmonics out of the slope.
    """
    time = _check(time, wave)
    for cycles in range(1, 13):
        try:
            start, stop = window(time, frequency, cycles)
            break
        except MeasureError:
            continue
    else:
        raise MeasureError("no group of up to 12 cycles is a whole number of samples")
    per_cycle = stop - start
    first = int(np.searchsorted(time, start_time))
    count = (len(time) - first) // per_cycle
    if count < 3:
        raise MeasureError("fewer than three whole cycle groups after the start time")
    first = len(time) - count * per_cycle
    means = np.asarray(wave)[first:].reshape(count, per_cycle).mean(axis=1)
    centres = time[first:].reshape(count, per_cycle).mean(axis=1)
    rate, _ = np.polyfit(centres - centres[0], means, 1)
    return float(rate)


def _sweep(pin_dbm, values):
    pin = np.asarray(pin_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pin.ndim != 1 or pin.shape != values.shape or len(pin) < 3:
        raise MeasureError("a sweep needs at least three levels with one value each")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(values)):
        raise MeasureError("a sweep holds values that are not finite")
    if not np.all(np.diff(pin) > 0):
        raise MeasureError("input levels must rise")
    return pin, values


def compression(pin_dbm, pout_dbm, drop_db=1.0):
    """Input and output power where the gain has fallen by drop_db from its small-signal value.

    The small-signal gain is the gain at the lowest level, which must lie well below compression.
    The crossing is interpolated linearly in input power between the two levels around it.
    """
    pin, pout = _sweep(pin_dbm, pout_dbm)
    gain = pout - pin
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls by {drop_db} dB: drive harder")
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    pin_c = pin[k - 1] + share * (pin[k] - pin[k - 1])
    return float(pin_c), float(pin_c + target)


def at_level(pin_dbm, values, pin_target):
    """A swept figure interpolated linearly at an input level inside the sweep."""
    pin, values = _sweep(pin_dbm, values)
    if not pin[0] <= pin_target <= pin[-1]:
        raise MeasureError(f"{pin_target} dBm lies outside the sweep")
    return float(np.interp(pin_target, pin, values))


def pae_pct(pin_dbm, pout_dbm, pdc_w):
    """Power-added efficiency at each level, in percent."""
    pin, pout = _sweep(pin_dbm, pout_dbm)
    pdc = np.asarray(pdc_w, dtype=float)
    if pdc.shape != pin.shape or not np.all(pdc > 0):
        raise MeasureError("DC power must be positive at every level")
    added = 1e-3 * (10 ** (pout / 10) - 10 ** (pin / 10))
    return 100 * added / pdc


def window_peaks(time, wave, start, width, count):
    """Largest magnitude of a waveform in each of count windows of one width from start."""
    time = _check(time, wave)
    if not width > 0 or count < 2:
        raise MeasureError("at least two windows of positive width are needed")
    if start < time[0] or start + count * width > time[-1] * (1 + 1e-9):
        raise MeasureError("the windows do not lie inside the record")
    wave = np.abs(np.asarray(wave, dtype=float))
    peaks = []
    for index in range(count):
        inside = (time >= start + index * width) & (time < start + (index + 1) * width)
        if not np.any(inside):
            raise MeasureError(f"window {index} holds no sample")
        peaks.append(float(wave[inside].max()))
    return peaks


def growth(peaks, floor):
    """Ratio of the last window's peak to the one before it.

    A response that has fallen below floor (the simulator's own error, in the units of the peaks)
    before the last two windows has decayed into noise, where the ratio says nothing, so it counts
    as 0. A mode that grows from a small start is still judged, because only the last two windows
    are compared.
    """
    if len(peaks) < 3 or not all(np.isfinite(peaks)) or not floor > 0:
        raise MeasureError("growth needs at least three finite window peaks and a positive floor")
    if peaks[0] <= floor:
        raise MeasureError("the kick is no larger than the floor")
    if peaks[-2] <= floor:
        return 0.0
    return peaks[-1] / peaks[-2]


def free_part(time, wave, frequency):
    """A waveform less itself one carrier period earlier, zero for the first period.

    What repeats with the carrier cancels exactly, because the record must hold a whole number of
    uniform samples a period, and a free oscillation at another frequency remains.
    """
    time = _check(time, wave)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
        raise MeasureError("samples are not uniform: linearize before measuring")
    per_period = 1.0 / (frequency * step)
    shift = int(round(per_period))
    if abs(per_period - shift) > 1e-4 or shift >= len(time):
        raise MeasureError("a carrier period is not a whole number of samples inside the record")
    wave = np.asarray(wave, dtype=float)
    result = np.zeros_like(wave)
    result[shift:] = wave[shift:] - wave[:-shift]
    return result


def largest_peak(time, waves, frequency, cycles):
    """The larger of several waveforms' peaks over the last whole cycles (the worse unit's Vce)."""
    if not waves:
        raise MeasureError("no waveforms to compare")
    return max(late_peak(time, wave, frequency, cycles) for wave in waves)


def lowest_mean(time, waves, frequency, cycles):
    """The lower of several waveforms' means over the last whole cycles (the more reversed base)."""
    if not waves:
        raise MeasureError("no waveforms to compare")
    return min(late_mean(time, wave, frequency, cycles) for wave in waves)


def worst_growth(growths):
    """The largest of several growth ratios (idle and driven)."""
    values = [float(value) for value in growths]
    if not values or not all(np.isfinite(values)) or min(values) < 0:
        raise MeasureError("growth ratios must be finite and not negative")
    return max(values)
