#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh : draw the analog core layouts into build/layout
# ----------------------------------------------------------------------------
#
# Run from the project root: sh layout/run.sh [CELL ...]

set -e
: "${PDK_ROOT:=/opt/pdk}"
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
mkdir -p build/layout

for cell in ${@:-ota cmfb int1_caps integrator1}; do
    magic -dnull -noconsole -rcfile "$rc" "layout/$cell.tcl" > "build/layout/$cell.log" 2>&1
    grep -q "^$cell " "build/layout/$cell.log" || { echo "magic did not finish $cell; see build/layout/$cell.log"; exit 1; }
    grep "^$cell " "build/layout/$cell.log"
done
