#!/bin/sh
# Stands in for "ngspice -b deck.sp" in the engine's retry tests. In a deck folder
# named by a word of HBT_STUB_FAIL, as its label (1.2) or as corner and label
# (slow_125/1), it prints an ngspice error and exits with 1, as a deck with a device
# that finds no operating point does. In any other folder it copies the file named
# by HBT_STUB_VALUES to values.txt.
label=$(basename "$PWD")
corner=$(basename "$(dirname "$PWD")")
for failing in $HBT_STUB_FAIL; do
    if [ "$label" = "$failing" ] || [ "$corner/$label" = "$failing" ]; then
        echo "Error: no convergence in the operating point of deck $corner/$label" >&2
        exit 1
    fi
done
cp "$HBT_STUB_VALUES" values.txt
