import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402


def log(values):
    return "\n".join(f"head_{device}_mv = {value}" for device, value in values) + "\n"


def full(**changed):
    values = {device: 300.0 for device in headroom.DEVICES}
    values.update(changed)
    return list(values.items())


def test_least_last():
    assert headroom.smallest(log(full(mk=49.9))) == (49.9, "mk")


def test_least_first():
    assert headroom.smallest(log(full(mp1=49.9))) == (49.9, "mp1")


def test_two_low_in_both_orders():
    assert headroom.smallest(log(full(mn1=51.0, mk=50.5))) == (50.5, "mk")
    assert headroom.smallest(log(full(mn1=50.5, mk=51.0))) == (50.5, "mn1")


def test_negative_headroom_is_least():
    assert headroom.smallest(log(full(mq=-12.0, mb=3.0))) == (-12.0, "mq")


def test_ngspice_exponent_form():
    text = log(full()).replace("head_ma_mv = 300.0", "head_ma_mv = 4.999e+01")
    assert headroom.smallest(text) == (49.99, "ma")


def test_missing_device_fails():
    values = [pair for pair in full() if pair[0] != "mrr"]
    with pytest.raises(ValueError, match="no headroom for mrr"):
        headroom.smallest(log(values))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        headroom.smallest(log(full(mn2="nan?")))


def test_unparsed_line_fails():
    text = log(full()) + "head_mn1_mv 12\n"
    with pytest.raises(ValueError, match="unparsed"):
        headroom.smallest(text)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device"):
        headroom.smallest(log(full() + [("mz", 10.0)]))


def test_repeated_device_fails():
    with pytest.raises(ValueError, match="twice"):
        headroom.smallest(log(full() + [("mn1", 10.0)]))


def test_empty_log_fails():
    with pytest.raises(ValueError, match="no headroom"):
        headroom.smallest("")


def run_main(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")],
                          capture_output=True, text=True, env=env)


def test_main_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(full(mrn=120.0)))
    result = run_main(tmp_path)
    assert result.returncode == 0
    assert "head_min_mv = 120" in result.stdout
    assert f"head_min_device = {headroom.DEVICES.index('mrn') + 1}" in result.stdout


def test_main_without_log_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_main_without_folder_fails():
    result = run_main(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
