#!/bin/sh
# Stands in for ngspice: prints every value of sinks_known to standard output and, in the middle
# of one printed line, a note to standard error, as ngspice did at slow_125 when the second
# operating point started gmin stepping; it exits 0
cat <<'LOG'
Circuit: * sinks: saturation margin of every sink in tia
sinks_supply 0 0.0033
sinks_device 0 1 1.5 0.302343 0.0001786
sinks_device 0 2 1.5 0.302343 0.0001786
sinks_device 0 3 1.5 0.302343 0.0001786
sinks_device 0 4 1.5 0.302343 0.0001786
LOG
printf 'sinks_devic'
echo "Note: Starting dynamic gmin stepping" >&2
cat <<'LOG'
e 0 5 0.5 0.292624 0.0001557
sinks_device 0 6 1.5 0.302343 0.0001786
sinks_supply 400e-6 0.0033
sinks_device 400e-6 1 1.5 0.302343 0.0001786
sinks_device 400e-6 2 1.5 0.302343 0.0001786
sinks_device 400e-6 3 1.5 0.302343 0.0001786
sinks_device 400e-6 4 1.5 0.302343 0.0001786
sinks_device 400e-6 5 0.1 0.289029 0.00008694
sinks_device 400e-6 6 1.5 0.302343 0.0001786
LOG
