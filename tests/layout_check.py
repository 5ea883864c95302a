"""Runs one of the own layout checks in checks/ for its pytest file."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "build" / "tests" / "cases"


def run_check(check, *arguments):
    """Runs check (a path) with arguments, where a relative one that ends in .gds names a case
    drawn into build/tests/cases and an absolute one is passed as it is; returns the exit status
    and stdout and stderr together."""
    command = [sys.executable, str(check)]
    for argument in arguments:
        command.append(str(CASES / argument) if argument.endswith(".gds") else argument)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr
