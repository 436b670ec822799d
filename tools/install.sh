#!/usr/bin/env bash
# Install what the build, the benches and the tests use
set -euo pipefail

echo "install: system packages"
if ! command -v make >/dev/null || ! command -v rsync >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make rsync
fi

echo "install: Python packages"
python3 -m pip install -q --disable-pip-version-check pytest numpy matplotlib klayout

echo "install: checking the tools and the PDK"
for tool in ngspice xschem yosys iverilog magic sta signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is missing"; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "install: the IHP SG13G2 PDK is missing under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
