#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform="$flow_home/platforms/ihp-sg13g2"
mkdir -p "$work"
export TMPDIR=/tmp

make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the OpenROAD flow failed" >&2; exit 1; }

results="$work/results/ihp-sg13g2/sorrel_cal/base"
reports="$work/reports/ihp-sg13g2/sorrel_cal/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

cat > "$work/timing.tcl" <<TCL
proc worst {lib kind} {
  read_liberty $platform/lib/\$lib
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
  read_sdc $root/flow/constraint.sdc
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  return [sta::worst_slack_cmd \$kind]
}
TCL
setup=$(openroad -no_init -exit <(cat "$work/timing.tcl"; echo 'puts "slack [expr {[worst sg13g2_stdcell_slow_1p08V_125C.lib max] * 1e9}]"') 2>&1 | tee "$work/setup.log" | awk '/^slack /{print $2}')
hold=$(openroad -no_init -exit <(cat "$work/timing.tcl"; echo 'puts "slack [expr {[worst sg13g2_stdcell_fast_1p32V_m40C.lib min] * 1e9}]"') 2>&1 | tee "$work/hold.log" | awk '/^slack /{print $2}')
[ -n "$setup" ] && [ -n "$hold" ] || { echo "flow: no slack was reported" >&2; exit 1; }

# power after done at the typical Liberty corner with every input held: the clock at 100 MHz, then at
# 1 Hz, which stands for a stopped clock because the power report needs a clock for its activities
for period in 10.0 1e9; do
  cat > "$work/power.tcl" <<TCL
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -global -activity 0
set_power_activity -input -activity 0
report_power
TCL
  openroad -no_init -exit "$work/power.tcl" 2>&1 | tee "$work/power_$period.log" | awk '$1 == "Total" && NF == 6 {print $5 * 1e3}'
done > "$work/power.txt"
[ "$(wc -w < "$work/power.txt")" -eq 2 ] || { echo "flow: the power reports gave no two totals" >&2; exit 1; }
read -r clocked stopped <<< "$(tr "\n" " " < "$work/power.txt")"

drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antenna=$(openroad -no_init -exit <(printf 'read_db %s\ncheck_antennas\n' "$results/6_final.odb") 2>&1 | tee "$work/antenna.log" \
  | sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p; s/.*\[INFO ANT-0002\] Found ([0-9]+) net violations.*/\1/p' | head -1)
[ -n "$antenna" ] || { echo "flow: check_antennas printed no count" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
echo "power_after_done_mw = $stopped"
echo "power_idle_clocked_mw = $clocked"
