import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_octagon.py"
HEADER = "# f_ghz, then L_nh R_ohm Q of each die measured, of the model with the skin depth at 8 GHz, and of the model with it at f"
FREQUENCIES = (0.5, 1.0, 2.0, 4.0, 6.8, 8.0, 9.2, 12.0, 16.0, 20.0)

# Octagon.tcl's own table procedure, run on made-up impedances in place of the dies and ngspice.
WRITER = r"""
lassign $argv root path
source [file join $root models octagon.tcl]

proc row {frequency scale} {
    set inductance [expr {1.7e-9*(1 + ($frequency/25e9)**2)}]
    list $frequency [expr {$scale*(1.5 + 0.15*$frequency/1e9)}] [expr {2*acos(-1)*$frequency*$inductance}]
}

proc octagon::model {model folder frequencies sheet leads {fskin 8e9}} {
    set scale [expr {$fskin eq "follow" ? 1.0 : 1.2}]
    lmap frequency $frequencies {row $frequency $scale}
}

set frequencies {0.1e9 0.5e9 1e9 4e9 8e9 12e9 20e9}
set fixed [lmap frequency $frequencies {row $frequency 1.2}]
set dies [list [lmap frequency $frequencies {row $frequency 0.95}] [lmap frequency $frequencies {row $frequency 1.05}]]
set results [dict create sheet 1.0 leads {lead 0 gap 0} fixed $fixed dies {}]

set channel [open $path w]
puts $channel [octagon::table unused unused $results $dies]
close $channel
"""


def line(frequency):
    values = []
    for scale in (1.0, 1.02, 0.98, 1.01):
        inductance = scale*1.7*(1 + (frequency/25)**2)
        resistance = scale*(1.5 + 0.15*frequency)
        values += [inductance, resistance, 2*3.14159*frequency*inductance/resistance]
    return f"{frequency:.2f} " + " ".join(f"{value:.4f}" for value in values)


def write(path, lines):
    path.write_text("".join(text + "\n" for text in lines))
    return path


def run(table, picture):
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(picture)],
                          capture_output=True, text=True, cwd=ROOT)


def test_small_table_gives_png(tmp_path):
    table = write(tmp_path / "table.txt", [HEADER] + [line(frequency) for frequency in FREQUENCIES])
    picture = tmp_path / "octagon.png"
    result = run(table, picture)
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert matplotlib.image.imread(picture).shape[:2] == (400, 900)


def test_two_runs_give_the_same_bytes(tmp_path):
    table = write(tmp_path / "table.txt", [HEADER] + [line(frequency) for frequency in FREQUENCIES])
    for name in ("first.png", "second.png"):
        assert run(table, tmp_path / name).returncode == 0
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


def test_table_as_octagon_tcl_writes_it(tmp_path):
    writer = tmp_path / "writer.tcl"
    writer.write_text(WRITER)
    table = tmp_path / "table.txt"
    result = subprocess.run(["tclsh", str(writer), str(ROOT), str(table)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = table.read_text().splitlines()
    assert lines[0] == HEADER
    assert [len(text.split()) for text in lines[1:]] == [13]*6
    assert [text.split()[0] for text in lines[1:]] == ["0.50", "1.00", "4.00", "8.00", "12.00", "20.00"]

    picture = tmp_path / "octagon.png"
    result = run(table, picture)
    assert result.returncode == 0, result.stderr
    assert matplotlib.image.imread(picture).shape[:2] == (400, 900)


def rows(*lines):
    return [HEADER, line(0.5), *lines, line(20.0)]


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ([], "is empty"),
    ([HEADER], "holds no rows"),
    (rows(line(4.0) + " 1.0"), "line 3 has 14 columns, not 13"),
    (rows(" ".join(line(4.0).split()[:12])), "line 3 has 12 columns, not 13"),
    (rows(line(4.0).replace("4.00", "4.0O", 1)), "line 3 holds a non-number"),
    (rows(line(4.0).replace("4.00", "nan", 1)), "line 3 holds a non-finite number"),
    ([HEADER, line(1.0), line(20.0)], "covers 1 to 20 GHz, not 0.5 to 20 GHz"),
    ([HEADER, line(0.5), line(19.9)], "covers 0.5 to 19.9 GHz, not 0.5 to 20 GHz"),
    (rows(line(8.0), line(4.0)), "frequencies that do not rise"),
])
def test_bad_table_fails(tmp_path, content, message):
    table = tmp_path / "table.txt"
    if content == []:
        table.write_text("")
    elif content is not None:
        write(table, content)
    picture = tmp_path / "octagon.png"
    result = run(table, picture)
    assert result.returncode != 0
    assert result.stderr.startswith("plot_octagon.py: "), result.stderr
    assert message in result.stderr
    assert not picture.exists()
