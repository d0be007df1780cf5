#!/bin/sh
# Usage: scripts/crossing.sh BENCH CORNER
# Each run gets its own folder, because signoff locks a bench's default folder against a second run.
set -u
bench=$1
corner=$2
out=build/signoff/himsa_crossings.$bench.$corner
log=build/crossings/$bench.$corner.log

mkdir -p build/crossings
start=$(date +%s)
{
    echo "commit $(git describe --always --dirty)"
    echo "command HIMSA_PLATES=721 signoff sim signoff/sweeps/himsa_crossings.toml $bench --corner $corner --samples 0 -j 1 --out $out"
    echo "started $(date -u '+%Y-%m-%d %H:%M:%S')"
} > "$log"
HIMSA_PLATES=721 signoff sim signoff/sweeps/himsa_crossings.toml "$bench" --corner "$corner" --samples 0 -j 1 --out "$out" >> "$log" 2>&1
status=$?
echo "exit $status after $(( $(date +%s) - start )) s" >> "$log"
exit $status
