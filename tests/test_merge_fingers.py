import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell a b g vdd
X0 a g b vdd sg13_lv_pmos ad=2p pd=10u as=3p ps=12u w=16u l=1u
X1 b g a vdd sg13_lv_pmos ad=5p pd=20u as=7p ps=30u w=16u l=1u
X2 a g b vdd sg13_lv_pmos ad=11p pd=40u as=13p ps=50u w=16u l=1u ng=2
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=16u l=1u
X4 a g b vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=16u l=2u
X5 a b cap_cmim w=5u l=5u
C0 a b 1f
.ends
"""


def devices(lines):
    return [line for line in lines if line.startswith("X") and "sg13_lv_pmos" in line]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_device_with_areas_per_net():
    merged, before, after = merge_fingers.merge(NETLIST.splitlines())
    assert (before, after) == (5, 2)
    first, other = devices(merged)
    values = params(first)
    assert first.split()[1:5] == ["a", "g", "b", "vdd"]
    assert float(values["w"]) == pytest.approx(48e-6)
    assert values["ng"] == "4"
    # area on a: 2p + 7p + 11p, on b: 3p + 5p + 13p
    assert float(values["ad"]) == pytest.approx(20e-12)
    assert float(values["as"]) == pytest.approx(21e-12)
    assert float(values["pd"]) == pytest.approx(80e-6)
    assert float(values["ps"]) == pytest.approx(82e-6)
    assert params(other)["l"] == "2u"
    assert "X5 a b cap_cmim w=5u l=5u" in merged
    assert "C0 a b 1f" in merged
    assert not any(line.startswith("X3 ") for line in merged)


def test_a_device_alone_on_its_nets_takes_the_schematic_name_and_orientation():
    schematic = ["XM6 b g a vdd sg13_lv_pmos w=48u l=1u ng=4",
                 "XM7 a g b vdd sg13_lv_pmos w=16u l=2u",
                 "XM8 a g b vdd sg13_lv_pmos w=16u l=2u"]
    names = merge_fingers.schematic_names(schematic)
    merged, _, _ = merge_fingers.merge(NETLIST.splitlines(), names)
    first, other = devices(merged)
    assert first.split()[:5] == ["XM6", "b", "g", "a", "vdd"]
    assert float(params(first)["ad"]) == pytest.approx(21e-12)
    assert float(params(first)["as"]) == pytest.approx(20e-12)
    # two schematic devices share the 2 um key, so the drawn name stays
    assert other.split()[0] == "X4"


def test_parallel_npn_devices_take_the_schematic_names_in_order():
    schematic = ["XQ1 rep base vss vss npn13G2 Nx=1",
                 "XQ2 rep base vss vss npn13G2 Nx=1",
                 "XRB rep base vss rppd w=1e-6 l=15.3e-6 m=1 b=0"]
    drawn = ["X0 rep base vss rppd l=15.3u w=1u",
             "X1 rep base vss vss npn13g2 nx=1",
             "X2 rep base vss vss npn13g2 nx=1",
             "X3 rep base vss vss npn13g2 nx=4"]
    named, count = merge_fingers.name_bipolars(drawn, schematic)
    assert count == 2
    assert [line.split()[0] for line in named] == ["X0", "XQ1", "XQ2", "X3"]
    assert named[1] == "XQ1 rep base vss vss npn13g2 nx=1"
    # a count that differs from the schematic's leaves the drawn names
    named, count = merge_fingers.name_bipolars(drawn[:2], schematic)
    assert count == 0 and named[1].startswith("X1 ")


def test_garbled_values_and_a_netlist_without_a_cell_fail(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vdd sg13_lv_pmos w=16q l=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vdd sg13_lv_pmos l=1u"])
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(source, source, tmp_path / "out.spice")
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(tmp_path / "none.spice", source, tmp_path / "out.spice")
