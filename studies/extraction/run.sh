#!/bin/sh
# The sp bench at tt, 27 C, 1.2 V on three forms of our extraction of
# LNA10G: Magic's capacitance alone, the signed-off form with the wire
# resistance of the Makefile's RC_NETS, and the wire resistance of every
# net with every finger apart. The last is given an hour where the project's
# bench has five minutes. The narrow-mode loop resistance of each form
# follows (extract/wiring.py).
set -e
cd "$(dirname "$0")/../.."
make --no-print-directory block
python3 extract/own.py --routes build/gds/lna10g.routes --gate-resistance gate1,gate2 lna10g build/gds/lna10g.gds \
    build/extract/lna10g.stub.gds netlist/lna10g.spice build/studies/extraction/lna10g.c.spice
python3 extract/own.py --rc --routes build/gds/lna10g.routes --gate-resistance gate1,gate2 lna10g build/gds/lna10g.gds \
    build/extract/lna10g.stub.gds netlist/lna10g.spice build/studies/extraction/lna10g.rc.spice
for form in c rc; do
    sed -e "s|build/extract/lna10g.spice|build/studies/extraction/lna10g.$form.spice|" -e 's|^minutes = 5$|minutes = 60|' \
        signoff/lna10g.toml > build/studies/extraction/lna10g_$form.toml
    grep -q "lna10g.$form.spice" build/studies/extraction/lna10g_$form.toml
done
# signoff sim exits non-zero where a row misses, which is no failure of the
# study, so its status is printed and the other forms still run.
for config in build/studies/extraction/lna10g_c.toml signoff/lna10g.toml build/studies/extraction/lna10g_rc.toml; do
    echo "== $config"
    signoff sim "$config" sp --corner tt --at temp=27 --at vdd=1.2 --samples 0 || echo "(signoff sim exited with $?)"
done
for netlist in build/extract/lna10g.spice build/studies/extraction/lna10g.rc.spice; do
    echo "== loop of $netlist"
    python3 extract/wiring.py "$netlist"
done
