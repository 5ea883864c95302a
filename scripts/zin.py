import math
import os
import sys
import warnings

if len(sys.argv) != 2:
    sys.exit("usage: zin.py FILE.s1p")
path = sys.argv[1]
if not os.path.isfile(path):
    sys.exit(f"zin.py: no such file: {path}")
if os.path.getsize(path) == 0:
    sys.exit(f"zin.py: {path} is empty")

# A file cut inside its last number still parses, so a file must end with a line end.
with open(path, "rb") as stream:
    stream.seek(-1, os.SEEK_END)
    if stream.read(1) not in (b"\n", b"\r"):
        sys.exit(f"zin.py: {path} does not end with a line end, so it may be cut")

import skrf

try:
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        network = skrf.Network(path)
except Exception as problem:
    sys.exit(f"zin.py: {path} is not a readable Touchstone file: {type(problem).__name__}: {problem}")

if network.nports != 1:
    sys.exit(f"zin.py: {path} has {network.nports} ports, not one")
if len(network.f) < 2:
    sys.exit(f"zin.py: {path} holds {len(network.f)} frequency points")

impedance = network.z[:, 0, 0]
print(f"# {path}: {len(network.f)} points, {network.f[0]:.6g} to {network.f[-1]:.6g} Hz, z0 {network.z0[0, 0].real:g} ohm")
for frequency, value in zip(network.f, impedance):
    if not all(math.isfinite(number) for number in (frequency, value.real, value.imag)):
        sys.exit(f"zin.py: {path} gives a non-finite impedance at {frequency:g} Hz")
    print(f"{frequency:.10g} {value.real:.10g} {value.imag:.10g}")
