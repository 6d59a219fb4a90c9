#!/usr/bin/env bash
# The README's test command: set up (packages + build), then every GoogleTest through ctest.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
jobs=$(nproc)
ctest --test-dir build --output-on-failure -j "$jobs"
