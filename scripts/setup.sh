#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(cmake g++ make pkg-config ccache libcli11-dev libtomlplusplus-dev libgtest-dev libssl-dev libfmt-dev libgsl-dev
          python3-matplotlib time)
if [ "$(id -u)" -eq 0 ]; then sudo=""; else sudo="sudo"; fi
$sudo apt-get update -qq
DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq --no-install-recommends "${packages[@]}" > /dev/null

# TOOLS FROM THE MACHINE
for tool in ngspice sta yosys signoff; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: \$PDK_ROOT/ihp-sg13g2 not found" >&2; exit 1; }

cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build/cmake -j "$(nproc)"
