from pathlib import Path

import pytest

from pa60 import mim

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """.subckt leaf a b
XC1 a b cap_cmim w=10e-6 l=20e-6 m=3
XC2 a b vss cap_rfcmim w=5e-6 l=5e-6 wfeed=5e-6
XR1 a b vss rppd w=1e-6 l=2e-6
.ends
.subckt top a b
x1 a b leaf
x2 a b
+ leaf
XC9 a b cap_cmim w=30e-6 l=30e-6 m=1
.ends
"""


def test_area_through_the_hierarchy(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(NETLIST)
    area, largest, count = mim.report([path], top="top")
    assert count == 2 * (3 + 1) + 1
    assert area == pytest.approx(2 * (3 * 200 + 25) + 900)
    assert largest[2:] == (30.0, 30.0)


def test_m_on_an_own_subcircuit_and_a_missing_top_fail(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(NETLIST.replace("x1 a b leaf", "x1 a b leaf m=2"))
    with pytest.raises(mim.NetlistError):
        mim.report([path], top="top")
    with pytest.raises(mim.NetlistError):
        mim.report([path], top="absent")
    with pytest.raises(FileNotFoundError):
        mim.report([tmp_path / "none.spice"], top="top")


def test_macro_within_its_mim_budget():
    paths = sorted((ROOT / "build" / "xschem").glob("*.spice")) + [ROOT / "spice" / "pa60.spice",
                                                                   ROOT / "spice" / "pa60_core.spice"]
    assert len(paths) > 2, "netlists are missing: run make netlist first"
    area, largest, _ = mim.report(paths)
    assert area <= 87000
    assert largest[2] * largest[3] * mim.MIM_FF_PER_UM2 * 1e-3 <= 8.0
