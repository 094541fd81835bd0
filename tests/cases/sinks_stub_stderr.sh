#!/bin/sh
# Stands in for ngspice: prints every value of sinks_known to standard output, an error to
# standard error alone, and exits 0
cat <<'LOG'
Circuit: * sinks: saturation margin of every sink in tia
sinks_supply 0 0.0033
sinks_device 0 1 1.5 0.302343 0.0001786
sinks_device 0 2 1.5 0.302343 0.0001786
sinks_device 0 3 1.5 0.302343 0.0001786
sinks_device 0 4 1.5 0.302343 0.0001786
sinks_device 0 5 0.5 0.292624 0.0001557
sinks_device 0 6 1.5 0.302343 0.0001786
sinks_supply 400e-6 0.0033
sinks_device 400e-6 1 1.5 0.302343 0.0001786
sinks_device 400e-6 2 1.5 0.302343 0.0001786
sinks_device 400e-6 3 1.5 0.302343 0.0001786
sinks_device 400e-6 4 1.5 0.302343 0.0001786
sinks_device 400e-6 5 0.1 0.289029 0.00008694
sinks_device 400e-6 6 1.5 0.302343 0.0001786
LOG
echo "Error: no such vector @n.xdut.xm7.nsg13_hv_nmos[vds]" >&2
