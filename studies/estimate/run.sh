#!/bin/sh
# Refines LNA10G as designed (beta reference, Ccoup held) with its centre and
# match searched on the extraction estimate instead of the written netlist, to
# show how near the estimate comes to the closure's margins once its own tank
# and match are centred. Usage: studies/estimate/run.sh [JOBS]
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/estimate"
jobs="${1:-2}"
cd "$root"

rm -rf "$run"
mkdir -p "$run/centred_on_estimate"
sed -e '/^# REFINED$/,$d' designs/lna10g.tcl > "$run/centred_on_estimate/lna10g.tcl"
grep -q "^reference beta$" "$run/centred_on_estimate/lna10g.tcl" || { echo "estimate: designs/lna10g.tcl has no beta reference" >&2; exit 1; }

bin/fortank refine "$run/centred_on_estimate/lna10g.tcl" --jobs "$jobs" --fixed ccoup --on estimate \
    --out "$run/centred_on_estimate/lna10g.spice" --build "$run/centred_on_estimate/build" \
    > "$run/centred_on_estimate/refine.out" 2>&1 \
    || { echo "estimate: fortank refine failed (see $run/centred_on_estimate/refine.out)" >&2; exit 1; }

python3 studies/bias/refine_table.py "$run" centred_on_estimate
