#!/bin/sh
# Runs the sp and pole benches of LNA10G at every corner point with 0.2, 0.5
# and 1 nH in series with VDD (0.2 ohm each) and prints the least K and B1 of
# each mode and supply and the right-half-plane poles. The benches' own ideal
# runs stand for 0 nH.
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/supply"
cd "$root"

fail() {
    echo "supply: $*" >&2
    exit 1
}

command -v signoff >/dev/null 2>&1 || fail "signoff not found"
for bench in sp poles; do
    grep -q '^lsupply supply feed 1n$' benches/$bench.sp || fail "benches/$bench.sp has no 'lsupply supply feed 1n' line"
done
rm -rf "$run"
mkdir -p "$run"

# DECKS AND CONFIGURATIONS
for henry in 0.2n 0.5n 1n; do
    name="supply_$(echo "$henry" | tr . p)"
    for bench in sp poles; do
        sed "s/^lsupply supply feed 1n$/lsupply supply feed $henry/" benches/$bench.sp > "$run/${name}_$bench.sp"
    done
    cat > "$run/$name.toml" <<TOML
include = "signoff/lna10g.limits.toml"
name = "$name"

[spice]
include = ["models/inductor2.lib", "netlist/lna10g.coupling.spice"]

[[cell]]
name = "lna10g"
layout = ""
schematic = "netlist/lna10g.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "sp"
deck = "build/studies/supply/${name}_sp.sp"

[[bench]]
name = "poles"
deck = "build/studies/supply/${name}_poles.sp"
post = "python3 benches/poles.py"

[[spec]]
name = "poles"
figure = "poles.rhp_poles"
max = 0
at = {temp = [-40, 27, 125], vdd = [1.08, 1.2, 1.32]}
TOML
    # signoff sim exits non-zero when a row is missed, so the runs are judged
    # by the table script, which reads every run's log.
    for bench in sp poles; do
        signoff sim "$run/$name.toml" $bench --schematic --samples 0 > "$run/${name}_$bench.out" 2>&1 || true
    done
done

# TABLE
python3 studies/supply/table.py build/signoff
