#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUT.spice" >&2
    exit 2
fi

out=$1
here=$(cd "$(dirname "$0")" && pwd)
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || { echo "missing $rcfile" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Without ~/.xschem, xschem can exit 1 and write nothing
mkdir -p "${HOME:?}/.xschem"

# The kit's xschemrc reads PDK, so pin it to this kit whatever the shell has
PDK=ihp-sg13g2
export PDK

# top_is_subckt makes the top level a .subckt with the ports in instance order
xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$work" -N tia.spice "$here/tia.sch" >"$work/xschem.log" 2>&1 || {
    cat "$work/xschem.log" >&2
    echo "xschem failed" >&2
    exit 1
}

if ! grep -q '^\.subckt tia ' "$work/tia.spice" 2>/dev/null; then
    cat "$work/xschem.log" >&2
    echo "no .subckt tia in the netlist" >&2
    exit 1
fi

cp "$work/tia.spice" "$out"
