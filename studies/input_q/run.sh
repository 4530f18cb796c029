#!/bin/sh
# Refines LNA10G at four input sizes and two values of Ccoup, each held
# fixed while Lg, Ls, Ctank, Rtank and M3 are refined in one pass, with
# today's reference and current. Prints the worse S11 edge, S21 and NF at their worst points
# on the written netlist and on the extraction estimate, and the gate coil
# that each drew. Usage: studies/input_q/run.sh [JOBS]
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/input_q"
jobs="${1:-2}"
cd "$root"

fail() {
    echo "input_q: $*" >&2
    exit 1
}

rm -rf "$run"
mkdir -p "$run"

# VARIANTS
# M1's fingers and Ccoup change, and every value that an earlier refinement
# wrote is dropped, so that each variant starts from the equations.
names=""
for fingers in 40 48 56 64; do
    for ccoup in 1e-12 2e-12; do
        name="m1_${fingers}_ccoup_${ccoup}"
        mkdir -p "$run/$name"
        sed -e '/^# REFINED$/,$d' \
            -e "s/^input_fingers .*/input_fingers $fingers/" \
            -e "s/^ccoup .*/ccoup $ccoup/" \
            designs/lna10g.tcl > "$run/$name/lna10g.tcl"
        grep -q "^input_fingers $fingers$" "$run/$name/lna10g.tcl" || fail "no input_fingers line in designs/lna10g.tcl"
        grep -q "^ccoup $ccoup$" "$run/$name/lna10g.tcl" || fail "no ccoup line in designs/lna10g.tcl"
        names="$names $name"
    done
done

# RUNS
for name in $names; do
    echo "input_q: refining $name"
    if ! bin/fortank refine "$run/$name/lna10g.tcl" --jobs "$jobs" --fixed ccoup --passes 1 \
        --out "$run/$name/lna10g.spice" --build "$run/$name/build" > "$run/$name/refine.out" 2>&1; then
        # A variant whose coil no proven spiral class can draw is a result of
        # the study, kept as the synthesis's refusal; any other failure stops it.
        last="$(tail -n 1 "$run/$name/refine.out")"
        case "$last" in
            "synthesis: no proven spiral class gives "*) echo "$last" > "$run/$name/refused" ;;
            *) fail "fortank refine failed for $name (see $run/$name/refine.out)" ;;
        esac
    fi
done

# TABLE
python3 studies/input_q/table.py "$run" $names
