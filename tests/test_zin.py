import cmath
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "zin.py"
FIXTURES = ROOT / "tests" / "fixtures"
DIES = ("x2y7", "x5y8")


def measured(die):
    return FIXTURES / f"octagon-2nh-measured-differential-die-{die}.s1p"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def rows(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("# "), lines[0]
    return [tuple(float(word) for word in line.split()) for line in lines[1:]]


# The fixtures end their lines in CRLF, so they are cut and edited as bytes.
def fixture_lines():
    return measured(DIES[0]).read_bytes().splitlines(keepends=True)


def data_index(lines, frequency):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [frequency]]
    assert len(found) == 1, frequency
    return found[0]


def written(folder, name, lines):
    path = folder / name
    path.write_bytes(b"".join(lines))
    return path


def assert_fails(path):
    result = run(path)
    assert result.returncode != 0, result.stdout[-300:]
    assert result.stderr.startswith("zin.py: "), result.stderr
    return result.stderr


@pytest.mark.parametrize("die", DIES)
def test_fixture_reads_500_rows_from_0_1_to_50_ghz(die):
    table = rows(measured(die))
    assert len(table) == 500
    assert table[0][0] == 1e8
    assert table[-1][0] == 5e10


@pytest.mark.parametrize("die", DIES)
def test_first_row_matches_a_conversion_by_hand(die):
    lines = measured(die).read_text().splitlines()
    [options] = [line for line in lines if line.startswith("#")]
    assert options.split() == ["#", "hz", "S", "ma", "R", "50"]
    first = next(line for line in lines if line.strip() and not line.lstrip().startswith(("!", "#")))
    frequency, magnitude, angle = (float(word) for word in first.split())

    reflection = cmath.rect(magnitude, math.radians(angle))
    impedance = 50 * (1 + reflection) / (1 - reflection)
    assert rows(measured(die))[0] == pytest.approx((frequency, impedance.real, impedance.imag), rel=1e-6)


@pytest.mark.parametrize("die", DIES)
def test_real_imaginary_copy_reads_the_same(die, tmp_path):
    skrf.Network(str(measured(die))).write_touchstone("copy", dir=str(tmp_path), form="ri")
    copy = tmp_path / "copy.s1p"
    assert re.search(r"^#\s+hz\s+s\s+ri\s+r\s+50", copy.read_text(), re.IGNORECASE | re.MULTILINE)

    original = rows(measured(die))
    again = rows(copy)
    assert len(again) == len(original)
    for first, second in zip(original, again):
        assert second == pytest.approx(first, rel=1e-9)


def test_missing_file_fails(tmp_path):
    assert "no such file" in assert_fails(tmp_path / "absent.s1p")


def test_empty_file_fails(tmp_path):
    path = written(tmp_path, "empty.s1p", [])
    assert "empty" in assert_fails(path)


# cut in the middle of the 3.5 GHz line's frequency, magnitude or angle
@pytest.mark.parametrize("word", (0, 1, 2), ids=("frequency", "magnitude", "angle"))
def test_file_cut_inside_a_data_line_fails(word, tmp_path):
    lines = fixture_lines()
    index = data_index(lines, b"3.5e+09")
    start, end = list(re.finditer(rb"\S+", lines[index]))[word].span()
    path = written(tmp_path, "cut.s1p", lines[:index] + [lines[index][:(start + end) // 2]])
    assert_fails(path)


def test_random_text_fails(tmp_path):
    text = measured(DIES[0]).read_bytes()
    path = written(tmp_path, "random.s1p", [bytes(random.Random(2).sample(text, len(text)))])
    assert_fails(path)


def test_word_in_a_data_line_fails(tmp_path):
    lines = fixture_lines()
    index = data_index(lines, b"100000000")
    lines[index] = lines[index].replace(b"0.941337414", b"sweep")
    assert b"sweep" in lines[index]
    path = written(tmp_path, "word.s1p", lines)
    assert "sweep" in assert_fails(path)


# zin.py reads this file, and the comparison rejects it later for lacking frequencies.
def test_file_cut_after_3_5_ghz_reads_its_35_rows(tmp_path):
    lines = fixture_lines()
    path = written(tmp_path, "short.s1p", lines[:data_index(lines, b"3.5e+09") + 1])
    table = rows(path)
    assert len(table) == 35
    assert table[-1][0] == 3.5e9
    assert table == rows(measured(DIES[0]))[:35]


def test_two_port_file_fails_naming_the_ports(tmp_path):
    one = skrf.Network(str(measured(DIES[0])))
    scattering = numpy.zeros((len(one.f), 2, 2), dtype=complex)
    scattering[:, 0, 0] = scattering[:, 1, 1] = one.s[:, 0, 0]
    scattering[:, 0, 1] = scattering[:, 1, 0] = 0.1
    skrf.Network(frequency=one.frequency, s=scattering, z0=50).write_touchstone("pair", dir=str(tmp_path))
    assert "2 ports" in assert_fails(tmp_path / "pair.s2p")
