#!/bin/sh
# Stands in for "ngspice -b deck.sp": carries out the deck's "* stub:" lines in order, in the
# working folder, then exits with the code of the last "exit" line (0 without one)
cases=$(dirname "$(readlink -f "$0")")
code=0
while read -r star tag verb rest; do
    [ "$star $tag" = "* stub:" ] || continue
    case $verb in
    values) cp "$cases/$rest" values.txt ;;
    line) printf '%s\n' "$rest" >> values.txt ;;
    threads) echo "omp = $OMP_NUM_THREADS" >> values.txt ;;
    stdout) echo "$rest" ;;
    stderr) echo "$rest" >&2 ;;
    sleep) sleep "$rest" ;;
    trace) echo "$rest" >> "$SPICE_STUB_TRACE" ;;
    exit) code=$rest ;;
    signal) ulimit -c 0; kill -s "$rest" $$ ;;
    *) echo "stub: unknown line $verb" >&2; exit 99 ;;
    esac
done < "$2"
exit $code
