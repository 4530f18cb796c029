#!/bin/sh
# The sp bench at tt, 27 C, 1.2 V on our extraction of LNA10G with and
# without Magic's wire resistance. The resistance keeps every finger apart,
# so that run is given an hour where the project's bench has five minutes.
set -e
cd "$(dirname "$0")/../.."
make --no-print-directory block
python3 extract/own.py --rc lna10g build/gds/lna10g.gds build/extract/lna10g.stub.gds \
    netlist/lna10g.spice build/extract/lna10g.rc.spice
mkdir -p build/studies/extraction
sed -e 's|build/extract/lna10g.spice|build/extract/lna10g.rc.spice|' -e 's|^minutes = 5$|minutes = 60|' \
    signoff/lna10g.toml > build/studies/extraction/lna10g_rc.toml
grep -q 'lna10g.rc.spice' build/studies/extraction/lna10g_rc.toml
# signoff sim exits non-zero where a row misses, which is no failure of the
# study, so its status is printed and the other form still runs.
for config in signoff/lna10g.toml build/studies/extraction/lna10g_rc.toml; do
    echo "== $config"
    signoff sim "$config" sp --corner tt --at temp=27 --at vdd=1.2 --samples 0 || echo "(signoff sim exited with $?)"
done
