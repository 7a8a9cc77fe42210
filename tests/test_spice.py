import pytest

from pa60 import spice

DIVIDER = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 {bottom}
.control
op
print v(b)
let ratio = v(b) / v(a)
print ratio
.endc
.end
"""


def test_values_of_a_known_divider(tmp_path):
    log = spice.run(DIVIDER.format(bottom="3k"), tmp_path, "divider")
    found = spice.values(log, ["v(b)", "ratio"])
    assert found["v(b)"] == pytest.approx(0.9)
    assert found["ratio"] == pytest.approx(0.75)


def test_missing_or_garbled_values_fail():
    with pytest.raises(spice.SimulationError):
        spice.values("ratio = 0.75\n", ["gain"])
    with pytest.raises(spice.SimulationError):
        spice.values("gain = nan\n", ["gain"])
    with pytest.raises(spice.SimulationError):
        spice.values("gain = fast\n", ["gain"])


def test_error_in_a_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(bottom="3k").replace("r2 b 0", "x2 b 0 nosuchcell"), tmp_path, "broken")


def test_first_passing_deck_is_taken(tmp_path):
    broken = DIVIDER.format(bottom="3k").replace("r2 b 0", "x2 b 0 nosuchcell")
    log, failed = spice.run_first([broken, DIVIDER.format(bottom="1k")], tmp_path, "divider")
    assert failed == 1
    assert spice.values(log, ["v(b)"])["v(b)"] == pytest.approx(0.6)
    with pytest.raises(spice.SimulationError):
        spice.run_first([broken, broken], tmp_path, "divider")


def test_environment_needs_signoff(monkeypatch):
    for name in ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"]:
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert spice.environment()["seed"] == 0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        spice.environment()


def test_header_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=3\n.temp 27\n.param vdd=1.2\n")
    assert ".temp 85\n" in spice.header(path, 85.0)
    assert ".temp 27\n" in spice.header(path)
    path.write_text(".param vdd=1.2\n")
    with pytest.raises(spice.SimulationError):
        spice.header(path, 85.0)
