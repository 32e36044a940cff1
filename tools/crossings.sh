#!/usr/bin/env bash
# Every bench of crossings/almquad.toml at each of its corners through signoff sim, which writes the
# corner's header. Results in build/crossings/BENCH_CORNER, a summary on stdout.
set -u
cd "$(dirname "$0")/.."
config=crossings/almquad.toml
out=build/crossings
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"

# BENCHES AND CORNERS
# The longest benches are started first, so that the short ones fill the cores around them.
read -r -d '' list <<'PY'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    config = tomllib.load(handle)
with open(config["include"], "rb") as handle:
    corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
first = ["loop", "model", "ring", "noise", "int_dac_step", "hold"]
benches = sorted((bench["name"] for bench in config["bench"]),
                 key=lambda name: first.index(name) if name in first else len(first))
for bench in benches:
    for corner in corners:
        print(bench, corner)
PY
pairs=$(python3 -c "$list" "$config") || { echo "cannot read $config"; exit 1; }

# RUNS
echo "$pairs" | xargs -P "$jobs" -L 1 sh -c \
  'signoff sim "$0" "$2" --corner "$3" --out "$1/$2_$3" > "$1/$2_$3.txt" 2>&1; echo $? > "$1/$2_$3.rc"' \
  "$config" "$out"

# SUMMARY
status=0
while read -r bench corner; do
  result=$out/${bench}_$corner
  # signoff sim exits 1 on a missed row too, so only a run with no missed row is taken as failed by it
  code=$(cat "$result.rc" 2>/dev/null || echo none)
  if grep -q "exited with\|not measured\|timed out" "$result.txt" \
     || { [ "$code" != 0 ] && ! grep -q "^row .*, missed" "$result.txt"; }; then
    echo "$corner $bench: FAILED, see $result.txt"
    status=1
  fi
  grep "^row " "$result.txt" | sed "s/^/$corner $bench: /"
  grep -q "^row .*, missed" "$result.txt" && status=1
done <<< "$pairs"
exit $status
