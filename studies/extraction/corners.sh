#!/bin/sh
# The sp bench at the ss and ff points on our extraction in the kit's
# matching Magic extraction styles: ss (res and cap wcs) on ngspice(hrhc),
# ff (res and cap bcs) on ngspice(lrlc), with the wire resistance of the
# Makefile's RC_NETS. The signed-off extraction is Magic's default,
# typical style at every corner. The narrow-mode loop of
# each form follows.
set -e
cd "$(dirname "$0")/../.."
make --no-print-directory block
nets=$(sed -n 's/^RC_NETS := //p' Makefile)
test -n "$nets"
mkdir -p build/studies/extraction
for pair in "ss hrhc" "ff lrlc"; do
    set -- $pair
    corner=$1
    style=$2
    python3 extract/own.py --style "ngspice($style)" --resistance "$nets" --routes build/gds/lna10g.routes \
        --gate-resistance gate1,gate2 lna10g build/gds/lna10g.gds build/extract/lna10g.stub.gds netlist/lna10g.spice \
        build/studies/extraction/lna10g.$style.spice
    sed -e "s|build/extract/lna10g.spice|build/studies/extraction/lna10g.$style.spice|" \
        signoff/lna10g.toml > build/studies/extraction/lna10g_$style.toml
    grep -q "lna10g.$style.spice" build/studies/extraction/lna10g_$style.toml
    echo "== $corner on ngspice($style)"
    python3 extract/wiring.py build/studies/extraction/lna10g.$style.spice
    # signoff sim exits non-zero where a row misses, which is no failure of the study.
    signoff sim build/studies/extraction/lna10g_$style.toml sp --corner "$corner" --samples 0 \
        --out build/studies/extraction/$style || echo "(signoff sim exited with $?)"
done
