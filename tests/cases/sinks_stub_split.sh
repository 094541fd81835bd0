#!/bin/sh
# Stands in for ngspice: prints every value of sinks_known to standard output and, in the middle
# of one printed line, a note to standard error, as ngspice did at slow_125 when the second
# operating point started gmin stepping; it exits 0
log="$(dirname "$(readlink -f "$0")")/sinks_known_log.txt"
sed -n '1,6p' "$log"
printf 'sinks_devic'
echo "Note: Starting dynamic gmin stepping" >&2
sed -n '7s/^sinks_devic//p' "$log"
sed -n '8,$p' "$log"
