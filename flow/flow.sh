#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow.sh   Pentaband logic through the stock flow, timing and power
# ----------------------------------------------------------------------

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
timing=$work/timing
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
results=$work/results/sky130hd/pentaband_logic/base

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# ======================================================================
# Stock flow
# ======================================================================

rm -rf "$work"
mkdir -p "$timing"
make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" PROJECT="$project" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# ======================================================================
# Sign-off timing, one corner at a time
# ======================================================================

# Each session loads one library with the layout's parasitics at that corner,
# because clock latencies mix between corners loaded in one session.
session() {
  local name=$1
  cat > "$timing/$name.tcl"
  /usr/bin/time -f 'Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.' \
    openroad -no_splash -exit -threads 1 "$timing/$name.tcl" > "$timing/$name.log" 2>&1 \
    || { tail -20 "$timing/$name.log"; exit 1; }
}

for corner in slow fast; do
  case $corner in
    slow) library=sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) library=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  session "$corner" <<EOF
read_liberty $liberty/$library
read_db $results/6_final.odb
read_sdc $project/flow/pentaband_logic.sdc
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.$rc.calibre

write_sdc -no_timestamp $timing/$corner.sdc
utl::redirectFileBegin $timing/$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay max -group_path_count 10 -format end -digits 3
report_checks -path_delay min -group_path_count 10 -format end -digits 3
puts "constraint and electrical checks:"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "end of checks"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
utl::redirectFileEnd
EOF
done

# ======================================================================
# Power at the typical library
# ======================================================================

# Locked at 800 MHz from a 100 MHz reference, so FB runs at 100 MHz. Every
# data input toggles in one clock cycle in ten, and registers pass their
# activity on.
session power <<EOF
read_liberty $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $project/flow/pentaband_logic.sdc
create_clock -name fb -period 10.0 [get_ports fb]
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.nom.calibre
set_power_activity -input -activity 0.1

set report $timing/power.rpt
utl::redirectFileBegin \$report
puts "activity: data inputs 0.1 a clock period; clocks refclk 100 MHz, pclk 50 MHz, fb 100 MHz"
report_power -digits 6
report_design_area
report_cell_usage -verbose
utl::redirectFileEnd

set block [ord::get_db_block]
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
set file [open \$report a]
foreach {name box} [list die [\$block getDieArea] core [\$block getCoreArea]] {
  puts \$file "\$name area [expr {double([\$box dx]) * [\$box dy] / \$unit / \$unit}] um2"
}
close \$file
EOF

echo "flow done: $work"
