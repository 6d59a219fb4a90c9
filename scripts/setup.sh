#!/usr/bin/env bash
# Installs the Debian packages the build needs (idempotent), then configures and builds WUDEL.
# Tools used where they lie (not installed here): ngspice 45, OpenSTA (sta), Yosys, OpenROAD, the sky130A kit in $PDK_ROOT.
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(cmake g++ ccache libgtest-dev libyaml-cpp-dev libeigen3-dev libssl-dev zlib1g-dev python3-matplotlib python3-yaml libjemalloc2)
missing=()
for p in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q 'install ok installed' || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}" >&2
  sudo_cmd=""; [ "$(id -u)" -ne 0 ] && sudo_cmd="sudo"
  $sudo_cmd apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo_cmd apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# The plots of `wudel report` need Debian's python3 with matplotlib (the python3 first on PATH may be another).
/usr/bin/python3 -c 'import matplotlib' 2>/dev/null ||
  { echo "setup: /usr/bin/python3 cannot import matplotlib (Debian python3-matplotlib)" >&2; exit 1; }

for tool in ngspice sta yosys openroad magic netgen; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: no sky130A kit under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

jobs=$(nproc)
# Compiled through ccache with the tree's root as its base folder: a copy of the tree elsewhere
# (scripts/plant_faults.sh) finds these objects in the cache and compiles only what its patch changed.
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release "-DCMAKE_CXX_COMPILER_LAUNCHER=env;CCACHE_BASEDIR=$PWD;ccache" >/dev/null
cmake --build build -j "$jobs"
