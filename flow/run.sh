#!/usr/bin/env bash
# wk_logic through OpenROAD-flow-scripts from synthesis to the routed design and the platform's
# KLayout DRC, then flow/report.tcl on the final database at the slow and at the fast corner.
#   flow/run.sh      work, results, logs and reports under build/flow (emptied first)
# make runs inside build/flow, since the stock final step writes a scratch file into the
# current folder.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Every step runs on one thread but pin access and detailed routing (flow/pin_access.tcl,
# flow/detail_route.tcl), since the flow shares the machine with the other benches: those two
# on up to four of the cores this run was given.
cores=$(nproc)
export WK_ROUTE_THREADS=$(( cores < 4 ? cores : 4 ))

# Pin access spent 40 % of its time in glibc's malloc and runs 1.5 times faster on jemalloc,
# which is preloaded where the machine has it.
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
if [ -f "$jemalloc" ]; then
  export LD_PRELOAD=$jemalloc${LD_PRELOAD:+:$LD_PRELOAD}
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=1)
"${orfs[@]}" finish

# the KLayout DRC beside the two timing reports
"${orfs[@]}" drc > "$work/drc.log" 2>&1 &
drc=$!

results=$work/results/sky130hd/wk_logic/base
reports=$work/reports/sky130hd/wk_logic/base
status=0
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  if [ ! -f "$lib" ]; then
    echo "no Liberty file for the $corner corner: '$lib'" >&2
    status=1
    break
  fi
  WK_CORNER=$corner WK_LIB=$lib WK_SDC=$root/flow/wk_logic.sdc WK_ODB=$results/6_final.odb \
    WK_SPEF=$results/6_final.spef WK_OUT=$reports/signoff_$corner.txt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
    > "$reports/signoff_$corner.log" 2>&1 \
    || { tail -20 "$reports/signoff_$corner.log" >&2; status=1; break; }
done
wait "$drc" || { tail -20 "$work/drc.log" >&2; status=1; }
exit $status
