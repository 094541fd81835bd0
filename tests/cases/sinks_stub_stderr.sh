#!/bin/sh
# Stands in for ngspice: prints every value of sinks_known to standard output, an error to
# standard error alone, and exits 0
cat "$(dirname "$(readlink -f "$0")")/sinks_known_log.txt"
echo "Error: no such vector @n.xdut.xm7.nsg13_hv_nmos[vds]" >&2
