#!/bin/sh
# Stands in for "ngspice -b deck.sp" in the engine's tests: copies the file named by
# HBT_STUB_VALUES to values.txt, prints HBT_STUB_STDERR on standard error and exits
# with HBT_STUB_EXIT (0 when unset)
[ -n "$HBT_STUB_VALUES" ] && cp "$HBT_STUB_VALUES" values.txt
[ -n "$HBT_STUB_STDERR" ] && echo "$HBT_STUB_STDERR" >&2
exit "${HBT_STUB_EXIT:-0}"
