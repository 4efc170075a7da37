#!/usr/bin/env bash
# Development runner: one ngspice run of a plain deck at one corner, in a folder of its own.
# The deck holds no models and no leaf cells: this script puts the corner's device models
# (the kit's combined set), the standard cells and every leaf netlist from `make netlists`
# above it, as `signoff sim` does for the benches it knows. It is for designing blocks; the
# sign-off figures come from `signoff run`.
#   bench/sim.sh DECK [tt|ss|ff] [RUNDIR]     (MISMATCH=1 SEED=n for a mismatch sample)
set -euo pipefail
deck=$1; corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${3:-$root/build/sim/$(basename "${deck%.*}")/$corner}
mkdir -p "$dir"; dir=$(cd "$dir" && pwd)
case $corner in
  tt) proc=tt; rc=res_typical__cap_typical; rp=nom; cp=nom; vdd=1.8;  temp=27 ;;
  ss) proc=ss; rc=res_high__cap_high;       rp=high; cp=high; vdd=1.71; temp=85 ;;
  ff) proc=ff; rc=res_low__cap_low;         rp=low; cp=low; vdd=1.89; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
m=$PDK_ROOT/sky130A/libs.tech/combined
mm=${MISMATCH:-0}
{
  echo "* $(basename "$deck") at $corner"
  echo ".param MC_MM_SWITCH=$mm"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  echo ".include $m/continuous/parameters_fet_$proc.spice"
  echo ".include $m/continuous/parameters_res_$rp.spice"
  echo ".include $m/continuous/parameters_cap_$cp.spice"
  for f in models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $m/continuous/$f.spice"
  done
  echo ".include $m/corners/$proc.spice"
  echo ".include $m/corners/$proc/specialized_cells.spice"
  echo ".include $m/rescap/$rc.spice"
  echo ".include $m/rescap/${rc}__lin.spice"
  echo ".option seed=${SEED:-1}"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
} > "$dir/header.spice"
: > "$dir/cells.spice"
for f in "$root"/build/netlists/*.spice; do
  [ -e "$f" ] && echo ".include $f" >> "$dir/cells.spice"
done
{ head -n 1 "$deck"; echo ".include $dir/header.spice"; echo ".include $dir/cells.spice"; tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"; } > "$dir/run.sp"
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' run.log || true
