#!/bin/sh
# Stands in for ngspice: prints a log with every value of sinks_known and one error, and exits 0
log="$(dirname "$(readlink -f "$0")")/sinks_known_log.txt"
sed -n '1,8p' "$log"
echo "Error: no such vector @n.xdut.xm7.nsg13_hv_nmos[vds]"
sed -n '9,$p' "$log"
