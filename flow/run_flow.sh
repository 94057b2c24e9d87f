#!/usr/bin/env bash
# halo_ctrl through the kit's OpenROAD flow
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
results=$work/results/ihp-sg13g2/halo_ctrl/base
logs=$work/logs/ihp-sg13g2/halo_ctrl/base

orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

step() {
  local log=$1
  shift
  if ! "${orfs[@]}" "$@" >"$out/$log" 2>&1; then
    tail -n 30 "$out/$log" >&2
    echo "run_flow.sh: ORFS $1 failed, see $out/$log" >&2
    exit 1
  fi
}

rm -rf "$work" "$out/final_checks.txt" "$out/final_drc.rpt"
mkdir -p "$work"

# RTL to the final layout
step flow.log finish
for file in 6_final.odb 6_final.spef 6_final.gds; do
  if [[ ! -s $results/$file ]]; then
    echo "run_flow.sh: the flow left no $file" >&2
    exit 1
  fi
done

# slack at both corners and design rules, on the final layout
step final_checks.log run RUN_SCRIPT="$root/flow/final_checks.tcl" \
  FINAL_CHECKS_REPORT="$out/final_checks.txt" FINAL_DRC_REPORT="$out/final_drc.rpt"

python3 "$root/flow/flow_figures.py" "$out/final_checks.txt" "$out/final_drc.rpt" "$logs/5_2_route.json"
