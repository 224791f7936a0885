#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh    installs what the flow needs on a fresh machine
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages that the scripts use; the EDA tools come with the machine
packages=()
command -v tclsh >/dev/null || packages+=(tcl)
echo 'package require cmdline' | tclsh >/dev/null 2>&1 || packages+=(tcllib)
command -v make >/dev/null || packages+=(make)
command -v patch >/dev/null || packages+=(patch)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

for tool in ngspice xschem iverilog vvp magic klayout yosys openroad signoff tclsh make patch; do
    command -v "$tool" >/dev/null || { echo "setup.sh: missing tool $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup.sh: no SKY130 kit under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup.sh: no OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }

# xschem exits without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem"
