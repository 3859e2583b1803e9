#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
cd build/cmake
ctest -j "$(nproc)" --output-on-failure
