#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
study=${1:-study/default.toml}
bash scripts/setup.sh
rovit=build/cmake/rovit

$rovit characterize "$study"

status=0
$rovit check-unseen "$study" || status=1
$rovit check-map "$study" || status=1
$rovit check-pincap "$study" || status=1
exit $status
