#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")    # the flow's WORK_HOME
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export ALMQUAD_ROOT=$root
export ALMQUAD_RTL=$(make -C "$root" -s --no-print-directory \
  --eval 'flow-rtl: ; @echo $(addprefix $(CURDIR)/,$(RTL))' flow-rtl)
export TMPDIR=/tmp

# FLOW TO THE FINAL REPORT
# Every run starts afresh, because the flow's make does not see a changed SDC or configuration.
# The flow's GDS is not made.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
logs=$work/logs/sky130hd/almquad_ctrl/base
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$logs/6_report.log"

# TIMING AT EACH CORNER AND POWER AT TYPICAL
reports=$work/reports/sky130hd/almquad_ctrl/base
export ALMQUAD_RESULTS=$work/results/sky130hd/almquad_ctrl/base
export ALMQUAD_SDC=$root/flow/almquad_ctrl.sdc
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  export ALMQUAD_CORNER=${corner%%:*}
  export ALMQUAD_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
    > "$reports/almquad_$ALMQUAD_CORNER.rpt" 2>&1
done
