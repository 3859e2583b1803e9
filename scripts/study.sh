#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
study=${1:-study/default.toml}
bash scripts/setup.sh
rovit=build/cmake/rovit
status=0

# SWEEP
$rovit sweep "$study"
$rovit check-sweep "$study" || status=1
$rovit check-inversion "$study" || status=1
/usr/bin/python3 plots/plot_study.py build/study || status=1
python3 scripts/inversion_report.py build/study > build/study/inversion_tables.md || status=1

# LIBERTY POINTS
# refine rewrites the study's committed grids, which must be committed where they changed
$rovit refine "$study"
$rovit characterize "$study"
$rovit check-unseen "$study" || status=1
$rovit check-map "$study" || status=1
$rovit check-pin-in-place "$study" || status=1
$rovit check-arcs-in-place "$study" || status=1
$rovit check-maxcap "$study" || status=1
$rovit check-leakage "$study" || status=1
$rovit check-chain "$study" || status=1
python3 scripts/library_report.py build/checks "$study" > build/checks/library_tables.md || status=1
exit $status
