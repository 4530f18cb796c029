#!/bin/sh
# Runs the sp bench of LNA10G at every corner point with 0.2, 0.5 and 1 nH in
# series with VDD (0.2 ohm each) and prints the least K and B1 of each mode
# and supply. The bench's own ideal run stands for 0 nH.
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/supply"
cd "$root"

fail() {
    echo "supply: $*" >&2
    exit 1
}

command -v signoff >/dev/null 2>&1 || fail "signoff not found"
grep -q '^lsupply supply feed 1n$' benches/sp.sp || fail "benches/sp.sp has no 'lsupply supply feed 1n' line"
rm -rf "$run"
mkdir -p "$run"

# DECKS AND CONFIGURATIONS
for henry in 0.2n 0.5n 1n; do
    name="supply_$(echo "$henry" | tr . p)"
    sed "s/^lsupply supply feed 1n$/lsupply supply feed $henry/" benches/sp.sp > "$run/$name.sp"
    cat > "$run/$name.toml" <<TOML
include = "signoff/lna10g.limits.toml"
name = "$name"

[spice]
include = ["models/inductor2.lib"]

[[cell]]
name = "lna10g"
layout = ""
schematic = "netlist/lna10g.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "sp"
deck = "build/studies/supply/$name.sp"
TOML
    # signoff sim exits non-zero when a row is missed, so the runs are judged
    # by the table script, which reads every run's log.
    signoff sim "$run/$name.toml" sp --schematic --samples 0 > "$run/$name.out" 2>&1 || true
done

# TABLE
python3 studies/supply/table.py build/signoff
