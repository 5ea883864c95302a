import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "tests" / "cases"
SCRIPT = ROOT / "layout" / "spiral_place.py"


def place(name, top="tank"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), top],
                          capture_output=True, text=True, cwd=ROOT)


def figures(output):
    words = output.replace("{", " { ").replace("}", " } ").split()
    values = {}
    index = 0
    while index < len(words):
        key = words[index]
        if words[index + 1] == "{":
            end = words.index("}", index)
            values[key] = [float(word) for word in words[index + 2:end]]
            index = end + 1
        else:
            values[key] = words[index + 1]
            index += 2
    return values


def test_lead_lengths_past_the_pcell():
    result = place("tank_leads.gds")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["LA"][4] == 12.5
    assert values["LB"][4] == 8.0
    assert float(values["lead"]) == 12.5
    assert (values["w"], values["s"], values["d"], values["nr_r"]) == ("6.0", "2.1", "131.80", "2")


def test_longer_lead_wins_in_either_order():
    result = place("tank_leads_swapped.gds")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["LA"][4] == 8.0
    assert values["LB"][4] == 12.5
    assert float(values["lead"]) == 12.5


def test_lead_end_and_direction_in_the_top_frame():
    values = figures(place("tank_leads.gds").stdout)
    assert values["LA"][:4] == [-4.05, -1.0, 0.0, -1.0]
    assert values["LB"][:4] == [4.05, -1.0, 0.0, -1.0]


def test_no_lead_of_ours_fails():
    result = place("spiral_placed.gds")
    assert result.returncode != 0
    assert "carries on past the LA lead end" in result.stderr


def test_two_spirals_give_a_line_each_in_order_of_their_la_pin():
    result = place("pair_leads.gds")
    assert result.returncode == 0, result.stderr
    first, second = [figures(line) for line in result.stdout.splitlines()]
    assert (first["pin"], second["pin"]) == ([-4.05, 0.0], [304.05, 0.0])
    assert (first["LA"][0], first["LA"][4], first["LB"][4]) == (-4.05, 12.5, 8.0)
    assert (second["LA"][0], second["LA"][4], second["LB"][4]) == (304.05, 6.0, 10.0)
    assert (float(first["lead"]), float(second["lead"])) == (12.5, 10.0)


def test_two_spirals_without_our_leads_fail():
    result = place("two_spirals.gds")
    assert result.returncode != 0
    assert "carries on past the LA lead end" in result.stderr


def test_wrong_top_cell_fails():
    result = place("tank_leads.gds", top="notank")
    assert result.returncode != 0
    assert "no cell notank" in result.stderr


def test_missing_empty_and_garbled_files_fail():
    for name in ("absent.gds", "empty.gds", "truncated.gds", "random.gds"):
        result = place(name)
        assert result.returncode != 0, name
        assert "spiral_place.py" in result.stderr, name
