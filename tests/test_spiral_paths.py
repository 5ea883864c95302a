import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "tests" / "cases"
SCRIPT = ROOT / "layout" / "spiral_paths.py"
TAN = math.sqrt(2) - 1


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def spirals(name, top="inductor2"):
    result = run(str(CASES / name), top)
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        words = line.replace("{", " ").replace("}", " ").split()
        assert words[0] == "LA" and words[3] == "LB" and words[6] == "path", line
        numbers = [float(word) for word in words[7:]]
        found.append({"LA": (float(words[1]), float(words[2])), "LB": (float(words[4]), float(words[5])),
                      "path": list(zip(numbers[::2], numbers[1::2]))})
    return found


def length(points):
    return sum(math.dist(first, second) for first, second in zip(points, points[1:]))


def area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])) / 2


def moved(points, transform):
    return [tuple(round(value, 4) for value in transform(x, y)) for x, y in points]


def test_tank_path_runs_from_la_to_lb_round_both_turns():
    [spiral] = spirals("spiral_exact.gds")
    points = spiral["path"]
    assert spiral["LA"] == points[0] == (-4.05, 0.0)
    assert spiral["LB"] == points[-1] == (4.05, 0.0)

    # octagon perimeter 8 tan(22.5) D; leads up to the inner turn at 41.1 and the gap
    # between them; each crossover trades 8.12 of flat for a 45 degree run
    turns = 8 * TAN * (154.02 + 137.80)
    assert length(points) == pytest.approx(turns + 2 * 41.1 - 8.1 + 2 * 8.12 * TAN, abs=0.05)

    # clockwise; the strip between the leads adds to the two octagons
    octagons = 2 * TAN * (154.02 ** 2 + 137.80 ** 2)
    assert area(points) == pytest.approx(-(octagons + 8.1 * 41.1), rel=1e-4)


def test_three_turns():
    [spiral] = spirals("spiral_three_turns.gds")
    points = spiral["path"]
    assert (points[0], points[-1]) == ((-17.28, 0.0), (17.28, 0.0))
    diameters = (137.80, 154.02, 170.24)
    turns = 8 * TAN * sum(diameters)
    assert length(points) == pytest.approx(turns + 2 * 49.2 - 34.56 + 2 * (8.12 + 8.1) * TAN, abs=0.05)
    octagons = 2 * TAN * sum(diameter ** 2 for diameter in diameters)
    assert area(points) == pytest.approx(-(octagons + 34.56 * 49.2), rel=1e-4)


def test_placement_moves_the_path_exactly():
    [exact] = spirals("spiral_exact.gds")
    [placed] = spirals("spiral_placed.gds", "tank")
    [rotated] = spirals("spiral_rotated.gds", "tank")
    assert placed["path"] == moved(exact["path"], lambda x, y: (x + 317.455, y - 52.31))
    assert rotated["path"] == moved(exact["path"], lambda x, y: (41.23 - y, 7.5 + x))
    assert area(rotated["path"]) == pytest.approx(area(exact["path"]))


def test_pairs_are_sorted_and_mirroring_reverses_the_sense():
    [exact] = spirals("spiral_exact.gds")
    turning = area(exact["path"])
    for name, sense in (("pair_mirrored_50.gds", -1), ("pair_mirrored_110.gds", -1), ("pair_same_50.gds", 1),
                        ("pair_same_110.gds", 1), ("pair_turned_50.gds", 1)):
        first, second = spirals(name, "pair")
        assert first["LA"][0] < 0 < second["LA"][0], name
        assert area(first["path"]) == pytest.approx(turning), name
        assert area(second["path"]) == pytest.approx(sense * turning), name

    # half of the 160.02 outer diameter plus the 50 gap
    first, second = spirals("pair_mirrored_50.gds", "pair")
    assert first["path"] == moved(exact["path"], lambda x, y: (x - 105.01, y))
    assert second["path"] == moved(exact["path"], lambda x, y: (105.01 - x, y))


@pytest.mark.parametrize("arguments, message", [
    (("spiral_gap.gds", "inductor2"), "path breaks"),
    (("spiral_no_via.gds", "inductor2"), "path breaks"),
    (("spiral_branch.gds", "inductor2"), "path branches"),
    (("spiral_stray.gds", "inductor2"), "does not use"),
    (("spiral_flattened.gds", "tank"), "no inductor2 spiral under tank"),
    (("no_spiral.gds", "pad"), "no inductor2 spiral under pad"),
    (("spiral_placed.gds", "notank"), "no cell notank"),
    (("absent.gds", "inductor2"), "spiral_paths.py: "),
    (("empty.gds", "inductor2"), "spiral_paths.py: "),
    (("truncated.gds", "inductor2"), "spiral_paths.py: "),
    (("random.gds", "inductor2"), "spiral_paths.py: "),
    (("spiral_exact.gds",), "usage"),
    (("spiral_exact.gds", "inductor2", "extra"), "usage"),
])
def test_failures(arguments, message):
    result = run(str(CASES / arguments[0]), *arguments[1:])
    assert result.returncode == 1
    assert result.stderr.startswith("spiral_paths.py: ")
    assert message in result.stderr
    assert result.stdout == ""
