import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "rings.py"
CASES = ROOT / "build" / "tests" / "cases"


def run(*arguments):
    command = [sys.executable, str(CHECK)]
    for argument in arguments:
        command.append(str(CASES / argument) if argument.endswith(".gds") else argument)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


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


def test_gap_just_wider_than_a_contact_fails():
    status, output = run("rings_gap_contact.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "PMOS diffusion of 4 gates at (0.000, 5.000; 2.400, 6.200) um in cell pair" in lines[0]
    assert "n+ ring in NWell" in lines[0]
    assert "FAIL: 1 violations" in output


def test_ring_one_grid_step_short_fails():
    status, output = run("rings_grid_short.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "NMOS diffusion of 4 gates at (0.000, 0.000; 2.400, 1.200) um in cell pair" in lines[0]
    assert "p+ tie ring" in lines[0]


def test_nmos_inside_an_n_ring_fails():
    status, output = run("rings_nmos_in_nring.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "NMOS diffusion" in lines[0]
    assert "inside a ring of the other type" in lines[0]


def test_pmos_inside_a_p_ring_fails():
    status, output = run("rings_pmos_in_pring.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "PMOS diffusion" in lines[0]


def test_second_of_two_pairs_without_ring_fails():
    status, output = run("rings_second_bare.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "PMOS diffusion of 4 gates at (20.000, 5.000; 22.400, 6.200) um in cell pair_bare" in lines[0]


def test_first_of_two_pairs_without_ring_fails():
    status, output = run("rings_first_bare.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "PMOS diffusion of 4 gates at (0.000, 5.000; 2.400, 6.200) um in cell pair_bare" in lines[0]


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
    result = subprocess.run([sys.executable, str(CHECK), str(gds)], capture_output=True, text=True, cwd=ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    fingers = schematic_fingers("nmos") + schematic_fingers("pmos")
    assert fingers == 212, fingers
    assert f"{fingers + PAIR_DUMMIES} gates" in output, output


def test_closed_ring_without_contact_fails():
    status, output = run("rings_uncontacted.gds")
    assert status == 1, output
    lines = missing(output)
    assert len(lines) == 1, output
    assert "NMOS diffusion" in lines[0]
    assert "inside a closed ring with no contact" in lines[0]
