#!/usr/bin/env bash
# Full-scale sine at typical
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp
out=build/demo

# Install and build
bash tools/install.sh
make all

# Start the sine and show how far it has come
rm -rf "$out"
mkdir -p "$out"
echo "demo: simulating 1,406 ns of the whole DAC at tt; this takes about an hour of one core"
signoff sim signoff/idac.toml sine --corner tt --samples 0 --out "$out" > "$out/sine.log" 2>&1 &
sim=$!
started=$(date +%s)
while kill -0 "$sim" 2>/dev/null; do
  sleep 10
  elapsed=$(( $(date +%s) - started ))
  if (( elapsed % 180 < 10 )); then
    # The logic's VCD, in ps, advances with the simulation
    vcd=$(ls "$out"/spec/sine/tt/logic.vcd 2>/dev/null || true)
    reached=$([ -n "$vcd" ] && grep -a '^#' "$vcd" | tail -n 1 | tr -d '#' || true)
    if [ -n "$reached" ]; then
      echo "demo: $(( elapsed / 60 )) min, simulated $(( reached / 1000 )) ns"
    else
      echo "demo: $(( elapsed / 60 )) min, the logic has not started yet"
    fi
  fi
done

# Fail when the simulation or its measurement failed
status=0
wait "$sim" || status=$?
cat "$out/sine.log"
if (( status != 0 )); then
  echo "demo: the sine failed with status $status (log in $out/sine.log)"
  exit "$status"
fi
python3 tools/plot_sine.py "$out/spec/sine/tt" --png "$out/sine_tt.png"
echo "demo: wrote $out/sine_tt.png"
