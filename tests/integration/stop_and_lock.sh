#!/usr/bin/env bash
# A stop signal sent to rovit alone ends its ngspice runs and caches nothing, and a second run on
# the same build folder refuses before it starts anything. ngspice is a stand-in that sleeps.
set -u
rovit=$(realpath "$1")
study=$(realpath "$2")
signal=$3
expected=$4

work=$(mktemp -d)
first=""
cleanup() {
  [ -n "$first" ] && kill -KILL "$first" 2> /dev/null
  for file in "$work"/started/*; do kill -KILL "$(cat "$file")" 2> /dev/null; done
  rm -rf "$work"
}
trap cleanup EXIT
fail() { echo "stop_and_lock: $*" >&2; for f in "$work"/*.err; do echo "== $f" >&2; cat "$f" >&2; done; exit 1; }

# STAND-IN NGSPICE
mkdir -p "$work/bin" "$work/started"
cat > "$work/bin/ngspice" <<EOF
#!/bin/sh
if [ "\$1" = -v ]; then echo "** ngspice-45 : stand-in"; exit 0; fi
echo \$\$ > "$work/started/\$\$"
exec sleep 30
EOF
chmod +x "$work/bin/ngspice"
export PATH="$work/bin:$PATH"
cd "$work"

# FIRST RUN
"$rovit" sweep "$study" --build build -j 2 2> first.err &
first=$!
for _ in $(seq 1 300); do
  [ "$(ls started | wc -l)" -ge 2 ] && break
  sleep 0.1
done
[ "$(ls started | wc -l)" -eq 2 ] || fail "the first run did not start two ngspice runs"

# SECOND RUN ON THE SAME FOLDER
"$rovit" sweep "$study" --build build -j 2 2> second.err &
second=$!
for _ in $(seq 1 100); do
  kill -0 "$second" 2> /dev/null || break
  sleep 0.1
done
if kill -0 "$second" 2> /dev/null; then
  kill -KILL "$second"
  fail "the second run did not stop"
fi
wait "$second"
status=$?
[ "$status" -eq 1 ] || fail "second run ended with status $status, not 1"
grep -q "is in use by another rovit run" second.err || fail "second run does not name the lock"
grep -q "process $first" second.err || fail "second run does not name the first run's process"
[ "$(ls started | wc -l)" -eq 2 ] || fail "the second run started ngspice"

# STOP
kill "-$signal" "$first"
wait "$first"
status=$?
[ "$status" -eq "$expected" ] || fail "stopped run ended with status $status, not $expected"
grep -q "stopped by SIG$signal, 2 running programs ended" first.err || fail "no stop line"
for file in started/*; do
  pid=$(cat "$file")
  kill -0 "$pid" 2> /dev/null && fail "ngspice $pid still runs after rovit ended"
done
[ -z "$(find build/cache -name '*.meas' 2> /dev/null)" ] || fail "a stopped run left a cache entry"

# A RUN AFTER THE STOP TAKES THE FOLDER
printf '#!/bin/sh\n[ "$1" = -v ] && echo "** ngspice-45 : stand-in" && exit 0\nexit 3\n' > "$work/bin/ngspice"
"$rovit" sweep "$study" --build build -j 2 2> third.err
grep -q "ngspice exited with status 3" third.err || fail "the run after the stop did not reach its decks"
echo "stop_and_lock: SIG$signal ended rovit with $expected and both ngspice runs"
