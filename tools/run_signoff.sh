#!/usr/bin/env bash
# Runs signoff on every configuration under signoff/, prints the pending list, the bench times and the CPU time in all.
# The first configuration (the PLL's, whose loop runs set the wall time) prints as it runs; the others run
# beside it on one core each and print when it has ended.
set -u
status=0
total=0
mkdir -p build
configs=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  configs+=("$config")
done

run_beside() {
  local name
  name=$(basename "$1" .toml)
  /usr/bin/time -f "%U %S" -o "build/signoff-$name.time" signoff run -j 1 "$1" > "build/signoff-$name.log" 2>&1
}

pids=()
for config in "${configs[@]:1}"; do
  run_beside "$config" &
  pids+=($!)
done
first=$(basename "${configs[0]}" .toml)
echo "=== signoff run ${configs[0]}"
/usr/bin/time -f "%U %S" -o "build/signoff-$first.time" signoff run "${configs[0]}" 2>&1 | tee "build/signoff-$first.log"
for pid in "${pids[@]}"; do
  wait "$pid"
done

for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  [ "$name" = "$first" ] || { echo "=== signoff run $config"; cat "build/signoff-$name.log"; }
  verdict=$(tail -n 1 "build/signoff-$name.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff on $config did not pass: $verdict"; status=1 ;;
  esac
  python3 tools/bench_times.py "$config" "build/signoff/$name" || status=1
  # time writes a line of its own first when the command exits non-zero
  if read -r user system < <(tail -n 1 "build/signoff-$name.time"); then
    minutes=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", (u + s) / 60 }')
    echo "signoff run $config: $minutes CPU minutes, every bench and corner"
    total=$(awk -v t="$total" -v m="$minutes" 'BEGIN { printf "%.1f", t + m }')
  else
    echo "signoff run $config: CPU time not recorded"
    status=1
  fi
done
echo "signoff CPU minutes in all: $total"

echo "=== pending (signoff/pending)"
cat signoff/pending
exit $status
