#!/usr/bin/env bash
# Block bench run
set -uo pipefail
out=$1 bench=$2 corner=$3
shift 3

# run one block bench on the schematic
echo "sim: signoff sim bench/block/blocks.toml $bench --corner $corner --schematic $*"
signoff sim -j 1 --schematic --out "$out" "$@" bench/block/blocks.toml "$bench" --corner "$corner" >"$out.log" 2>&1
status=$?
cat "$out.log"

# append every printed figure, since signoff's summary cuts long lists short
log=$out/spec/$bench/$corner/run.log
if [ -f "$log" ]; then
  echo "figures of $log:" >>"$out.log"
  sed -nE 's/^([A-Za-z_][A-Za-z0-9_]*) *= *([-+0-9.eE]+).*/\1 = \2/p' "$log" | awk '!seen[$1]++' >>"$out.log"
fi
exit $status
