#!/usr/bin/env bash
set -uo pipefail
simulator=$(realpath "$1")
folder=$(dirname "$simulator")
status=0
passed=0
failed=0
known=0

cases=$("$simulator" +case=list | grep -v '^- ') || { echo "no case list from $simulator"; exit 1; }
[ -n "$cases" ] || { echo "empty case list from $simulator"; exit 1; }

while IFS=$'\t' read -r name reason; do
  log="$folder/$name.log"
  (cd "$folder" && "$simulator" +case="$name" > "$log" 2>&1)
  result=$?
  line=$(grep "^case $name " "$log")
  [ -n "$line" ] || line="case $name gave no case line (exit $result)"
  grep '^  ' "$log"
  echo "$line"
  # A listed miss must still fail, and a pass there means the list is out of date
  if [ -n "$reason" ]; then
    if [ $result -ne 0 ]; then
      echo "  known failure: $reason"
      known=$((known + 1))
    else
      echo "  $name passes but is listed as a known failure"
      failed=$((failed + 1))
      status=1
    fi
  elif [ $result -eq 0 ] && [[ "$line" == *" pass "* ]]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    status=1
  fi
done <<< "$cases"

echo "bringup: $known known failures"
echo "bringup: $passed passed, $failed failed"
exit $status
