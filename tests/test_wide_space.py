from pathlib import Path

import pytest
from layout_check import run_check

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "wide_space.py"


def run(*arguments):
    return run_check(CHECK, *arguments)


def hits(output):
    return [line for line in output.splitlines() if ".f: " in line]


# Cases that pass: a space of exactly 0.6 um, lines of exactly 10.0 um, a run of exactly 10.0 um
PASSING = ["wide_space_clean.gds", "wide_space_both_10.gds", "wide_space_line_run_10.gds"]


@pytest.mark.parametrize("case", PASSING)
def test_at_the_limit_passes(case):
    status, output = run(case)
    assert status == 0, output
    assert not hits(output), output
    assert output.rstrip().endswith("PASS")


# Cases with one pair too close: the case, and the words its one line must hold. The place is the
# middle of the pair's box: x in the gap's middle, y in the middle of the run, which for the runs of
# 10.01 um reaches on by the 0.33 um where the corner of the line is still under 0.6 um from the plate.
ONE_VIOLATION = [
    ("wide_space_gap_short.gds", ["M5.f: 0.595 um at (11.498, 5.600) um"]),
    ("wide_space_left_10_01.gds", ["M5.f: 0.500 um at (10.260, 5.600) um"]),
    ("wide_space_right_10_01.gds", ["M5.f: 0.500 um at (10.250, 5.600) um"]),
    ("wide_space_line_run_10_01.gds", ["M5.f: 0.500 um at (11.450, 5.171) um"]),
    ("wide_space_line_left_run_10_01.gds", ["M5.f: 0.500 um at (1.250, 5.171) um"]),
    ("wide_space_metal1.gds", ["M1.f: 0.550 um"]),
    ("wide_space_metal3.gds", ["M3.f: 0.550 um"]),
    ("wide_space_placed.gds", ["M5.f: 0.595 um at (11.498, 5.600) um"]),
]


@pytest.mark.parametrize("case, words", ONE_VIOLATION)
def test_one_pair_too_close_fails(case, words):
    status, output = run(case)
    assert status == 1, output
    lines = hits(output)
    assert len(lines) == 1, output
    for word in words:
        assert word in lines[0], output
    assert "FAIL: 1 violations" in output


@pytest.mark.parametrize("case", ["wide_space_two_gaps.gds", "wide_space_two_gaps_swapped.gds"])
def test_two_unequal_gaps_are_both_reported_in_either_order(case):
    status, output = run(case)
    assert status == 1, output
    gaps = sorted(line.split("M5.f: ")[1].split(" um")[0] for line in hits(output))
    assert gaps == ["0.500", "0.550"], output


def test_a_failing_file_fails_the_run_in_either_order():
    for files in (("wide_space_clean.gds", "wide_space_gap_short.gds"),
                  ("wide_space_gap_short.gds", "wide_space_clean.gds")):
        status, output = run(*files)
        assert status == 1, output
        assert len(hits(output)) == 1, output
        assert "wide_space_clean.gds: PASS" in output


def test_an_unreadable_file_fails_the_run_in_either_order():
    for files in (("wide_space_clean.gds", "wide_space_garbled.gds"),
                  ("wide_space_garbled.gds", "wide_space_clean.gds")):
        status, output = run(*files)
        assert status == 2, output
        assert "wide_space_clean.gds: PASS" in output


@pytest.mark.parametrize("case, words", [
    ("wide_space_not_drawn.gds", "no such file:"),
    ("wide_space_empty.gds", "wide_space_empty.gds is empty"),
    ("wide_space_garbled.gds", "is not a GDS stream"),
    ("wide_space_truncated.gds", "cannot read"),
    ("wide_space_no_metal.gds", "cell no_metal holds no shape on Metal1 to Metal5"),
])
def test_a_file_that_cannot_be_checked_fails(case, words):
    status, output = run(case)
    assert status == 2, output
    assert "wide space check error: " in output, output
    assert words in output, output


def test_the_spiral_pair_plates_keep_their_space():
    gds = ROOT / "build" / "gds" / "spiral_pair.gds"
    assert gds.is_file(), "build/gds/spiral_pair.gds is not built; make layout first"
    status, output = run(str(gds))
    assert status == 0, output
    # the four Ct bottom plates, each with the Metal5 rows that join it
    assert "spiral_pair: M5: 4 shapes, 4 wide parts" in output, output
