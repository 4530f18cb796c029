#!/bin/sh
# Runs the bias study of LNA10G at every corner point and prints its tables.
# Usage: studies/bias/run.sh [RUN_FOLDER], by default build/studies/bias.
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="${1:-$root/build/studies/bias}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK_ROOT

fail() {
    echo "bias: $*" >&2
    exit 1
}

# TOOLS
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found"
command -v python3 >/dev/null 2>&1 || fail "python3 not found"
command -v timeout >/dev/null 2>&1 || fail "timeout not found"

# DECKS
# A folder is only cleared when an earlier run of this study left it.
if [ -d "$run" ] && [ -n "$(ls -A "$run")" ] && [ ! -f "$run/decks.list" ]; then
    fail "$run holds files of something else"
fi
rm -rf "$run"
mkdir -p "$run"
python3 "$root/studies/bias/decks.py" "$run"

# RUNS
# Two ngspice runs at a time, each on one thread, and a run that takes over
# 300 s fails the study. ngspice can end with status 0 after a failed
# analysis, so table.py also reads every figure from the logs.
find "$run" -name '*.sp' | sort > "$run/decks.list"
[ -s "$run/decks.list" ] || fail "no decks written"
if ! xargs -P 2 -I DECK sh -c \
    'cd "$(dirname DECK)" && OMP_NUM_THREADS=1 timeout 300 ngspice -b "$(basename DECK)" > "$(basename DECK .sp).log" 2>&1' \
    < "$run/decks.list"; then
    fail "ngspice failed on at least one deck under $run"
fi

# TABLES
python3 "$root/studies/bias/table.py" "$run"
