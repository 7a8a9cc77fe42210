import json
import math

import pytest

from pa60 import model as pa_model
from pa60.model import Model, ModelError


def make(**changes):
    values = dict(vdd_v=1.2, gain_db=10.0, phase_deg=-110.0, psat_dbm=15.0, smoothness=1.0,
                  am_pm_deg_per_mw=0.0, am_pm_deg_per_mw2=0.0, gain_vdd_per_v=0.0, gain_base_per_v=0.0,
                  base_dc_per_v=0.0, ripple_hz=10e6, base_ripple_re=0.0, base_ripple_im=0.0, sat_vdd_per_v=1.25, sat_base_per_v=0.0)
    values.update(changes)
    return Model(**values)


# AM-AM

def test_p1db_of_a_rapp_law_in_closed_form():
    # p = 1: u^2 = 10^0.1 - 1, so P1dB lies 5.868 dB + 1 dB below Psat
    pin, pout = make().p1db()
    assert pout == pytest.approx(15.0 - 5.8682 - 1.0, abs=1e-3)
    assert pout - pin == pytest.approx(9.0, abs=1e-9)
    # p = 2: u^4 = 10^0.2 - 1
    pin, pout = make(smoothness=2.0).p1db()
    assert pout == pytest.approx(15.0 - 1.1645 - 1.0, abs=1e-3)


def test_output_loses_exactly_one_db_at_its_p1db():
    for smoothness in (0.7, 1.0, 2.6, 6.0):
        amplifier = make(smoothness=smoothness)
        pin, pout = amplifier.p1db()
        assert amplifier.output(pin)[0] == pytest.approx(pout, abs=1e-9)
        assert amplifier.output(pin - 60)[0] - (pin - 60) == pytest.approx(10.0, abs=1e-3)


def test_output_saturates_at_psat():
    amplifier = make(smoothness=3.0)
    assert amplifier.output(40.0)[0] == pytest.approx(15.0, abs=1e-3)
    assert amplifier.output(20.0)[0] < 15.0


def test_rapp_fit_recovers_a_known_law_from_either_order():
    truth = make(gain_db=8.2, psat_dbm=13.6, smoothness=2.6)
    points = [(pin, truth.output(pin)[0]) for pin in (2.0, 8.0)]
    for order in (points, points[::-1]):
        psat, smoothness = pa_model.fit_rapp(8.2, order)
        assert psat == pytest.approx(13.6, abs=1e-6)
        assert smoothness == pytest.approx(2.6, abs=1e-6)


def test_compression_stays_finite_deep_in_saturation():
    # 40 dB over Psat at p = 20 the output is Psat, so the loss is the whole 40 dB over it
    assert pa_model.compression_db(45.0, 10.0, 15.0, 20.0) == pytest.approx(40.0, abs=1e-9)
    # and it matches 20 log10 of (1 + u^(2p))^(1/(2p)) where that can be evaluated
    for pin, smoothness in ((-10.0, 1.0), (5.0, 2.6), (8.0, 0.5)):
        u = 10 ** ((pin + 10.0 - 15.0) / 20)
        expected = 20 * math.log10((1 + u ** (2 * smoothness)) ** (1 / (2 * smoothness)))
        assert pa_model.compression_db(pin, 10.0, 15.0, smoothness) == pytest.approx(expected, rel=1e-9)


def test_rapp_fit_of_a_hard_law_far_in_compression():
    truth = make(gain_db=6.0, psat_dbm=3.0, smoothness=12.0)
    points = [(pin, truth.output(pin)[0]) for pin in (2.0, 8.0)]
    psat, smoothness = pa_model.fit_rapp(6.0, points)
    assert psat == pytest.approx(3.0, abs=1e-4)
    assert smoothness == pytest.approx(12.0, rel=1e-3)


def test_rapp_fit_refuses_levels_that_do_not_compress():
    with pytest.raises(ModelError):
        pa_model.fit_rapp(8.0, [(2.0, 10.5), (8.0, 15.0)])
    with pytest.raises(ModelError):
        pa_model.fit_rapp(8.0, [(2.0, 9.0), (8.0, 15.5)])
    with pytest.raises(ModelError):
        pa_model.fit_rapp(8.0, [(2.0, 9.0)])


# AM-PM

def test_phase_fit_recovers_both_coefficients_in_either_order():
    for linear, square in ((0.59, -0.031), (0.50, 0.16), (-1.5, 0.3)):
        law = make(am_pm_deg_per_mw=linear, am_pm_deg_per_mw2=square)
        points = [(pin, law.output(pin)[1] - law.phase_deg) for pin in (2.0, 8.0)]
        assert pa_model.fit_phase(points) == pytest.approx((linear, square), abs=1e-9)
        assert pa_model.fit_phase(points[::-1]) == pytest.approx((linear, square), abs=1e-9)
    with pytest.raises(ModelError):
        pa_model.fit_phase([(2.0, 1.0), (2.0, 2.0)])
    with pytest.raises(ModelError):
        pa_model.fit_phase([(2.0, 1.0)])


def test_phase_change_of_a_known_law():
    law = make(am_pm_deg_per_mw=0.5, am_pm_deg_per_mw2=-0.25)
    # 6.0206 dBm is 4 mW: 0.5 * 4 - 0.25 * 16 = -2 degrees
    assert law.output(6.0206)[1] - law.phase_deg == pytest.approx(-2.0, abs=1e-4)


# supply

def test_saturation_slope_fit_recovers_a_known_slope():
    # A_sat following VDD - 0.4 V has a log slope of 1.25 per volt at 1.2 V
    measured = 0.2 * 0.06 + 0.8 * 1.25
    assert pa_model.fit_saturation_slope(0.8, 0.06, measured) == pytest.approx(1.25, abs=1e-9)
    assert pa_model.fit_saturation_slope(0.5, 0.06, measured) == pytest.approx(1.964, abs=1e-9)
    with pytest.raises(ModelError):
        pa_model.fit_saturation_slope(0.05, 0.06, measured)


def test_psat_and_gain_against_vdd():
    amplifier = make(gain_vdd_per_v=0.1, gain_base_per_v=2.0, base_dc_per_v=0.01)
    assert amplifier.psat_at(1.3) == pytest.approx(15.0 + 20 * math.log10(0.9 / 0.8), abs=1e-9)
    assert amplifier.psat_at(1.1) == pytest.approx(15.0 + 20 * math.log10(0.7 / 0.8), abs=1e-9)
    # 0.12 per volt is 1.0423 dB per volt
    assert amplifier.gain_at(1.3) == pytest.approx(10.10423, abs=1e-5)
    assert amplifier.gain_at(1.1) == pytest.approx(9.89577, abs=1e-5)
    with pytest.raises(ModelError):
        amplifier.psat_at(0.3)
    with pytest.raises(ModelError):
        amplifier.psat_at(0.35)


def test_sideband_of_a_small_signal_from_both_paths():
    # 0.1 per volt from the collector alone: 10 mV gives an index of 1e-3, sidebands at -66.02 dBc
    alone = make(gain_vdd_per_v=0.1)
    assert alone.sideband_dbc(-40.0, 10e-3) == pytest.approx(-66.02, abs=0.01)
    assert alone.sideband_dbc(-40.0, 20e-3) == pytest.approx(-60.00, abs=0.01)
    # the base path adds in phase, or takes away with the transfer's sign swapped
    adding = make(gain_vdd_per_v=0.1, gain_base_per_v=10.0, base_ripple_re=0.01)
    taking = make(gain_vdd_per_v=0.1, gain_base_per_v=10.0, base_ripple_re=-0.005)
    assert adding.sideband_dbc(-40.0, 10e-3) == pytest.approx(-60.00, abs=0.01)
    assert taking.sideband_dbc(-40.0, 10e-3) == pytest.approx(-72.04, abs=0.01)
    # in quadrature the two add as a vector
    quadrature = make(gain_vdd_per_v=0.1, gain_base_per_v=10.0, base_ripple_im=0.01)
    assert quadrature.sideband_dbc(-40.0, 10e-3) == pytest.approx(20 * math.log10(math.hypot(0.1, 0.1) * 5e-3),
                                                                 abs=0.01)


def test_sideband_of_a_saturated_carrier_comes_from_the_knee():
    amplifier = make(gain_vdd_per_v=0.1, smoothness=3.0)
    # 1 / (1.2 V - 0.4 V) = 1.25 per volt: 10 mV gives sidebands at -44.08 dBc
    assert amplifier.sideband_dbc(30.0, 10e-3) == pytest.approx(-44.08, abs=0.01)
    share = amplifier.saturation_share(5.0)
    expected = 20 * math.log10(((1 - share) * 0.1 + share * 1.25) * 5e-3)
    assert amplifier.sideband_dbc(5.0, 10e-3) == pytest.approx(expected, abs=1e-9)
    # the base path of a saturated carrier adds through S_bsat, and takes away with it negative
    adding = make(gain_vdd_per_v=0.1, smoothness=3.0, sat_base_per_v=50.0, base_ripple_re=0.005)
    taking = make(gain_vdd_per_v=0.1, smoothness=3.0, sat_base_per_v=-50.0, base_ripple_re=0.005)
    assert adding.sideband_dbc(30.0, 10e-3) == pytest.approx(20 * math.log10(1.5 * 5e-3), abs=0.01)
    assert taking.sideband_dbc(30.0, 10e-3) == pytest.approx(20 * math.log10(1.0 * 5e-3), abs=0.01)


def test_sideband_needs_a_ripple():
    with pytest.raises(ModelError):
        make(gain_vdd_per_v=0.1).sideband_dbc(0.0, 0.0)
    with pytest.raises(ModelError):
        make(gain_vdd_per_v=0.1).sideband_dbc(0.0, -10e-3)


# parameters

def test_parameters_round_trip(tmp_path):
    amplifier = make(smoothness=2.6, am_pm_deg_per_mw=0.7, am_pm_deg_per_mw2=-0.1)
    amplifier.to_json(tmp_path / "model.json", "tt")
    again, corner = Model.from_json(tmp_path / "model.json")
    assert again == amplifier
    assert corner == "tt"
    record = json.loads((tmp_path / "model.json").read_text())
    assert set(record["parameters"]) == set(pa_model.SOURCES)
    assert all(item["source"] for item in record["parameters"].values())


@pytest.mark.parametrize("damage", ["missing", "nan", "text", "unknown", "garbled", "no_value"])
def test_damaged_parameters_fail(tmp_path, damage):
    path = tmp_path / "model.json"
    make().to_json(path, "tt")
    record = json.loads(path.read_text())
    parameters = record["parameters"]
    if damage == "missing":
        del parameters["psat_dbm"]
    elif damage == "nan":
        parameters["smoothness"]["value"] = float("nan")
    elif damage == "text":
        parameters["gain_db"]["value"] = "8.3 dB"
    elif damage == "unknown":
        parameters["gain_dB"] = {"value": 8.3}
    elif damage == "no_value":
        parameters["sat_vdd_per_v"] = {"unit": "1/V"}
    text = json.dumps(record)
    if damage == "garbled":
        text = text[: len(text) // 2]
    path.write_text(text)
    with pytest.raises(ModelError):
        Model.from_json(path)


@pytest.mark.parametrize("changes", [dict(smoothness=0.0), dict(smoothness=-1.0), dict(am_pm_deg_per_mw=float("nan")),
                                     dict(sat_vdd_per_v=0.0), dict(sat_vdd_per_v=-1.0), dict(ripple_hz=0.0),
                                     dict(gain_db=float("inf")), dict(psat_dbm=True)])
def test_impossible_parameters_fail(changes):
    with pytest.raises(ModelError):
        make(**changes)
