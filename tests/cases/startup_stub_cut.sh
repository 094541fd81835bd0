#!/bin/sh
# Stands in for an ngspice whose operating points are live and whose transients end cleanly
# but write a waveform that stops 1 us after the event, short of the run's end.
deck=$(basename "$2" .sp)
case "$deck" in
reference*)
    echo "Circuit: * startup"
    echo "startup_op 1.0e-02 3.0e-01"
    echo "startup_node pg 2.5"
    echo "startup_node su 0.05"
    exit 0 ;;
ramp_1ms)
    event=1.0e-03 ;;
release)
    event=3.0e-05 ;;
*)
    event=1.0e-05 ;;
esac
echo "Circuit: * startup"
{
    echo " time supply rs"
    echo " 0 0 0"
    echo " $event 1.0e-02 3.0e-01"
    awk "BEGIN { printf \" %g 1.0e-02 3.0e-01\n\", $event + 1e-6 }"
} > "$deck.txt"
exit 0
