#!/usr/bin/env bash
# Development runner: one ngspice run of a plain deck at one corner, in a folder of its own.
# The deck holds no models and no leaf cells: this script puts the corner's header (device
# models, supply, temperature, standard cells) and every leaf netlist from `make netlists`
# above it, as `signoff sim` does for the benches it knows. It is for designing blocks; the
# sign-off figures come from `signoff run`.
#   bench/sim.sh DECK [CORNER] [RUNDIR]     (MISMATCH=1 SEED=n for a mismatch sample)
# CORNER is a name of CORNERS in bench/wk.py, which writes the header: tt ss ff, and the crossed
# corners ss_cold ff_hot_low ss_rclow ff_rchigh and those of signoff/wk_crossed.toml.
set -euo pipefail
deck=$1; corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${3:-$root/build/sim/$(basename "${deck%.*}")/$corner}
mkdir -p "$dir"; dir=$(cd "$dir" && pwd)
python3 "$root/bench/wk.py" --header "$corner" "$dir" --seed "${SEED:-1}" --mismatch "${MISMATCH:-0}"
: > "$dir/cells.spice"
for f in "$root"/build/netlists/*.spice; do
  [ -e "$f" ] && echo ".include $f" >> "$dir/cells.spice"
done
{ head -n 1 "$deck"; echo ".include $dir/header.spice"; echo ".include $dir/cells.spice"; tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"; } > "$dir/run.sp"
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' run.log || true
