#!/usr/bin/env bash
# Full-scale sine at typical
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

bash tools/install.sh
make demo
