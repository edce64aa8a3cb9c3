#!/usr/bin/env bash
# Checks the EDA tools and the kit, and installs Debian's packages that are missing
set -euo pipefail

packages=()
command -v tclsh >/dev/null || packages+=(tcl)
command -v patch >/dev/null || packages+=(patch)
command -v make >/dev/null || packages+=(make)
# the PNG of make window
command -v gnuplot >/dev/null || packages+=(gnuplot-nox)
if ((${#packages[@]})); then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing ${packages[*]}, and only root can install them" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# tools of the chip machine image, which no registry serves in these versions
missing=0
for tool in ngspice iverilog vvp yosys signoff magic netgen klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        missing=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ]; then
    echo "setup: PDK_ROOT must point at a kit folder holding ihp-sg13g2" >&2
    missing=1
fi
# the project's own rule checks and the layout picture read the GDS with the klayout module
if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null; then
    echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2
    missing=1
fi
exit $missing
