from pathlib import Path

import pytest
from layout_check import run_check

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "rings.py"


def run(*arguments):
    return run_check(CHECK, *arguments)


def missing(output):
    return [line for line in output.splitlines() if "ring missing:" in line]


def test_clean_pair_passes():
    status, output = run("rings_clean.gds")
    assert status == 0, output
    assert "2 MOS diffusions (1 NMOS, 1 PMOS, 8 gates)" in output
    assert "1 closed p+ and 1 closed n+ rings" in output
    assert output.rstrip().endswith("PASS")
    assert not missing(output)


def test_pair_placed_rotated_in_a_top_cell_passes():
    status, output = run("rings_placed.gds")
    assert status == 0, output
    assert "block: 2 MOS diffusions" in output


# Cases with one MOS diffusion out of its ring: the case, and the words its one violation must hold
ONE_VIOLATION = [
    # a gap 0.17 um wide, just wider than a 0.16 um contact
    ("rings_gap_contact.gds", ["PMOS diffusion of 4 gates at (0.000, 5.000; 2.400, 6.200) um in cell pair", "n+ ring in NWell"]),
    # a ring one 5 nm grid step short of closing
    ("rings_grid_short.gds", ["NMOS diffusion of 4 gates at (0.000, 0.000; 2.400, 1.200) um in cell pair", "p+ tie ring"]),
    ("rings_nmos_in_nring.gds", ["NMOS diffusion", "inside a ring of the other type"]),
    ("rings_pmos_in_pring.gds", ["PMOS diffusion"]),
    # two pairs, only the second and then only the first without its PMOS ring
    ("rings_second_bare.gds", ["PMOS diffusion of 4 gates at (20.000, 5.000; 22.400, 6.200) um in cell pair_bare"]),
    ("rings_first_bare.gds", ["PMOS diffusion of 4 gates at (0.000, 5.000; 2.400, 6.200) um in cell pair_bare"]),
    ("rings_uncontacted.gds", ["NMOS diffusion", "inside a closed ring with no contact"]),
]


@pytest.mark.parametrize("case, words", ONE_VIOLATION)
def test_one_diffusion_out_of_its_ring_fails(case, words):
    status, output = run(case)
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    for word in words:
        assert word in lines[0], output
    assert "FAIL: 1 violations" in output


def test_a_failing_file_fails_the_run_in_either_order():
    for files in (("rings_clean.gds", "rings_first_bare.gds"), ("rings_first_bare.gds", "rings_clean.gds")):
        status, output = run(*files)
        assert status == 1, output
        assert len(missing(output)) == 1, output


def test_an_unreadable_file_fails_the_run_in_either_order():
    for files in (("rings_clean.gds", "rings_garbled.gds"), ("rings_garbled.gds", "rings_clean.gds")):
        status, output = run(*files)
        assert status == 2, output
        assert "rings_clean.gds: PASS" in output


def test_missing_file_fails():
    status, output = run("rings_not_drawn.gds")
    assert status == 2, output
    assert "rings check error: no such file:" in output


def test_empty_file_fails():
    status, output = run("rings_empty.gds")
    assert status == 2, output
    assert "rings_empty.gds is empty" in output


def test_garbled_file_fails():
    status, output = run("rings_garbled.gds")
    assert status == 2, output
    assert "is not a GDS stream" in output


def test_truncated_file_fails():
    status, output = run("rings_truncated.gds")
    assert status == 2, output
    assert "cannot read" in output


def test_cell_without_shapes_fails():
    status, output = run("rings_blank_cell.gds")
    assert status == 2, output
    assert "cell blank holds no shapes" in output


def test_two_top_cells_fail_unless_one_is_named():
    status, output = run("rings_two_tops.gds")
    assert status == 2, output
    assert "2 top cells (other, pair)" in output
    status, output = run("--top", "pair", "rings_two_tops.gds")
    assert status == 0, output
    status, output = run("--top", "absent", "rings_two_tops.gds")
    assert status == 2, output


def test_layout_without_mos_fails_unless_allowed():
    status, output = run("rings_no_mos.gds")
    assert status == 2, output
    assert "no MOS device in cell passive" in output
    status, output = run("--allow-none", "rings_no_mos.gds")
    assert status == 0, output
    assert "0 MOS diffusions" in output


def test_ring_with_a_slot_inside_its_width_still_closes():
    status, output = run("rings_slotted.gds")
    assert status == 0, output
    assert "2 closed p+ and 1 closed n+ rings" in output


# The pair's layout: every finger of the schematic, plus the dummies of layout/pair.tcl (one at
# each end of the NMOS pair row, of each replica half, of the tail row, of the PMOS pair row and of
# the mirror row: 12), must be a gate the check sees, and every one of them must be in its ring.
PAIR_DUMMIES = 12


def schematic_fingers(kind):
    total = 0
    for line in (ROOT / "cells" / "pair.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("XM") and words[5] == f"sg13_lv_{kind}":
            total += int(next(word for word in words if word.startswith("ng=")).split("=")[1])
    return total


def test_the_pair_layout_has_every_finger_in_its_ring():
    gds = ROOT / "build" / "gds" / "pair.gds"
    assert gds.is_file(), "build/gds/pair.gds is not built; make layout first"
    status, output = run(str(gds))
    assert status == 0, output
    fingers = schematic_fingers("nmos") + schematic_fingers("pmos")
    assert fingers == 186, fingers
    assert f"{fingers + PAIR_DUMMIES} gates" in output, output
