#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech
cd "$root"
netlist=build/netlist/tia.spice
[ -f "$netlist" ] || { echo "missing $netlist: run make netlist first" >&2; exit 1; }
mkdir -p build/gds
rm -f build/gds/tia_devices.gds build/gds/tia_devices.tcl build/gds/tia.gds

# Device cells from the kit's PCells, sized from the netlist
# The kit's PCell library writes its preprocessed modules under TMPDIR and
# deletes them again, so parallel builds (the fault copies) need their own.
pcell_tmp=$(mktemp -d)
trap 'rm -rf "$pcell_tmp"' EXIT
TMPDIR=$pcell_tmp KLAYOUT_PATH=$kit/klayout klayout -zz -r layout/devices.py
for file in build/gds/tia_devices.gds build/gds/tia_devices.tcl; do
    [ -f "$file" ] || { echo "devices.py did not write $file" >&2; exit 1; }
done

# Placement and wiring. Magic keeps running after a Tcl error, so the GDS that
# tia.tcl writes as its last step is the sign that the script ran to its end.
magic -dnull -noconsole -rcfile "$kit/magic/ihp-sg13g2.magicrc" layout/tia.tcl \
    </dev/null >build/gds/tia.magic.log 2>&1 || true
if [ ! -f build/gds/tia.gds ] || grep -qi "^error\|invalid command" build/gds/tia.magic.log; then
    grep -i -A3 "^error\|invalid command" build/gds/tia.magic.log >&2 || tail -20 build/gds/tia.magic.log >&2
    echo "magic did not finish layout/tia.tcl" >&2
    exit 1
fi
echo "wrote build/gds/tia.gds"
