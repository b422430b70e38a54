#!/usr/bin/env bash
# Tool set-up for talon-rail
set -euo pipefail

# Debian packages the project's scripts and tests use
packages=(make patch python3 python3-numpy python3-pytest python3-matplotlib iverilog)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# Tools of the machine image, which no registry serves
for tool in signoff ngspice iverilog vvp yosys openroad klayout magic netgen; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed; it comes with the chip machine image" >&2; exit 1; }
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice's ivlng.so for d_cosim is missing" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: sky130A is missing under PDK_ROOT" >&2; exit 1; }
[ -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd" ] || { echo "setup: OpenROAD-flow-scripts is missing under FLOW_HOME" >&2; exit 1; }
"${PYTHON_EXE:-/opt/eda/bin/python}" -c "import klayout.db, klayout.lay" 2>/dev/null || { echo "setup: the klayout module is missing from PYTHON_EXE; layout/draw.py needs it" >&2; exit 1; }
echo "setup: tools present"
