#!/bin/sh
set -eu

root="$(cd "$(dirname "$0")/../.." && pwd)"
study="$root/studies/rfmode"
run="$root/build/studies/rfmode"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK_ROOT
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"

fail() {
    echo "rfmode: $*" >&2
    exit 1
}

# TOOLS AND KIT
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found"
for file in "$osdi/psp103.osdi" "$osdi/psp103_nqs.osdi" "$osdi/r3_cmc.osdi" \
    "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"; do
    test -f "$file" || fail "missing $file"
done

mkdir -p "$run"
cat >"$run/.spiceinit" <<EOF
set num_threads=1
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
EOF

# FIGURES EACH DECK MUST PRINT
variants="rf0 rf1 rf0split rf1split"
rfmode_figures="vgs id_ma rg_ohm gm_ms cin_1g_ff cin_10g_ff rin_10g_ohm cdrain_1g_ff cdrain_10g_ff gdrain_10g_us"
rfmode_extra="rf0_cgs_op_ff rf1_cgs_op_ff rf0_cgd_op_ff rf1_cgd_op_ff"
noise_figures="vgs id_ma lmatch_nh rmatch_ohm vnoise_nv nf_db"

expected() {
    eval "figures=\$${1}_figures"
    for variant in $variants; do
        for figure in $figures; do
            echo "${variant}_$figure"
        done
    done
    if [ "$1" = rfmode ]; then
        for name in $rfmode_extra; do
            echo "$name"
        done
    fi
}

# RUNS
# ngspice can end with status 0 after a failed analysis, so every figure is
# also looked for in the log, once and as a number.
number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
for deck in rfmode noise; do
    log="$run/$deck.log"
    if ! (cd "$run" && OMP_NUM_THREADS=1 ngspice -b "$study/$deck.sp" >"$log" 2>&1); then
        fail "ngspice failed on $deck.sp, see $log"
    fi
    if grep -qiE '^ *error|error:' "$log"; then
        grep -iE '^ *error|error:' "$log" >&2
        fail "$deck.sp reported an error, see $log"
    fi
    for name in $(expected "$deck"); do
        count=$(grep -cE "^$name = $number\$" "$log" || true)
        [ "$count" -eq 1 ] || fail "$deck.sp printed $name $count times, see $log"
    done
    echo "# $deck.sp"
    for name in $(expected "$deck"); do
        grep -E "^$name = " "$log"
    done
done
