import numpy as np
import pytest

from pa60 import measure, spice

STEP = 0.25e-12
F_ODD = 40e9


def ring(rate_per_ns, duration=2.1e-9, start=100e-12, amplitude=0.1):
    time = np.arange(int(round(duration / STEP)) + 1) * STEP
    since = np.clip(time - start, 0, None)
    wave = amplitude * np.exp(rate_per_ns * since * 1e9) * np.sin(2 * np.pi * F_ODD * since)
    return time, np.where(time >= start, wave, 0.0)


def test_window_peaks_of_a_known_decay():
    time, wave = ring(-1.0)
    peaks = measure.window_peaks(time, wave, 100e-12, 250e-12, 8)
    assert len(peaks) == 8
    # each window starts 250 ps after the last, so its peak falls by exp(-0.25)
    assert peaks[2] / peaks[1] == pytest.approx(np.exp(-0.25), rel=0.02)


def test_growing_mode_fails_and_decaying_mode_passes():
    time, wave = ring(+2.0)
    assert measure.growth(measure.window_peaks(time, wave, 100e-12, 250e-12, 8), 1e-9) == pytest.approx(
        np.exp(0.5), rel=0.02)
    time, wave = ring(-2.0)
    assert measure.growth(measure.window_peaks(time, wave, 100e-12, 250e-12, 8), 1e-9) == pytest.approx(
        np.exp(-0.5), rel=0.02)


def test_small_growing_mode_under_a_large_decaying_one_is_still_seen():
    time, fast = ring(-20.0, amplitude=0.1)
    _, slow = ring(+3.0, amplitude=1e-6)
    peaks = measure.window_peaks(time, fast + slow, 100e-12, 250e-12, 8)
    assert peaks[-1] < peaks[0]
    assert measure.growth(peaks, 1e-9) > 1.5


def test_response_below_the_floor_counts_as_decayed():
    time, wave = ring(-20.0)
    peaks = measure.window_peaks(time, wave, 100e-12, 250e-12, 8)
    assert measure.growth(peaks, 1e-6) == 0.0


def test_growth_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.growth([0.1, 0.01], 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.growth([0.1, float("nan"), 0.01], 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.growth([1e-7, 1e-8, 1e-9], 1e-6)
    time, wave = ring(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.window_peaks(time, wave, 100e-12, 250e-12, 9)


def test_worst_growth_in_both_orders():
    assert measure.worst_growth([0.0, 1.3]) == 1.3
    assert measure.worst_growth([1.3, 0.0]) == 1.3
    with pytest.raises(measure.MeasureError):
        measure.worst_growth([])


def test_free_part_removes_what_repeats_with_the_carrier():
    time = np.arange(8001) * (1 / 60e9 / 72)
    carrier = 0.5 * np.sin(2 * np.pi * 60e9 * time) + 0.1 * np.sin(2 * np.pi * 240e9 * time)
    free = 1e-3 * np.sin(2 * np.pi * F_ODD * time)
    part = measure.free_part(time, carrier + free, 60e9)
    late = time > 1e-9
    assert np.abs(part[late]).max() == pytest.approx(2e-3 * abs(np.sin(np.pi * F_ODD / 60e9)), rel=0.05)
    assert np.abs(measure.free_part(time, carrier, 60e9)[late]).max() < 1e-9
    with pytest.raises(measure.MeasureError):
        measure.free_part(np.arange(8001) * STEP, carrier, 60e9)


NEGATIVE_RESONATOR = """* 40 GHz parallel resonator with a negative resistance, kicked
l1 a 0 15.83p
c1 a 0 1p
r1 a 0 {resistance}
ikick 0 a pulse(0 10m 100p 0.2p 0.2p 1p 1)
.options method=trap
.control
tran 0.25p 2.1n 0 0.25p
linearize v(a)
wrdata ring.txt v(a)
.endc
.end
"""


@pytest.mark.parametrize("resistance, grows", [(-2000, True), (2000, False)])
def test_resonator_with_negative_resistance_fails_the_measurement(tmp_path, resistance, grows):
    spice.run(NEGATIVE_RESONATOR.format(resistance=resistance), tmp_path, "ring")
    data = spice.table(tmp_path / "ring.txt", ["a"])
    peaks = measure.window_peaks(data["time"], data["a"], 100e-12, 250e-12, 8)
    result = measure.growth(peaks, 1e-4 * np.abs(data["a"]).max())
    assert (result > 1) == grows
