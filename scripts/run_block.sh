#!/usr/bin/env bash
# Run one block bench at one corner
# The deck names the project root as @ROOT@ and includes corner.spice from its
# own run folder, so one deck serves every corner.
set -euo pipefail
block=${1:?usage: run_block.sh BLOCK [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
deck="$root/benches/blocks/$block.sp"
[ -f "$deck" ] || { echo "run_block.sh: no bench $deck" >&2; exit 2; }
run="$root/build/blocks/$block/$corner"
mkdir -p "$run"

# Write corner header and deck
"$root/scripts/corner_header.sh" "$corner" > "$run/corner.spice"
sed "s|@ROOT@|$root|g" "$deck" > "$run/run.sp"

# Simulate on one thread
echo "run_block: $block at $corner in $run"
cd "$run"
if ! ngspice -b run.sp > run.log 2>&1; then
  echo "run_block: ngspice failed, see $run/run.log" >&2
  tail -20 run.log >&2
  exit 1
fi
if grep -qiE "^error|fatal|singular matrix|timestep too small" run.log; then
  echo "run_block: ngspice reported an error, see $run/run.log" >&2
  grep -iE "^error|fatal|singular matrix|timestep too small" run.log | head >&2
  exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* = |^headroom |^compression " run.log || true
