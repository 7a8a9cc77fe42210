import math

import numpy as np
import pytest

from pa60 import measure

F0 = 60e9
STEP = 0.1e-12


def record(duration=1e-9):
    return np.arange(int(round(duration / STEP)) + 1) * STEP


def test_tone_power_of_a_known_sine():
    time = record()
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.2 * np.cos(4 * np.pi * F0 * time)
    assert measure.tone_power(time, wave, F0, 30) == pytest.approx(0.5 ** 2 / 100, rel=1e-6)
    assert abs(measure.tone(time, wave, F0, 30)) == pytest.approx(0.5, rel=1e-6)


def test_dbm_and_available_power():
    assert measure.dbm(1e-3) == pytest.approx(0.0)
    assert measure.dbm(10e-3) == pytest.approx(10.0)
    emf = measure.emf_for(-15.0)
    assert emf == pytest.approx(0.11247, rel=1e-4)
    assert measure.available_dbm(emf) == pytest.approx(-15.0)
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


def test_window_needs_uniform_whole_cycles():
    time = record()
    assert measure.window(time, F0, 30) == (len(time) - 5000, len(time))
    with pytest.raises(measure.MeasureError):
        measure.window(time, F0, 30.5)
    with pytest.raises(measure.MeasureError):
        measure.window(time, F0, 100)
    bent = time.copy()
    bent[5] += STEP / 3
    with pytest.raises(measure.MeasureError):
        measure.tone_power(bent, np.sin(2 * np.pi * F0 * bent), F0, 30)


def test_late_mean_and_peak():
    time = record()
    wave = 1.2 + 0.8 * np.sin(2 * np.pi * F0 * time)
    assert measure.late_mean(time, wave, F0, 30) == pytest.approx(1.2, abs=1e-9)
    assert measure.late_peak(time, wave, F0, 30) == pytest.approx(2.0, abs=1e-4)
    assert measure.late_peak(time, -wave, F0, 30) == pytest.approx(-0.4, abs=1e-4)


def test_slope_sign_and_size():
    time = record()
    ripple = 1e-3 * np.sin(2 * np.pi * F0 * time)
    assert measure.slope(time, 0.9 + 2e5 * time + ripple, F0, 0.3e-9) == pytest.approx(2e5, rel=1e-3)
    assert measure.slope(time, 0.9 - 2e5 * time + ripple, F0, 0.3e-9) == pytest.approx(-2e5, rel=1e-3)


def test_garbled_waveforms_fail():
    time = record()
    with pytest.raises(measure.MeasureError):
        measure.tone_power(time, np.zeros(len(time) - 1), F0, 30)
    wave = np.sin(2 * np.pi * F0 * time)
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.late_mean(time, wave, F0, 30)
    with pytest.raises(measure.MeasureError):
        measure.slope(time[::-1], time, F0, 0.0)


PIN = [-20.0, -10.0, -5.0, 0.0, 2.0, 4.0]


def test_compression_point_known_answer():
    gain = [10.0, 10.0, 10.0, 9.5, 8.5, 7.0]
    pout = [p + g for p, g in zip(PIN, gain)]
    pin_c, pout_c = measure.compression(PIN, pout)
    assert pin_c == pytest.approx(1.0)
    assert pout_c == pytest.approx(10.0)


def test_compression_after_expansion():
    gain = [10.0, 10.4, 10.6, 9.8, 8.8, 7.0]
    pout = [p + g for p, g in zip(PIN, gain)]
    pin_c, pout_c = measure.compression(PIN, pout)
    assert pin_c == pytest.approx(1.6)
    assert pout_c == pytest.approx(10.6)


def test_compression_fails_without_it():
    with pytest.raises(measure.MeasureError):
        measure.compression(PIN, [p + 10 for p in PIN])
    with pytest.raises(measure.MeasureError):
        measure.compression(PIN[::-1], [p + 10 for p in PIN[::-1]])
    with pytest.raises(measure.MeasureError):
        measure.compression(PIN, [1.0, 2.0, math.nan, 4.0, 5.0, 6.0])
    with pytest.raises(measure.MeasureError):
        measure.compression(PIN[:2], [1.0, 2.0])


def test_value_at_a_level():
    assert measure.at_level(PIN, [10, 20, 30, 40, 50, 60], 1.0) == pytest.approx(45.0)
    with pytest.raises(measure.MeasureError):
        measure.at_level(PIN, [10, 20, 30, 40, 50, 60], 5.0)


def test_power_added_efficiency():
    pae = measure.pae_pct([-10.0, 0.0, 3.0], [0.0, 10.0, 11.0], [0.05, 0.09, 0.09])
    assert pae[1] == pytest.approx(10.0)
    assert pae[0] == pytest.approx(100 * (1e-3 - 1e-4) / 0.05)
    assert int(np.argmax(pae)) == 2
    pae = measure.pae_pct([-10.0, 0.0, 3.0], [0.0, 11.0, 10.0], [0.05, 0.09, 0.09])
    assert int(np.argmax(pae)) == 1
    with pytest.raises(measure.MeasureError):
        measure.pae_pct([-10.0, 0.0, 3.0], [0.0, 10.0, 11.0], [0.05, 0.0, 0.09])


def test_worse_unit_in_both_orders():
    time = record()
    low = 1.2 + 0.8 * np.sin(2 * np.pi * F0 * time)
    high = 1.2 + 1.1 * np.sin(2 * np.pi * F0 * time)
    assert measure.largest_peak(time, [low, high], F0, 30) == pytest.approx(2.3, rel=1e-4)
    assert measure.largest_peak(time, [high, low], F0, 30) == pytest.approx(2.3, rel=1e-4)
    reversed_base = -20e-6 + 0 * time
    forward_base = 15e-6 + 0 * time
    assert measure.lowest_mean(time, [reversed_base, forward_base], F0, 30) == pytest.approx(-20e-6)
    assert measure.lowest_mean(time, [forward_base, reversed_base], F0, 30) == pytest.approx(-20e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_peak(time, [], F0, 30)
