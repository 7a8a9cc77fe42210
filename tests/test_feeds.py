import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "feeds.py"
spec = importlib.util.spec_from_file_location("feeds", SCRIPT)
feeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(feeds)

MU0 = 0.4 * math.pi  # pH/um
TRANS = (26, 0)
METAL1, TOPMETAL2 = feeds.METALS["Metal1"], feeds.METALS["TopMetal2"]


@pytest.fixture(scope="module")
def stack():
    try:
        return feeds.read_stack()
    except feeds.FeedError as error:
        pytest.skip(str(error))


def bar(x, y, z):
    return np.array([x, y, z], dtype=float)


def inductance(first, second):
    return feeds.partial_inductance(first[None], second[None])[0]


def via_stack(box):
    return [(layer, box) for layer in list(feeds.METALS.values()) + list(feeds.VIAS.values())]


def write_cell(path, shapes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("feed_cell")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for text, x, y in labels:
        cell.shapes(layout.layer(134, 25)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def microstrip(stack, width, length):
    """Hammerstad's loop inductance of a wide strip over a plane (pH), with the
    height of uniform current in both conductors. For a width much larger than
    the height it is mu0 h l / w."""
    (plane_z, plane_t, _), (strip_z, strip_t, _) = stack[0]["Metal1"], stack[0]["TopMetal2"]
    height = strip_z - plane_z - plane_t + (plane_t + strip_t) / 3
    ratio = width / height
    return MU0 * length / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def tee_cell(path, width=20, base=240, collector=120, emitter=60):
    """A strip from in to out through a device, which reaches the ground sheet
    only along an emitter strip to a via stack. The sheet has a hole under the
    device, so both ports share exactly the emitter strip's loop."""
    top = base + width + collector
    right = width / 2 + emitter
    shapes = [(TOPMETAL2, (-width / 2, 0, width / 2, top)), (TRANS, (-width / 2, base, width / 2, base + width)),
              (TOPMETAL2, (width / 2, base, right, base + width))]
    shapes += via_stack((right - 2, base, right, base + width))
    left, outer = -3 * width, right + 2 * width
    shapes += [(METAL1, (left, 0, outer, base - 5)), (METAL1, (left, base + width + 5, outer, top)),
               (METAL1, (left, base - 5, -width / 2 - 5, base + width + 5)),
               (METAL1, (width / 2 + 5, base - 5, outer, base + width + 5))]
    return write_cell(path, shapes, [("in", 0, 0), ("out", 0, top)])


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"))


# closed forms

@pytest.mark.parametrize("length, width, thickness", [(100, 2, 0.5), (50, 5, 3)])
def test_self_inductance_matches_grover(length, width, thickness):
    grover = 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5 + (width + thickness) / (3 * length))
    straight = bar([0, length], [0, width], [0, thickness])
    assert inductance(straight, straight) == pytest.approx(grover, rel=0.01)


def test_mutual_of_distant_bars_matches_filaments(monkeypatch):
    length, distance = 50.0, 30.0
    filaments = 0.2 * length * (math.log(length / distance + math.sqrt(1 + length ** 2 / distance ** 2))
                                - math.sqrt(1 + distance ** 2 / length ** 2) + distance / length)
    first = bar([0, length], [0, 2], [0, 0.5])
    second = bar([0, length], [distance, distance + 2], [0, 0.5])
    assert inductance(first, second) == pytest.approx(filaments, rel=0.002)

    # the exact form agrees, and so does the filament form just past its switch-over
    filament_value = inductance(first, second)
    monkeypatch.setattr(feeds, "FAR", math.inf)
    assert inductance(first, second) == pytest.approx(filament_value, rel=0.002)
    near = bar([0, length], [2 + 4.01 * 2, 4 + 4.01 * 2], [0, 0.5])
    exact = inductance(first, near)
    monkeypatch.undo()
    assert inductance(first, near) == pytest.approx(exact, rel=0.01)


@pytest.mark.parametrize("second", [
    bar([7, 19], [9, 15], [2, 2.49]),     # near for the wide bar, far for the narrow one alone
    bar([-40, 5], [60, 63], [11, 14]),    # far for both
    bar([3, 12], [0.5, 4], [0.2, 0.6]),   # overlapping
])
def test_mutual_is_the_same_in_both_orders(second):
    first = bar([0, 30], [0, 1], [0, 0.5])
    assert inductance(first, second) == pytest.approx(inductance(second, first), rel=1e-9)
    assert inductance(first, second) > 0


@pytest.mark.parametrize("box", [(0, 0, 10000, 1000), (0, 0, 1000, 10000), (0, 0, 4100, 4300)])
def test_cells_are_cut_across_their_long_side(box):
    cells = feeds.split_cells(np.array([box]), np.zeros((0, 4)), 2.0, 0.001)
    sides = np.concatenate([cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]])
    assert sides.max() <= 2000
    assert sides.min() >= 1000
    assert ((cells[:, 2] - cells[:, 0]) * (cells[:, 3] - cells[:, 1])).sum() == (box[2] - box[0]) * (box[3] - box[1])


# through the layout

def test_loop_of_strip_over_plane(tmp_path, stack):
    width, loops = 200, {}
    for length in (100, 200):
        shapes = [(METAL1, (-150, 0, 150, length + 10)), (TOPMETAL2, (-width / 2, 0, width / 2, length))]
        shapes += via_stack((-width / 2, length - 1, width / 2, length))
        gds = write_cell(tmp_path / f"loop{length}.gds", shapes, [("in", 0, 0)])
        matrix, _ = feeds.extract(gds, max_cell=10, ports=("in",), stack=stack)
        loops[length] = matrix[0, 0].imag / (2 * math.pi * 60e9) * 1e12

    # The difference of two lengths leaves out the port and the short.
    assert loops[200] - loops[100] == pytest.approx(microstrip(stack, width, 100), rel=0.03)
    assert loops[200] == pytest.approx(microstrip(stack, width, 200), rel=0.06)


def test_tee_puts_the_shared_ground_in_the_emitter(tmp_path, stack):
    gds = tee_cell(tmp_path / "tee.gds")
    matrix, _ = feeds.extract(gds, max_cell=10, stack=stack)
    values = feeds.tee(matrix, 60e9)
    assert values["lb_ph"] == pytest.approx(microstrip(stack, 20, 240), rel=0.08)
    assert values["lc_ph"] == pytest.approx(microstrip(stack, 20, 120), rel=0.08)
    assert values["le_ph"] == pytest.approx(microstrip(stack, 20, 60), rel=0.15)
    assert min(values["rb_mohm"], values["rc_mohm"], values["re_mohm"]) > 0


def test_tee_refuses_a_network_that_is_not_reciprocal():
    with pytest.raises(feeds.FeedError, match="reciprocal"):
        feeds.tee(np.array([[1 + 10j, 0.1 + 1j], [0.1 + 2j, 1 + 10j]]), 60e9)


# command line

def deck_line(name, inductance, r60, rdc, scale=""):
    value = f"{{{inductance}p*{scale}}}" if scale else f"{inductance}p"
    return f"x{name}_a n1 n2 series_skin l={value} r60={r60} rdc={rdc}\n"


def test_deck_values_are_read_with_their_suffix(tmp_path):
    deck = tmp_path / "core.spice"
    deck.write_text("* core\n" + deck_line("lb", 21.4, 2.4, "860m", "feed_scale_b")
                    + "XLC_A c_a coll_a series_skin l=0.025n r60=0.96 rdc=0.43\n"
                    + "xle_a e_a vss series_skin l=6e-12 r60=150m rdc=0.118\n")
    values = feeds.read_deck(deck)
    assert values["lb"] == pytest.approx({"l": 21.4, "r60": 2400, "rdc": 860})
    assert values["lc"] == pytest.approx({"l": 25.0, "r60": 960, "rdc": 430})
    assert values["le"] == pytest.approx({"l": 6.0, "r60": 150, "rdc": 118})


def test_deck_without_a_resistance_is_refused(tmp_path):
    deck = tmp_path / "core.spice"
    deck.write_text(deck_line("lb", 21, 2, 1) + "xlc_a a b series_skin l=25p rdc=0.4\n" + deck_line("le", 6, 0.1, 0.1))
    with pytest.raises(feeds.FeedError, match="r60"):
        feeds.read_deck(deck)


def test_check_names_every_feed_off_either_way():
    drawn = {"lb_ph": 20.0, "lc_ph": 25.0, "le_ph": 6.0, "rb_mohm": 2000, "rc_mohm": 900, "re_mohm": 150,
             "rb_dc_mohm": 800, "rc_dc_mohm": 400, "re_dc_mohm": 120}

    def deck(lb=20.0, le=6.0, rb=2000.0, re_dc=120.0):
        return {"lb": {"l": lb, "r60": rb, "rdc": 800}, "lc": {"l": 25.0, "r60": 900, "rdc": 400},
                "le": {"l": le, "r60": 150, "rdc": re_dc}}

    assert feeds.check(deck(lb=20.5, le=5.9, rb=1960), drawn) == []
    high = feeds.check(deck(lb=21.0), drawn)
    low = feeds.check(deck(le=5.7), drawn)
    resistance = feeds.check(deck(rb=2100, re_dc=110), drawn)
    assert len(high) == 1 and high[0].startswith("xlb_a l ")
    assert len(low) == 1 and low[0].startswith("xle_a l ")
    assert [problem.split()[:2] for problem in resistance] == [["xlb_a", "r60"], ["xle_a", "rdc"]]


def test_command_prints_the_feeds_and_checks_a_deck(tmp_path, stack):
    gds = tee_cell(tmp_path / "tee.gds")
    values = feeds.tee(feeds.extract(gds, max_cell=10, stack=stack)[0], 60e9)
    dc = feeds.tee(feeds.extract(gds, max_cell=10, freq=1e7, stack=stack)[0], 1e7)

    def write(le_scale=1.0):
        deck.write_text("".join(
            deck_line(f"l{name}", f"{values[f'l{name}_ph'] * (le_scale if name == 'e' else 1):.4f}",
                      f"{values[f'r{name}_mohm'] / 1e3:.5f}", f"{dc[f'r{name}_mohm'] / 1e3:.5f}",
                      "feed_scale_c" if name == "c" else "")
            for name in "bce"))

    deck = tmp_path / "core.spice"
    write()
    result = run(gds, "--max-cell", 10, "--check", deck)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["le_ph"]) == pytest.approx(values["le_ph"], abs=0.01)
    assert float(printed["rb_dc_mohm"]) == pytest.approx(dc["rb_mohm"], abs=1)
    assert float(printed["rb_dc_mohm"]) < float(printed["rb_mohm"])

    write(le_scale=1.05)
    result = run(gds, "--max-cell", 10, "--check", deck)
    assert result.returncode == 1
    assert "xle_a l " in result.stderr


def garbled(path):
    path.write_bytes(np.random.default_rng(1).integers(0, 256, 4000, dtype=np.uint8).tobytes())
    return path


def unlabelled(path):
    return write_cell(path, [(METAL1, (-50, 0, 50, 100)), (TOPMETAL2, (-10, 0, 10, 100))])


def ungrounded(path):
    shapes = [(METAL1, (-50, 5, 50, 95)), (TOPMETAL2, (-10, 0, 10, 100))]
    return write_cell(path, shapes, [("in", 0, 0), ("out", 0, 100)])


def off_edge(path):
    shapes = [(METAL1, (-50, 0, 50, 100)), (TOPMETAL2, (-10, 0, 10, 100))]
    return write_cell(path, shapes, [("in", 0, 50), ("out", 0, 100)])


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "does not exist"),
    (garbled, "cannot read"),
    (unlabelled, "no label in"),
    (ungrounded, "no Metal1"),
    (off_edge, "not on an edge"),
])
def test_command_refuses_a_cell_it_cannot_solve(tmp_path, stack, make, message):
    gds = make(tmp_path / "feed_cell.gds")
    result = run(gds)
    assert result.returncode != 0
    assert message in result.stderr
    assert "_ph" not in result.stdout
