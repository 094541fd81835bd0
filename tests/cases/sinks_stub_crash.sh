#!/bin/sh
# Stands in for an ngspice that crashes after printing every value of sinks_known, without an error line
cat "$(dirname "$(readlink -f "$0")")/sinks_known_log.txt"
exit 139
