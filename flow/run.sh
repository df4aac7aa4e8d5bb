#!/usr/bin/env bash
# Stock OpenROAD flow on pll_logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}
results=$work/results/ihp-sg13g2/pll_logic/base
reports=$work/reports/ihp-sg13g2/pll_logic/base
logs=$work/logs/ihp-sg13g2/pll_logic/base
threads=${AEGQUADCLOCK_CORES:-$(nproc)}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads")
start=$(date +%s)

# FLOW_FROM=activ_fill reruns only the steps after the flow's final report, on the run already in $work
if [ "${FLOW_FROM:-}" != "activ_fill" ]; then
  # Start from a clean run folder
  echo "flow: cleaning $work"
  rm -rf "$work"
  mkdir -p "$work"

  # Route, fill and report
  echo "flow: synthesis to final report with $threads threads"
  /usr/bin/time -f '%U %S %e' -o "$work/time_route.txt" "${orfs[@]}" finish
fi
test -f "$results/6_final.gds" || { echo "flow: no final GDS in $results"; exit 1; }

# Fill Activ, which the flow's metal fill leaves out
echo "flow: Activ fill"
cp "$results/6_final.gds" "$results/6_filled.gds"
/usr/bin/time -f '%U %S %e' -o "$work/time_activ_fill.txt" \
  "${PYTHON_EXE:-python3}" "$root/flow/activ_fill.py" "$results/6_filled.gds" > "$logs/6_activ_fill.log" 2>&1 \
  || { echo "flow: Activ fill failed"; exit 1; }
cat "$logs/6_activ_fill.log"

# Check the filled layout against the kit's rules
# The flow's drc target merges the GDS again first, which would drop the Activ fill, so its
# KLayout deck is run here on the filled copy.
echo "flow: KLayout DRC"
rm -f "$reports/6_drc.lyrdb" "$reports/6_drc_count.rpt"
(cd "$flow_home" && KLAYOUT_CMD=${KLAYOUT_CMD:-klayout} /usr/bin/time -f '%U %S %e' -o "$work/time_drc.txt" \
  scripts/klayout.sh -zz -rd in_gds="$results/6_filled.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd threads="$threads" -r platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc) > "$logs/6_drc.log" 2>&1 \
  || { echo "flow: KLayout DRC failed"; exit 1; }
test -f "$reports/6_drc.lyrdb" || { echo "flow: KLayout DRC wrote no report"; exit 1; }
grep -c "<value>" "$reports/6_drc.lyrdb" > "$reports/6_drc_count.rpt" || [ $? -eq 1 ]

# Power at 125 MHz on the typical corner
echo "flow: power at 125 MHz"
FLOW_RESULTS="$results" /usr/bin/time -f '%U %S %e' -o "$work/time_power.txt" \
  openroad -no_init -no_splash -exit -threads "$threads" "$root/flow/power.tcl" > "$logs/power.log" 2>&1 \
  || { echo "flow: power report failed"; exit 1; }
cp "$logs/power.log" "$reports/power.rpt"

# Record the run's cost
awk '{cpu += $1 + $2; wall += $3} END {printf "cpu_s %.0f\nwall_s %.0f\n", cpu, wall}' \
  "$work"/time_*.txt > "$reports/run_time.rpt"
echo "flow: done in $(( $(date +%s) - start )) s"
