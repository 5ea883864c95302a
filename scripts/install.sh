#!/usr/bin/env bash
# Tools that the flow needs; the EDA tools and the kit come with the machine.
set -euo pipefail

missing=()
for tool in ngspice magic klayout netgen tclsh signoff; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2/libs.tech" ] || missing+=("ihp-sg13g2 kit under PDK_ROOT")
if [ ${#missing[@]} -gt 0 ]; then
    echo "install: missing ${missing[*]}" >&2
    exit 1
fi

packages=()
command -v make >/dev/null || packages+=(make)
command -v patch >/dev/null || packages+=(patch)
# tclsh reading a script from stdin goes on after an error, so the script is given as a file.
tclsh <(printf 'package require %s\n' math::special math::complexnumbers math::interpolate cmdline) >/dev/null 2>&1 \
    || packages+=(tcllib)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    apt-get install -y -qq "${packages[@]}"
fi

python=${PYTHON_EXE:-python3}
"$python" -c "import klayout.db" 2>/dev/null || { echo "install: $python has no klayout module" >&2; exit 1; }
wheels=()
"$python" -m pytest --version >/dev/null 2>&1 || wheels+=(pytest)
"$python" -c "import skrf" 2>/dev/null || wheels+=(scikit-rf)
"$python" -c "import matplotlib" 2>/dev/null || wheels+=(matplotlib)
if [ ${#wheels[@]} -gt 0 ]; then
    "$python" -m pip install -q "${wheels[@]}"
fi
