#!/bin/sh
# Run one study deck at one corner and temperature
set -e
deck=$1 corner=$2 temp=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write the corner's models beside a copy of the deck and the leaf and block schematics
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' "$PDK_ROOT" "$corner" "$temp" > "$work/models.inc"
mkdir "$work/studies"
cp "$(dirname "$0")/$deck" "$work/studies/"
cp -r "$(dirname "$0")/../leaves" "$(dirname "$0")/../blocks" "$work/"

# Print the figure lines and any error, and keep ngspice's status
cd "$work/studies"
status=0
OMP_NUM_THREADS=1 ngspice -b "$deck" > run.log 2>&1 || status=$?
grep -E '^[a-z][a-z0-9_]* = |^(Error|ERROR|Fatal)|[Ff]ailed' run.log || true
exit $status
