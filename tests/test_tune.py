import math

import numpy as np
import pytest

from pa60 import tune

DECK = """* corner deck
.param feed_scale_b=1 feed_scale_c=1 feed_scale_e=1
xline_in_a n_in base_a vss line z0=20.8 len=664u w=61u
xline_in_b n_in base_b vss line z0=20.8 len=664u w=61u
xstub_a base_a bf_a vss line z0=105 len=1138u w=4u
xstub_b base_b bf_b vss line z0=105 len=1138u w=4u
xunit_a c_a b_a e_a vss pa_unit
xcold_a vdd vss vss cap_rfcmim w=56.8u l=56.8u wfeed=5u
xcold_b vdd vss vss cap_rfcmim w=56.8u l=56.8u wfeed=5u
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
"""

CELLS = """.subckt pa_unit c b e vss
X2 b bq2 vss cap_rfcmim l=14u w=14u wfeed=5u
X4 b bq4 vss cap_rfcmim l=14u w=14u wfeed=5u
X5 b bq3 vss cap_rfcmim l=14u w=14u wfeed=5u
X6 b bq1 vss cap_rfcmim l=14u w=14u wfeed=5u
.ends pa_unit
.subckt dc_block a b vss
X1 a b vss cap_rfcmim l=20u w=20u wfeed=5u
.ends dc_block
"""


@pytest.mark.parametrize("z0", [20.8, 40.9, 105.0])
def test_width_gives_back_its_impedance(z0):
    assert tune.microstrip_z0(tune.microstrip_width(z0)) == pytest.approx(z0, rel=1e-6)


def test_wider_strip_has_lower_impedance():
    assert tune.microstrip_width(20.8) > tune.microstrip_width(40.9) > tune.microstrip_width(105.0)
    assert 25 < tune.microstrip_width(40.9) < 30


def test_impedance_out_of_reach_is_refused():
    with pytest.raises(tune.TuneError):
        tune.microstrip_width(300.0)


def test_rewrite_sets_both_units_the_feeds_and_the_code():
    settings = {"xline_in": {"z0": 25.0, "len": 500e-6, "w": 50e-6}, "xcold": {"w": 40e-6}}
    text = tune.rewrite(DECK, settings, feeds=(0.7, 1.3, 0.7), code=5)
    assert "xline_in_a n_in base_a vss line z0=25 len=500u w=50u" in text
    assert "xline_in_b n_in base_b vss line z0=25 len=500u w=50u" in text
    assert "xstub_a base_a bf_a vss line z0=105 len=1138u w=4u" in text
    assert "xcold_b vdd vss vss cap_rfcmim w=40u l=40u wfeed=5u" in text
    assert ".param feed_scale_b=0.7 feed_scale_c=1.3 feed_scale_e=0.7" in text
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("vtrim")]
    assert levels == ["0", "0", "{vdd}", "0", "{vdd}"]


def test_rewrite_refuses_a_deck_without_the_instance():
    with pytest.raises(tune.TuneError, match="xchoke"):
        tune.rewrite(DECK, {"xchoke": {"z0": 30.0}})


def test_bypass_is_resized_in_the_unit_only():
    text = tune.rewrite_cells(CELLS, {"xunit": {"bypass": 10e-6}})
    assert text.count("cap_rfcmim l=10u w=10u") == 4
    assert "cap_rfcmim l=20u w=20u" in text
    assert tune.current_values("", text, [tune.BYPASS]) == pytest.approx([10e-6])


def test_figures_of_a_failed_run_are_not_numbers():
    log = "s21_db = 8.5\ns11_db = -12\nk_min = 1.2\nmu_min = 1.01\nmu_min_above_10ghz = 1.05\n"
    assert tune.figures(log)["s21_db"] == 8.5
    failed = tune.figures("Error: The operating point could not be simulated successfully.\n" + log)
    assert all(math.isnan(value) for value in failed.values())
    assert math.isnan(tune.figures("s21_db = 8.5\n")["k_min"])


@pytest.mark.parametrize("order", [1, -1])
def test_binding_takes_the_smallest_margin_in_either_order(order):
    checks = [("s21_db", 8.0, 1.0, "min"), ("s11_db", -12.0, 3.0, "max")][::order]
    result = {"s21_db": 8.5, "s11_db": -9.0}
    assert tune.binding(result, checks) == (pytest.approx(-1.0), "s11_db")
    result = {"s21_db": 7.0, "s11_db": -15.0}
    assert tune.binding(result, checks) == (pytest.approx(-1.0), "s21_db")
    assert tune.margin({"s21_db": math.nan, "s11_db": -20.0}, checks) == -10.0


def test_search_finds_the_peak_inside_the_cube():
    peak = np.array([0.3, 0.7, 0.55])
    point, score = tune.nelder_mead(lambda x: -np.sum((x - peak) ** 2), np.array([0.5, 0.5, 0.5]),
                                    np.full(3, 0.1), 300)
    assert point == pytest.approx(peak, abs=0.02)
    assert score > -1e-3


def test_quarter_wave_line_inverts_the_load():
    quarter = 2.99792458e8 / 60e9 / math.sqrt(3.2) / 4
    impedance = tune._into(tune.line_abcd(50.0, quarter), 100.0)
    assert impedance.real == pytest.approx(25.0, rel=0.1)
    assert abs(impedance.imag) < 5.0


def test_collector_load_agrees_with_ngspice():
    # ngspice 45 AC run of spice/line.spice and series_skin with the same values, at 60 GHz
    impedance = tune.collector_load({"z0": 34.72, "len": 204.3e-6}, {"z0": 51.15, "len": 585.6e-6}, 6.68e-12, 0.467)
    assert impedance == pytest.approx(9.7818 + 15.3696j, rel=1e-3)
    assert tune.parallel_resistance(impedance) == pytest.approx(33.93, rel=1e-3)


def test_collector_feed_is_read_and_its_absence_refused():
    core = "xlc_a c_a coll_a series_skin l={6.68p*feed_scale_c} r60=0.467 rdc=0.145\n"
    assert tune.collector_feed(core) == (pytest.approx(6.68e-12), pytest.approx(0.467))
    with pytest.raises(tune.TuneError):
        tune.collector_feed("xlb_a base_a b_a series_skin l=9p r60=1 rdc=0.2\n")
