#!/bin/sh
# Stands in for "signoff sim CONFIG BENCH ..." in the proof tests: copies
# $PROOF_STUB_VALUES/BENCH.csv, where it exists, to where signoff leaves the bench's
# values.csv, prints PROOF_STUB_SAYS and exits with PROOF_STUB_EXIT (0 when unset)
bench="$3"
folder="build/signoff/$(basename "$2" .toml).sim.$bench/spec"
mkdir -p "$folder"
echo "$bench: stand-in run at $(pwd)"
[ -f "$PROOF_STUB_VALUES/$bench.csv" ] && cp "$PROOF_STUB_VALUES/$bench.csv" "$folder/values.csv"
[ -n "$PROOF_STUB_SAYS" ] && echo "$PROOF_STUB_SAYS"
exit "${PROOF_STUB_EXIT:-0}"
