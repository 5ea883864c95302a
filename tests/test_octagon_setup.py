import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "octagon_setup.py"
SETUP = ROOT / "tests" / "fixtures" / "octagon-2nh-field-solver-setup.m"
CHECK = ROOT / "checks" / "spiral.py"
PATHS = ROOT / "layout" / "spiral_paths.py"
PCELL = ROOT / "build" / "tests" / "cases" / "spiral_octagon.gds"
MEASURED = ("12", "3", "200", "2")


def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    target = tmp_path_factory.mktemp("octagon") / "setup.gds"
    result = run(SCRIPT, SETUP, target)
    assert result.returncode == 0, result.stderr
    return target, result.stdout


def test_setup_gives_lead_gap_and_port_plane(drawn):
    target, output = drawn
    [line] = output.splitlines()
    words = line.split()
    assert words[::2] == ["lead", "gap", "width", "outside", "plane", "outline"]
    assert [float(word) for word in words[1::2]] == pytest.approx([-1, 44.4, 12, 30, 0, 30], abs=1e-4)
    assert target.stat().st_size > 0


def test_setup_path_runs_from_la_to_lb(drawn):
    target, _ = drawn
    result = run(PATHS, target, "inductor2_setup")
    assert result.returncode == 0, result.stderr
    [line] = result.stdout.splitlines()
    numbers = [float(word) for word in re.findall(r"-?[0-9.]+", line)]
    la, lb, path = tuple(numbers[0:2]), tuple(numbers[2:4]), numbers[4:]
    assert la == (-28.2, 0.0)
    assert lb == (28.2, 0.0)
    assert tuple(path[:2]) == la and tuple(path[-2:]) == lb


def measured(gds):
    result = run(CHECK, gds, *MEASURED)
    output = result.stdout + result.stderr
    assert result.returncode in (0, 1), output

    def values(pattern):
        match = re.search(pattern, output, re.MULTILINE)
        assert match, f"{pattern} not in {output}"
        return [float(value) for value in match.groups() if value is not None]

    return {
        "extent x": values(r"^outer extent x: ([0-9.]+) um"),
        "extent y": values(r"^outer extent y: ([0-9.]+)(?: to ([0-9.]+))? um"),
        "turns": values(r"^turns: (\d+) left, (\d+) right"),
        "width": values(r"^width: ([0-9.]+)(?: to ([0-9.]+))? um over"),
        "spacing": values(r"^spacing: ([0-9.]+)(?: to ([0-9.]+))? um over"),
    }


# The vendor drew the octagon on the exact pitch, while the PCell adds its grid step to each gap.
def test_pcell_matches_the_setup_but_for_the_grid_step(drawn):
    setup = measured(drawn[0])
    pcell = measured(PCELL)
    assert setup["turns"] == pcell["turns"] == [2, 2]
    assert setup["width"] == pcell["width"] == [12.0]
    assert setup["spacing"] == pytest.approx([3.0], abs=0.001)
    assert pcell["spacing"] == pytest.approx([setup["spacing"][0] + 0.01], abs=0.001)
    for axis in ("extent x", "extent y"):
        assert setup[axis] == pytest.approx([254.0], abs=0.001), axis
        assert pcell[axis] == pytest.approx([setup[axis][0] + 0.02], abs=0.001), axis


def lines_without(lines, first, last):
    return lines[:first] + lines[last + 1:]


def index_of(lines, text):
    found = [index for index, line in enumerate(lines) if line.strip() == text]
    assert len(found) == 1, text
    return found[0]


def without_coordinate(lines):
    index = index_of(lines, "p(1,5) = 41.425;")
    return lines_without(lines, index, index)


def without_port(lines):
    found = [index for index, line in enumerate(lines) if "AddLumpedPort" in line]
    assert len(found) == 1
    return lines_without(lines, found[0], found[0])


def on_metal5(lines):
    index = next(index for index, line in enumerate(lines) if "AddLinPoly( CSX, 'TopMetal1'" in line)
    return lines[:index] + [lines[index].replace("'TopMetal1'", "'Metal5'")] + lines[index + 1:]


# the left lead's block of lines
def without_lead(lines):
    first = index_of(lines, "p(1,1) = -34.200;") - 1
    assert lines[first].strip() == "clear p;"
    last = next(index for index in range(first, len(lines)) if "AddLinPoly" in lines[index])
    return lines_without(lines, first, last)


def port_at(left=-22.2, bottom=0, right=22.2, top=10):
    def edit(lines):
        old = "[-22.2 0 TopMetal1.zmin], [22.2 10 TopMetal1.zmax]"
        new = f"[{left} {bottom} TopMetal1.zmin], [{right} {top} TopMetal1.zmax]"
        found = [index for index, line in enumerate(lines) if old in line]
        assert len(found) == 1
        index = found[0]
        return lines[:index] + [lines[index].replace(old, new)] + lines[index + 1:]
    return edit


@pytest.mark.parametrize("edit, message", [
    (None, "cannot read"),
    (without_coordinate, "lacks coordinates"),
    (without_port, "no lumped port"),
    (on_metal5, "Metal5, which is not a spiral layer"),
    (without_lead, "1 TopMetal1 leads"),
    (port_at(bottom=-5, top=5), "the port lies at y -5"),
    (port_at(bottom=5, top=15), "the port lies at y 5"),
    (port_at(left=-17.2, right=27.2), "the port spans x -17.2 to 27.2"),
    (port_at(right=-12.2), "the port spans x -22.2 to -12.2"),
], ids=["missing", "coordinate", "port", "metal5", "lead", "port_beyond_leads", "port_along_leads",
        "port_shifted", "port_short"])
def test_bad_setup_fails(edit, message, tmp_path):
    source = tmp_path / "setup.m"
    if edit is not None:
        lines = SETUP.read_text().splitlines(keepends=True)
        changed = edit(lines)
        assert changed != lines
        source.write_text("".join(changed))
    target = tmp_path / "setup.gds"

    result = run(SCRIPT, source, target)
    assert result.returncode != 0, result.stdout
    assert result.stderr.startswith("octagon_setup.py: "), result.stderr
    assert message in result.stderr
    assert result.stdout == ""
    assert not target.exists()
