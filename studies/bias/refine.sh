#!/bin/sh
# Refines LNA10G with each bias reference, the resistor reference and the
# beta multiplier, at 48 input fingers with Ccoup held at 2 pF, in two passes
# each, and prints their figures at the 27 points on the written netlist and
# on the extraction estimate. Usage: studies/bias/refine.sh [JOBS]
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/bias_refine"
jobs="${1:-2}"
cd "$root"

fail() {
    echo "bias: $*" >&2
    exit 1
}

rm -rf "$run"
mkdir -p "$run"

# VARIANTS
# Every value that an earlier refinement wrote is dropped, so that each
# variant starts from the equations. The beta multiplier's current at the
# sizing point is set lower, so that the supply current stays under 7.5 mA at
# ff, 125 C, 1.32 V (studies/bias, section Trade).
for reference in resistor beta; do
    mkdir -p "$run/$reference"
    case "$reference" in
        resistor) current=4.8e-3 ;;
        beta) current=4.35e-3 ;;
    esac
    sed -e '/^# REFINED$/,$d' \
        -e "s/^ccoup .*/ccoup 2e-12/" \
        -e "s/^current .*/current $current/" \
        designs/lna10g.tcl > "$run/$reference/lna10g.tcl"
    echo "reference $reference" >> "$run/$reference/lna10g.tcl"
    grep -q "^ccoup 2e-12$" "$run/$reference/lna10g.tcl" || fail "no ccoup line in designs/lna10g.tcl"
    grep -q "^current $current$" "$run/$reference/lna10g.tcl" || fail "no current line in designs/lna10g.tcl"
done

# RUNS
# Both variants run side by side, each with the given count of jobs.
for reference in resistor beta; do
    bin/fortank refine "$run/$reference/lna10g.tcl" --jobs "$jobs" --fixed ccoup \
        --out "$run/$reference/lna10g.spice" --build "$run/$reference/build" \
        > "$run/$reference/refine.out" 2>&1 &
    echo $! > "$run/$reference/pid"
done
status=0
for reference in resistor beta; do
    wait "$(cat "$run/$reference/pid")" || { echo "bias: fortank refine failed for $reference (see $run/$reference/refine.out)" >&2; status=1; }
done
[ "$status" -eq 0 ] || exit 1

# TABLE
python3 studies/bias/refine_table.py "$run" resistor beta
