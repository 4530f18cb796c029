#!/bin/sh
# Runs the sp bench of LNA10G at the tt and ss corner points on two
# netlists: the one written before the spiral model was held over diameter
# (commit 75d97d2, with its model) and the one that Fortank writes now, with
# the model of this tree. Prints S21, both S11 edges and the least K in
# narrow mode at tt, 27 C, 1.2 V and at ss, 125 C, 1.08 V for each.
# Usage: studies/resonance/run.sh [JOBS]
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/resonance"
jobs="${1:-2}"
before=75d97d2
cd "$root"

fail() {
    echo "resonance: $*" >&2
    exit 1
}

command -v signoff >/dev/null 2>&1 || fail "signoff not found"
git cat-file -e "$before:netlist/lna10g.spice" 2>/dev/null || fail "commit $before is not in this clone"
rm -rf "$run"
mkdir -p "$run/before" "$run/after"
for file in netlist/lna10g.spice netlist/lna10g.coupling.spice models/inductor2.lib; do
    git show "$before:$file" > "$run/before/$(basename "$file")"
    cp "$file" "$run/after/$(basename "$file")"
done

# RUNS
# signoff sim exits non-zero when a row is missed, so the table script
# judges the runs by their logs.
for name in before after; do
    cat > "$run/$name/resonance_$name.toml" <<TOML
include = "signoff/lna10g.limits.toml"
name = "resonance_$name"

[spice]
include = ["build/studies/resonance/$name/inductor2.lib", "build/studies/resonance/$name/lna10g.coupling.spice"]

[[cell]]
name = "lna10g"
layout = ""
schematic = "build/studies/resonance/$name/lna10g.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "sp"
deck = "benches/sp.sp"
TOML
    for corner in tt ss; do
        signoff sim "$run/$name/resonance_$name.toml" sp --schematic --corner $corner --samples 0 -j "$jobs" \
            --out "$run/$name/out_$corner" > "$run/$name/sim_$corner.out" 2>&1 || true
    done
done

# TABLE
python3 studies/resonance/table.py "$run" before after
