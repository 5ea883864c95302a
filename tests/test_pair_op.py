import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
TWINS = {"xtp1": "xmp1", "xtp2": "xmp2", "xtn1": "xmn1", "xtn2": "xmn2", "xtrp": "xmrp",
         "xtrn": "xmrn", "xtrr": "xmrr", "xta": "xma", "xtb": "xmb", "xtq": "xmq", "xtk": "xmk"}
DEVICE = re.compile(r"^(x\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$", re.I)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, model, rest = match.groups()
            found[name.lower()] = (model, dict(re.findall(r"(\w+)=(\S+)", rest)))
    return found


def test_twins_have_the_cell_sizes():
    cell = devices(ROOT / "cells" / "pair.spice")
    bench = devices(ROOT / "benches" / "pair_op.sp")
    assert set(TWINS.values()) == set(cell), "cell devices and twins differ"
    for twin, original in TWINS.items():
        assert bench[twin] == cell[original], f"{twin} is not a copy of {original}"


def test_tone_twins_have_the_cell_sizes():
    cell = devices(ROOT / "cells" / "pair.spice")
    bench = devices(ROOT / "benches" / "pair_tone.sp")
    assert set(bench) == {"xtp1", "xtp2", "xtn1", "xtn2"}
    for twin in bench:
        assert bench[twin] == cell[TWINS[twin]], f"{twin} is not a copy of {TWINS[twin]}"


def run(tmp_path, process, temp, vdd):
    if shutil.which("ngspice") is None or not (KIT / "libs.tech").is_dir():
        pytest.fail("ngspice or the ihp-sg13g2 kit is missing")
    models = KIT / "libs.tech" / "ngspice" / "models"
    deck = (ROOT / "benches" / "pair_op.sp").read_text().replace("{vdd}", str(vdd))
    title, body = deck.split("\n", 1)
    head = [title,
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".temp {temp}",
            f".include {ROOT}/cells/pair.spice"]
    cell = devices(ROOT / "cells" / "pair.spice")
    probes = []
    for twin, original in TWINS.items():
        kind = "n" + cell[original][0]
        probes.append(f"print @n.{twin}.{kind}[vdss] @n.xdut.{original}.{kind}[vdss]")
    body = body.replace(".endc", "\n".join(probes) + "\n.endc")
    (tmp_path / "deck.sp").write_text("\n".join(head) + "\n" + body)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


@pytest.mark.parametrize("process,temp,vdd", [("tt", 27, 1.2), ("ss", 125, 1.08)])
def test_twin_vdsat_equals_the_device_in_the_cell(tmp_path, process, temp, vdd):
    out = run(tmp_path, process, temp, vdd)
    values = dict((name.lower(), float(value)) for name, value in
                  re.findall(r"^@n\.([\w.]+)\.nsg13_lv_[np]mos\[vdss\]\s*=\s*(\S+)", out, re.M))
    for twin, original in TWINS.items():
        assert twin in values and f"xdut.{original}" in values, f"no vdss for {twin}"
        assert values[twin] == pytest.approx(values[f"xdut.{original}"], rel=0.01), twin
