#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
test -d "$FLOW_HOME/platforms/sky130hd" || { echo "no sky130hd platform under $FLOW_HOME" >&2; exit 1; }

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" RUSENSE_ROOT="$root" NUM_CORES=2 "$@"
}
if ! flow finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/rs_march/base
reports=$work/reports/sky130hd/rs_march/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "the flow left no $file" >&2; exit 1; }
done
test -f "$reports/5_route_drc.rpt" || { echo "the flow left no routing DRC report" >&2; exit 1; }
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

# The flow's own counts after routing and at the end: antennas, slew,
# capacitance, fanout, and setup and hold at its own corners.
metrics=$work/logs/sky130hd/rs_march/base
reported=$(awk -F'[":,]+' '
  /"(detailedroute__antenna__violating__(nets|pins)|finish__timing__drv__(max_slew|max_cap|max_fanout|setup_violation_count|hold_violation_count))"/ {
    count[$2] = $3 }
  END { for (key in count) { sum += count[key]; keys++ } if (keys != 7) exit 1; print sum }' \
  "$metrics/5_2_route.json" "$metrics/6_report.json") || { echo "the flow's metrics are incomplete" >&2; exit 1; }

# SIGN-OFF TIMING
# The routed design is timed with its extracted parasitics, one corner at a
# time, with 5% added to late delays and taken from early ones.
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  lib=$(flow -s print-$key | sed -n "s/^$key: //p")
  test -s "$lib" || { echo "no Liberty file for the $corner corner: '$lib'" >&2; exit 1; }
  openroad -no_init -no_splash -threads 2 -exit <(cat <<EOF
read_db $results/6_final.odb
read_liberty $lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup checks begin"
check_setup -verbose
puts "setup checks end"
EOF
  ) > "$work/sta_$corner.log" 2>&1 || { cat "$work/sta_$corner.log" >&2; exit 1; }
done

# FIGURES
# Each pin over a limit counts, and so does every line that check_setup prints
# (an unclocked register, an unconstrained endpoint, a loop).
figure() {
  local found
  found=$(awk -v pattern="^$2" '$0 ~ pattern { print $NF }' "$work/sta_$1.log")
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no '$2' in $work/sta_$1.log" >&2; exit 1; }
  echo "$found"
}
violations=$((drc + reported))
for corner in slow fast; do
  grep -q '^setup checks end' "$work/sta_$corner.log" || { echo "the $corner checks did not finish" >&2; exit 1; }
  checks=$(awk '/VIOLATED/ { count++ } /^setup checks end/ { inside = 0 } inside && NF { count++ }
    /^setup checks begin/ { inside = 1 } END { print count + 0 }' "$work/sta_$corner.log")
  violations=$((violations + checks))
done
setup_slow=$(figure slow "worst slack max")
hold_slow=$(figure slow "worst slack min")
setup_fast=$(figure fast "worst slack max")
hold_fast=$(figure fast "worst slack min")

echo "violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
