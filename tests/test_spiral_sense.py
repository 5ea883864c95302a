import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "tests" / "cases"
SCRIPT = ROOT / "layout" / "spiral_sense.py"
LINE = re.compile(r"LA \{(\S+) (\S+)\} centre \{(\S+) (\S+)\} sense ([+-]1) w (\S+) s (\S+) d (\S+) turns (\S+)")

# unplaced TopMetal2 box x -80.01 to 80.01, y 30.0 to 190.02
CENTRE = ((-80.01 + 80.01) / 2, (30.0 + 190.02) / 2)
LA = (-4.05, 0.0)
OUTER = 131.8 + 2 * 2 * 6 + 2 * (2.1 + 0.01)


def run(name, top):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), top],
                          capture_output=True, text=True, cwd=ROOT)


def spirals(name, top):
    result = run(name, top)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(LINE.fullmatch(line) for line in lines), result.stdout
    return [(pytest.approx((float(found[1]), float(found[2])), abs=1e-4),
             pytest.approx((float(found[3]), float(found[4])), abs=1e-4),
             int(found[5])) for found in map(LINE.fullmatch, lines)]


def test_unplaced_spiral_winds_clockwise():
    assert spirals("spiral_exact.gds", "inductor2") == [(LA, CENTRE, -1)]


def test_label_geometry_as_given():
    line = run("spiral_exact.gds", "inductor2").stdout
    assert line.endswith("w 6.0 s 2.1 d 131.80 turns 2\n")
    line = run("spiral_three_turns.gds", "inductor2").stdout
    assert line.endswith("w 6.0 s 2.1 d 131.80 turns 3\n")


def test_three_turns():
    # TopMetal2 box x -88.12 to 88.12, y 30.0 to 206.24
    assert spirals("spiral_three_turns.gds", "inductor2") == [((-17.28, 0), (0, (30.0 + 206.24) / 2), -1)]


def test_shift_and_rotation_keep_the_sense():
    assert spirals("spiral_placed.gds", "tank") == [((LA[0] + 317.455, LA[1] - 52.31),
                                                     (CENTRE[0] + 317.455, CENTRE[1] - 52.31), -1)]
    assert spirals("spiral_rotated.gds", "tank") == [((-LA[1] + 41.23, LA[0] + 7.5),
                                                      (-CENTRE[1] + 41.23, CENTRE[0] + 7.5), -1)]


def test_mirror_about_x_flips_the_sense():
    assert spirals("spiral_mirrored_x.gds", "tank") == [((LA[0] + 12.5, -LA[1] - 30),
                                                         (CENTRE[0] + 12.5, -CENTRE[1] - 30), +1)]


def test_nested_array_placement():
    # block: M0 then (5, -3); chip: R90 then (10, 20) and (10, 420)
    la = (LA[1] + 3 + 10, LA[0] + 5 + 20)
    centre = (CENTRE[1] + 3 + 10, CENTRE[0] + 5 + 20)
    assert spirals("spiral_nested.gds", "chip") == [(la, centre, +1),
                                                    ((la[0], la[1] + 400), (centre[0], centre[1] + 400), +1)]


def test_two_spirals_sorted_by_la():
    assert spirals("two_spirals.gds", "tank") == [(LA, CENTRE, -1),
                                                  ((LA[0] + 300, 0), (CENTRE[0] + 300, CENTRE[1]), -1)]


@pytest.mark.parametrize("gap", (50, 110))
def test_pairs(gap):
    half = (OUTER + gap) / 2
    left = ((-half + LA[0], 0), (-half, CENTRE[1]), -1)
    assert spirals(f"pair_mirrored_{gap}.gds", "pair") == [left, ((half - LA[0], 0), (half, CENTRE[1]), +1)]
    assert spirals(f"pair_same_{gap}.gds", "pair") == [left, ((half + LA[0], 0), (half, CENTRE[1]), -1)]
    if gap == 50:
        assert spirals("pair_turned_50.gds", "pair") == [left, ((half - LA[0], 220.04), (half, 220.04 - CENTRE[1]), -1)]


@pytest.mark.parametrize("name, top, message", (
    ("spiral_exact.gds", "notank", "spiral_exact.gds has no cell notank"),
    ("spiral_flattened.gds", "tank", "places no inductor2 spiral"),
    ("no_spiral.gds", "pad", "places no inductor2 spiral"),
    ("spiral_faults.gds", "no_pins", "lacks its LA and LB pin texts"),
    ("spiral_faults.gds", "no_label", "lacks its width, space, diameter and turns label"),
    ("spiral_faults.gds", "no_lead", "no TopMetal1 lead under LA"),
    ("spiral_faults.gds", "no_vias", "no TopVia2 on the LA lead"),
    ("spiral_faults.gds", "no_strip", "no TopMetal2 strip leaves the LA vias"),
    ("spiral_faults.gds", "radial", "at LA is undecided"),
    ("absent.gds", "tank", "Unable to open file"),
    ("empty.gds", "tank", "unknown format"),
    ("truncated.gds", "inductor2", "end-of-file"),
    ("random.gds", "tank", "unknown format"),
))
def test_failures(name, top, message):
    result = run(name, top)
    assert result.returncode == 1
    assert result.stderr.startswith("spiral_sense.py: ")
    assert message in result.stderr


def test_wrong_argument_count_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "x.gds"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("spiral_sense.py: usage")
