#!/bin/sh
# Runs the noise bench of LNA10G with its 50 ohm load made noisy, at tt, 27 C,
# 1.2 V and at ss, 125 C, 1.08 V, beside the bench as it stands. The
# difference is the load's own noise, which the block's NF leaves out.
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
run="$root/build/studies/noise_load"
cd "$root"

fail() {
    echo "noise_load: $*" >&2
    exit 1
}

command -v signoff >/dev/null 2>&1 || fail "signoff not found"
grep -q '^rload rfout 0 50 noisy=0$' benches/noise.sp || fail "benches/noise.sp has no noiseless 'rload rfout 0 50' line"
rm -rf "$run"
mkdir -p "$run"

# DECKS AND CONFIGURATIONS
sed 's/^rload rfout 0 50 noisy=0$/rload rfout 0 50/' benches/noise.sp > "$run/noisy.sp"
cp benches/noise.sp "$run/noiseless.sp"
for load in noiseless noisy; do
    cat > "$run/load_$load.toml" <<TOML
include = "signoff/lna10g.limits.toml"
name = "load_$load"

[spice]
include = ["models/inductor2.lib", "netlist/lna10g.coupling.spice"]

[[cell]]
name = "lna10g"
layout = ""
schematic = "netlist/lna10g.spice"
ports = "RFIN RFOUT WIDE VDD VSS"

[[bench]]
name = "noise"
deck = "build/studies/noise_load/$load.sp"
TOML
done

# RUNS
echo "| point | load | nf_ideal_db | nf_db |"
echo "|---|---|---|---|"
for point in "tt 27 1.2" "ss 125 1.08"; do
    set -- $point
    for load in noiseless noisy; do
        signoff sim "$run/load_$load.toml" noise --schematic --corner "$1" --at temp="$2" --at vdd="$3" \
            > "$run/$load.out" 2>&1 || true
        log=$(ls build/signoff/load_$load.sim.noise/spec/noise/*/run.log)
        ideal=$(sed -n 's/^nf_ideal_db = //p' "$log")
        worse=$(sed -n 's/^nf_db = //p' "$log")
        [ -n "$ideal" ] && [ -n "$worse" ] || fail "no NF in $log"
        ! grep -q Error "$log" || fail "ngspice error in $log"
        printf '| %s, %s C, %s V | %s | %.3f | %.3f |\n' "$1" "$2" "$3" "$load" "$ideal" "$worse"
    done
done
