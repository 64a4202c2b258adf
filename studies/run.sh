#!/bin/sh
# Run one study deck at one corner and temperature
set -e
deck=$1 corner=$2 temp=$3
work=$(mktemp -d)
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' "$PDK_ROOT" "$corner" "$temp" > "$work/models.inc"
mkdir "$work/studies"
cp "$(dirname "$0")/$deck" "$work/studies/"
cp -r "$(dirname "$0")/../leaves" "$work/"
cd "$work/studies" && ngspice -b "$deck" 2>&1 | grep -E '^(l|replicas) = '
rm -rf "$work"
