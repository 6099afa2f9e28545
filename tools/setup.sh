#!/usr/bin/env bash
# Installs what the benches and tests import, and checks the tools that the machine image provides.
set -euo pipefail

if ! command -v python3 >/dev/null; then
    apt-get update -q && apt-get install -y -q python3 python3-pip
fi
python3 -m pip install -q --disable-pip-version-check -r requirements.txt 2>&1 | grep -v "running pip as the 'root' user" || true
python3 -c "import numpy, pytest" || { echo "setup: numpy or pytest did not install"; exit 1; }

if ! command -v make >/dev/null; then
    apt-get update -q && apt-get install -y -q make
fi

if ! command -v ngspice >/dev/null; then
    apt-get update -q && apt-get install -y -q ngspice
fi

# Icarus and Verilator run the logic and the loop model
if ! command -v iverilog >/dev/null || ! command -v verilator >/dev/null; then
    apt-get update -q && apt-get install -y -q iverilog verilator
fi

missing=0
for tool in ngspice signoff iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; missing=1; }
done
pdk=${PDK_ROOT:-/opt/pdk}/asap7
for file in models/osdi/bsimcmg.osdi models/ngspice/7nm_TT.pm netlist/asap7sc7p5t_28_R.sp; do
    [ -f "$pdk/$file" ] || { echo "setup: $pdk/$file is missing"; missing=1; }
done
exit $missing
