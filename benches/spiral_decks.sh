#!/bin/sh
# Types out one copy of benches/spiral.sp for each spiral test cell, because
# signoff takes the cell from the deck's own instance line. An optional
# argument names another folder to write to.
set -e
here="$(cd "$(dirname "$0")" && pwd)"
out="${1:-$here}"
for cell in spiral_1t spiral_3t spiral_wide spiral_ls; do
    sed -e "1s/.*/Spiral test cell $cell, series branch at 10 GHz (written by benches\/spiral_decks.sh from spiral.sp)/" \
        -e "s/^Xdut la lb 0 spiral_2t$/Xdut la lb 0 $cell/" "$here/spiral.sp" > "$out/$cell.sp"
    grep -q "^Xdut la lb 0 $cell\$" "$out/$cell.sp"
done
