import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "spiral.py"
CASES = ROOT / "build" / "tests" / "cases"
REQUESTED = ("6", "2.1", "131.8", "2")


def run(case, requested=REQUESTED):
    result = subprocess.run([sys.executable, str(CHECK), str(CASES / case), *requested],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def load_check():
    specification = importlib.util.spec_from_file_location("spiral_check", CHECK)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_exact_match_passes():
    status, output = run("spiral_exact.gds")
    assert status == 0, output
    assert "outer extent x: 160.020 um, requested 160.020 um" in output
    assert "outer extent y: 160.020 um, requested 160.020 um" in output
    assert "turns: 2 left, 2 right, requested 2" in output
    assert "width: 6.000 um over 4 traces, requested 6.000 um" in output
    assert "spacing: 2.110 um over 2 gaps, requested 2.110 um" in output
    assert "violation" not in output
    assert output.rstrip().endswith("PASS")


def test_one_turn_more_fails():
    status, output = run("spiral_three_turns.gds")
    assert status == 1, output
    assert "violation: turn count 3 on the left, requested 2" in output
    assert "violation: turn count 3 on the right, requested 2" in output
    assert "FAIL" in output


def test_wider_trace_fails():
    status, output = run("spiral_wide.gds")
    assert status == 1, output
    assert "violation: width 6.010 um, requested 6.000 um, at (68.905, 110.040) um in inductor2" in output


def test_narrower_trace_fails():
    status, output = run("spiral_exact.gds", ("6.01", "2.1", "131.8", "2"))
    assert status == 1, output
    assert "violation: width 6.000 um, requested 6.010 um" in output


def test_wider_spacing_fails():
    status, output = run("spiral_spaced.gds")
    assert status == 1, output
    assert "violation: spacing 2.120 um, requested 2.110 um" in output


def test_narrower_spacing_fails():
    status, output = run("spiral_exact.gds", ("6", "2.11", "131.8", "2"))
    assert status == 1, output
    assert "violation: spacing 2.110 um, requested 2.120 um" in output


def test_outer_diameter_given_as_inner_fails():
    status, output = run("spiral_inner_160.gds")
    assert status == 1, output
    assert "violation: outer extent x 188.220 um, requested 160.020 um" in output
    assert "violation: outer extent y 188.220 um, requested 160.020 um" in output


def test_inner_diameter_one_step_off_fails():
    status, output = run("spiral_exact.gds", ("6", "2.1", "131.81", "2"))
    assert status == 1, output
    assert "violation: outer extent x 160.020 um, requested 160.030 um" in output


def test_spiral_placed_in_top_cell_passes_and_reports_top_coordinates():
    status, output = run("spiral_placed.gds")
    assert status == 0, output
    assert "spiral cell inductor2$1 centred at (317.455, 57.710) um in tank" in output

    status, output = run("spiral_placed.gds", ("6.01", "2.1", "131.8", "2"))
    assert status == 1, output
    assert "violation: width 6.000 um, requested 6.010 um, at (386.355, 57.710) um in tank" in output


def test_turned_spiral_passes():
    status, output = run("spiral_rotated.gds")
    assert status == 0, output
    assert "turned 90 degrees" in output


def test_flattened_spiral_found_by_marker_passes():
    status, output = run("spiral_flattened.gds")
    assert status == 0, output
    assert "spiral found by its IND marker centred at (-20.500, 122.360) um in tank" in output


def test_two_spirals_fail():
    status, output = run("two_spirals.gds")
    assert status == 2, output
    assert "2 spirals" in output and "expected one" in output


def test_missing_file_fails():
    status, output = run("missing.gds")
    assert status == 2, output
    assert "no such file" in output


def test_empty_file_fails():
    status, output = run("empty.gds")
    assert status == 2, output
    assert "is empty" in output


def test_truncated_file_fails():
    status, output = run("truncated.gds")
    assert status == 2, output
    assert "cannot read" in output and "end-of-file" in output


def test_random_bytes_fail():
    status, output = run("random.gds")
    assert status == 2, output
    assert "not a GDS stream" in output


def test_file_without_spiral_fails():
    status, output = run("no_spiral.gds")
    assert status == 2, output
    assert "no spiral" in output


@pytest.mark.parametrize("requested", [("6", "2.1", "131.8", "two"), ("6", "2.1", "131.8", "0"), ("0", "2.1", "131.8", "2")])
def test_bad_arguments_fail(requested):
    status, output = run("spiral_exact.gds", requested)
    assert status == 2, output
    assert "usage" in output


def test_outer_extent_and_tolerance():
    check = load_check()
    assert check.outer_extent(6, 2.1, 131.8, 2) == pytest.approx(160.02)
    assert check.outer_extent(6, 2.1, 131.8, 1) == pytest.approx(143.8)
    assert check.matches(6.005, 6.0)
    assert not check.matches(6.01, 6.0)
    assert not check.matches(5.99, 6.0)


def test_main_returns_status():
    check = load_check()
    assert check.main([str(CASES / "spiral_exact.gds"), *REQUESTED]) == 0
    assert check.main([str(CASES / "spiral_wide.gds"), *REQUESTED]) == 1
    assert check.main([str(CASES / "empty.gds"), *REQUESTED]) == 2
