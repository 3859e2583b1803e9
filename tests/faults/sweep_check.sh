#!/usr/bin/env bash
# Reruns the sweep consistency check on nand3 at 1.20 V (both fixed points, the corner order and
# every curve end) with a rovit built from this copy. The copied cache keeps every deck that the
# patch leaves alone, so only the decks it changes run again.
set -euo pipefail
cd "$(dirname "$0")/../.."

# build/cmake names the folder it was configured from, so this copy gets a build of its own. It
# lies as deep as build/cmake and takes the same build type, so ccache serves every object that
# the patch leaves alone.
cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build/fault-cmake -j "$(nproc)" --target rovit > /dev/null

build/fault-cmake/rovit sweep study/ci.toml --cell sg13g2_nand3_1 --supply 1.2
build/fault-cmake/rovit check-sweep study/ci.toml
