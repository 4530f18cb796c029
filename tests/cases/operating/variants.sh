#!/bin/sh
# Writes the damaged logs of the operating-point reader's cases from good.log.
cd "$(dirname "$0")"
grep -v '^gm2 = ' good.log > missing.log
sed 's/^gm1 = .*/gm1 = nan/' good.log > nan.log
sed 's/^cgs1 = .*/cgs1 = 8.16e-14x/' good.log > garbled.log
{ cat good.log; echo 'gm1 = 3.6e-02'; } > twice.log
{ cat good.log; echo 'Error: no such vector cjd'; } > error.log
