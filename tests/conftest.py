import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# GDS is never committed, so the cases are drawn by their generators before the tests run.
def pytest_configure(config):
    if shutil.which("klayout") is None or not os.environ.get("PDK_ROOT"):
        raise RuntimeError("the test cases need klayout and the kit under PDK_ROOT")
    environment = dict(os.environ,
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"),
                       KLAYOUT_HOME=str(ROOT / "build" / "klayout"))
    for generator in sorted((ROOT / "tests" / "cases").glob("*.py")):
        name = generator.relative_to(ROOT)
        result = subprocess.run(["klayout", "-zz", "-r", str(name)],
                                env=environment, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{name} failed: {result.stdout}{result.stderr}")
