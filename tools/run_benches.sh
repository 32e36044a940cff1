#!/usr/bin/env bash
# Runs every block bench once at tt through signoff sim, four at a time, and prints figures and times.
set -u
benches="bias_gen band_dac int_dac delay_cell doubler tap div2 div456 pfd cp_filter cp_pump bb_sampler duty_detector out_buffer"
mkdir -p build/benches
run_one() {
  local bench=$1
  /usr/bin/time -f "%e %U %S" -o "build/benches/$bench.time" \
    signoff sim signoff/almquad.toml "$bench" --corner tt > "build/benches/$bench.log" 2>&1
  echo $? > "build/benches/$bench.status"
}
export -f run_one
printf '%s\n' $benches | xargs -P 4 -I{} bash -c 'run_one {}'

status=0
printf '%-14s %-8s %12s %12s\n' bench result wall_minutes cpu_minutes
for bench in $benches; do
  code=$(cat "build/benches/$bench.status" 2>/dev/null || echo missing)
  read -r wall user system < "build/benches/$bench.time" 2>/dev/null || { wall=0; user=0; system=0; }
  result=pass
  [ "$code" = 0 ] || { result=FAIL; status=1; }
  awk -v b="$bench" -v r="$result" -v w="$wall" -v u="$user" -v s="$system" \
    'BEGIN { printf "%-14s %-8s %12.2f %12.2f\n", b, r, w / 60, (u + s) / 60 }'
done
for bench in $benches; do
  echo "--- $bench"
  cat "build/benches/$bench.log"
done
exit $status
