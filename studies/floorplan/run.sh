#!/bin/sh
# Runs the sp bench of LNA10G at every corner point on five netlists: the
# first netlist with its model (commit 38bc5a4), the same sizes with the
# coils' drawn DC resistance, once with the skin branch on the metal's TC1 as
# the first model had its whole series R and once on its square root as the
# model has it now, the same again with the spirals' coupling, and the
# netlist that Fortank writes now with both. Prints Idd at ff, 125 C, 1.32
# V, and S21, both S11 edges, Re(Zin), S12 and K at tt and at each one's
# worst point. Usage: studies/floorplan/run.sh [JOBS]
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/floorplan"
jobs="${1:-4}"
first=38bc5a4
cd "$root"

fail() {
    echo "floorplan: $*" >&2
    exit 1
}

command -v signoff >/dev/null 2>&1 || fail "signoff not found"
git cat-file -e "$first:netlist/lna10g.spice" 2>/dev/null || fail "commit $first is not in this clone"
rm -rf "$run"
mkdir -p "$run"

# NETLISTS
mkdir -p "$run/first" "$run/drawn_dc_tc1" "$run/drawn_dc" "$run/coupled" "$run/written"
git show "$first:netlist/lna10g.spice" > "$run/first/lna10g.spice"
git show "$first:models/inductor2.lib" > "$run/first/inductor2.lib"
echo "* the first netlist, without coupling" > "$run/first/coupling.spice"
tclsh studies/floorplan/remodel.tcl "$run/first/lna10g.spice" > "$run/drawn_dc/lna10g.spice"
echo "* the first sizes with the drawn DC resistance, without coupling" > "$run/drawn_dc/coupling.spice"
cp "$run/drawn_dc/lna10g.spice" "$run/coupled/lna10g.spice"
cp netlist/lna10g.coupling.spice "$run/coupled/coupling.spice"
cp netlist/lna10g.spice "$run/written/lna10g.spice"
cp netlist/lna10g.coupling.spice "$run/written/coupling.spice"
for name in drawn_dc coupled written; do
    cp models/inductor2.lib "$run/$name/inductor2.lib"
done
cp "$run/drawn_dc/lna10g.spice" "$run/drawn_dc_tc1/lna10g.spice"
cp "$run/drawn_dc/coupling.spice" "$run/drawn_dc_tc1/coupling.spice"
grep -q '^r2 skin lb r={rskin} tc1={surface ? 1.9e-3 : -1.9e-3} tc2={surface ? -1.805e-6 : 5.415e-6}$' models/inductor2.lib \
    || fail "models/inductor2.lib has no r2 line"
grep -q '^l2 skin lb {lskin} tc1={surface ? 1.9e-3 : 0} tc2={surface ? -1.805e-6 : 0}$' models/inductor2.lib \
    || fail "models/inductor2.lib has no l2 line"
sed -e 's/^r2 skin lb r={rskin} .*$/r2 skin lb r={rskin} tc1=3.8e-3/' \
    -e 's/^l2 skin lb {lskin} .*$/l2 skin lb {lskin} tc1=3.8e-3/' \
    models/inductor2.lib > "$run/drawn_dc_tc1/inductor2.lib"

# RUNS
# signoff sim exits non-zero when a row is missed, so the table script
# judges the runs by their logs.
for name in first drawn_dc_tc1 drawn_dc coupled written; do
    cat > "$run/$name/floorplan_$name.toml" <<TOML
include = "signoff/lna10g.limits.toml"
name = "floorplan_$name"

[spice]
include = ["build/studies/floorplan/$name/inductor2.lib", "build/studies/floorplan/$name/coupling.spice"]

[[cell]]
name = "lna10g"
layout = ""
schematic = "build/studies/floorplan/$name/lna10g.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "sp"
deck = "benches/sp.sp"
TOML
    signoff sim "$run/$name/floorplan_$name.toml" sp --schematic --samples 0 -j "$jobs" \
        --out "$run/$name/out" > "$run/$name/sim.out" 2>&1 || true
done

# TABLE
python3 studies/floorplan/table.py "$run" first drawn_dc_tc1 drawn_dc coupled written
