#!/usr/bin/env bash
# Runs signoff on every configuration under signoff/, prints the pending list and the bench times.
set -u
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  echo "=== signoff run $config"
  signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
  verdict=$(tail -n 1 "build/signoff-$name.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff on $config did not pass: $verdict"; status=1 ;;
  esac
  python3 tools/bench_times.py "build/signoff/$name" || status=1
done

echo "=== pending (signoff/pending)"
cat signoff/pending
exit $status
