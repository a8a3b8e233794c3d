#!/bin/sh
config=$1
folder=$2
bench=$3
corner=$4
log=$folder/$bench.$corner.log

signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$folder/runs/$bench.$corner" >"$log" 2>&1
status=$?

# A missed row also exits 1. The row lines tell it apart from a run that gave no value.
if [ "$status" -gt 1 ] || ! grep -q '^row ' "$log" || grep -q '^row [^,]*, not measured' "$log" ||
    { [ "$status" -eq 1 ] && ! grep -q '^row [^,]*, missed' "$log"; }; then
    echo "$bench at $corner did not simulate, see $log" >&2
    exit 1
fi
