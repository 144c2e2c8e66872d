#!/usr/bin/env bash
# Run a plain bench deck outside signoff: run_deck.sh DECK CORNER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1
corner=${2:-tt}
name=$(basename "$deck" .sp)
run="$root/build/decks/${name}_$corner"
mkdir -p "$run"
cp "$root/scripts/spiceinit" "$run/.spiceinit"
{
  head -1 "$root/$deck"
  "$root/scripts/kit_header.sh" "$corner"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  tail -n +2 "$root/$deck" | sed -e "s|^\.include spice/|.include $root/spice/|" -e "s|\\\$ROOT|$root|g"
} > "$run/$name.sp"
cd "$run"
if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
  echo "$deck at $corner: ngspice failed, see $run/$name.log" >&2
  exit 1
fi
if grep -qiE '^(error|.*simulation interrupted|.*timestep too small)' "$name.log"; then
  echo "$deck at $corner: errors in $run/$name.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ += ' "$name.log" | sed "s|^|$name $corner: |"
