#!/bin/sh
# Stands in for an ngspice whose operating points are live but print no v(su)
case "$(basename "$2")" in
reference*)
    echo "Circuit: * startup"
    echo "startup_op 1.0e-02 3.0e-01"
    echo "startup_node pg 2.5"
    exit 0 ;;
*)
    echo "Circuit: * startup"
    exit 1 ;;
esac
