#!/usr/bin/env bash
# The README's main command: set up, then `wudel all` on the default configuration into out/.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
exec ./build/wudel all --config configs/first_set.yaml --out out "$@"
