#!/usr/bin/env bash
# Runs each block bench, the ring bench and the hold bench once at the crossings that the sign-off corners leave out.
set -u
cd "$(dirname "$0")/.."
kit=$PDK_ROOT/sky130A/libs.tech/combined
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
decks="bias_gen band_dac int_dac delay_cell doubler tap div2 div456 div pfd cp_filter bb_sampler duty_detector out_buffer"
crossings="ss_cold_low:ss:-40:1.71:low ff_hot_high:ff:125:1.71:high"

header() {
  local process=$1 temp=$2 vdd=$3 rc=$4
  cat <<EOF
* crossing: $process, $vdd V, $temp C, res and cap $rc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$rc.spice
.include $kit/continuous/parameters_cap_$rc.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.option seed=1
.temp $temp
.param vdd=$vdd
EOF
}

# A command bench at one crossing, with the listed cells as its netlist
command_bench() {
  local bench=$1
  shift
  mkdir -p "$out/$bench"
  cat "$@" > "$out/$bench/cells.spice"
  if SIGNOFF_DIR=$PWD/$out/$bench SIGNOFF_HEADER=$PWD/$out/header.spice SIGNOFF_NETLIST=$PWD/$out/$bench/cells.spice \
     SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd python3 "benches/$bench.py" > "$out/$bench.txt" 2> "$out/$bench.err"; then
    echo "$name $bench: $(tr '\n' ' ' < "$out/$bench.txt")"
  else
    echo "$name $bench: FAILED, see $out/$bench.err"
    status=1
  fi
}

status=0
for crossing in $crossings; do
  IFS=: read -r name process temp vdd rc <<< "$crossing"
  out=build/crossings/$name
  mkdir -p "$out"
  header "$process" "$temp" "$vdd" "$rc" > "$out/header.spice"

  # BLOCK DECKS
  for bench in $decks; do
    {
      head -n 1 "benches/$bench.sp"
      echo ".include $PWD/$out/header.spice"
      echo ".include $cells"
      tail -n +2 "benches/$bench.sp" | sed "s|\.\./analog/|$PWD/analog/|"
    } > "$out/$bench.sp"
    (cd "$out" && ngspice -b "$bench.sp" > "$bench.log" 2>&1)
    code=$?
    grep -E '^[a-z_0-9]+ += ' "$out/$bench.log" | grep -v '^[a-z_]*#' > "$out/$bench.txt"
    if [ $code -ne 0 ] || grep -q "Error\|aborted" "$out/$bench.log"; then
      echo "$name $bench: FAILED, see $out/$bench.log"
      status=1
    else
      echo "$name $bench: $(tr '\n' ' ' < "$out/$bench.txt" | sed 's/  */ /g')"
    fi
  done

  # COMMAND BENCHES
  command_bench ring analog/ring_tail.sp analog/delay_cell.sp analog/ring.sp
  command_bench hold analog/bias_gen.sp analog/band_dac.sp analog/int_dac.sp analog/vtoi.sp analog/ring_tail.sp \
    analog/pfd.sp analog/cp_filter.sp analog/code_regs.sp
done
exit $status
