#!/bin/sh
set -eu

if [ $# -ne 1 ] || { [ "$1" != devices ] && [ "$1" != top ]; }; then
    echo "usage: $0 devices|top" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech
cd "$root"
mkdir -p build/gds

# DEVICE CELLS
# Drawn by the kit's PCells with sizes read from the netlist. The kit's PCell
# library writes its preprocessed modules under TMPDIR and deletes them again,
# so parallel builds (the fault copies) need their own.
if [ "$1" = devices ]; then
    netlist=build/netlist/tia.spice
    [ -f "$netlist" ] || { echo "missing $netlist: run make netlist first" >&2; exit 1; }
    rm -f build/gds/tia_devices.gds build/gds/tia_devices.tcl
    pcell_tmp=$(mktemp -d)
    trap 'rm -rf "$pcell_tmp"' EXIT
    TMPDIR=$pcell_tmp KLAYOUT_PATH=$kit/klayout klayout -zz -r layout/devices.py
    for file in build/gds/tia_devices.gds build/gds/tia_devices.tcl; do
        [ -f "$file" ] || { echo "devices.py did not write $file" >&2; exit 1; }
    done
    exit 0
fi

# PLACEMENT AND WIRING
# Magic keeps running after a Tcl error, so the GDS that tia.tcl writes as its
# last step is the sign that the script ran to its end.
for file in build/gds/tia_devices.gds build/gds/tia_devices.tcl; do
    [ -f "$file" ] || { echo "missing $file: run make devices first" >&2; exit 1; }
done
rm -f build/gds/tia.gds
magic -dnull -noconsole -rcfile "$kit/magic/ihp-sg13g2.magicrc" layout/tia.tcl \
    </dev/null >build/gds/tia.magic.log 2>&1 || true
if [ ! -f build/gds/tia.gds ] || grep -qi "^error\|invalid command" build/gds/tia.magic.log; then
    grep -i -A3 "^error\|invalid command" build/gds/tia.magic.log >&2 || tail -20 build/gds/tia.magic.log >&2
    echo "magic did not finish layout/tia.tcl" >&2
    exit 1
fi
echo "wrote build/gds/tia.gds"
