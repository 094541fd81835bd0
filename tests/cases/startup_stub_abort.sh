#!/bin/sh
# Stands in for an ngspice whose operating points are live and whose transients all stop with
# "Timestep too small". The deck's path is the last argument.
case "$(basename "$2")" in
reference*)
    echo "Circuit: * startup"
    echo "startup_op 1.0e-02 3.0e-01"
    echo "startup_node pg 2.5"
    echo "startup_node su 0.05"
    exit 0 ;;
*)
    echo "Circuit: * startup"
    echo "doAnalyses: TRAN:  Timestep too small; time = 3.6e-07, timestep = 1.25e-20: trouble with node \"xdut.q1c\""
    echo "tran simulation(s) aborted"
    exit 1 ;;
esac
