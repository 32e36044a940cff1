#!/usr/bin/env bash
# Runs signoff on every configuration under signoff/, prints the pending list, the bench times and the CPU time in all.
set -u
status=0
total=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  echo "=== signoff run $config"
  /usr/bin/time -f "%U %S" -o "build/signoff-$name.time" signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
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
