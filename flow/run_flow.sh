#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=${FLOW_WORK:-build/flow}
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac
target=${1:-finish}
# 200 us of each case
window_cycles=2000
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES=2 "$target" > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log"
  echo "flow stopped in make $target, log in $work/flow.log"
  exit 1
}
if [ "$target" != finish ]; then
  exit 0
fi

# timing and power, one library per session, the typical one for power only
results=$work/results/ihp-sg13g2/lunboost_seq/base
reports=$work/reports/ihp-sg13g2/lunboost_seq/base
typical_lib=$platform_lib/sg13g2_stdcell_typ_1p20V_25C.lib
activity=$work/activity
mkdir -p "$activity"
for corner in slow fast typ; do
  case $corner in
    slow) lib=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=$typical_lib ;;
  esac
  sdf=
  if [ $corner = typ ]; then
    sdf=$activity/lunboost_seq_typ.sdf
  fi
  RESULTS_DIR=$results STA_LIB_FILES=$lib LUNBOOST_SDC=$root/flow/lunboost_seq.sdc SDF_FILE=$sdf \
    openroad -no_init -threads 2 -exit flow/sta.tcl > "$reports/lunboost_sta_$corner.rpt" 2>&1 || {
    tail -20 "$reports/lunboost_sta_$corner.rpt"
    echo "timing of the $corner corner failed"
    exit 1
  }
done

# activity of the routed netlist with typical delays, one window for each case
# Icarus reads the typical value of each triple, which OpenSTA leaves empty in the header's
# voltage and temperature, so it is filled in there
sed -i -E 's/^ \((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)$/ (\1 \2:\2:\3)/' "$activity/lunboost_seq_typ.sdf"
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
iverilog -g2012 -gspecify -ginterconnect -o "$activity/power_tb.vvp" -s sequencer_power_tb \
  "$cells" "$results/6_final.v" benches/pump_model.sv benches/sequencer_power_tb.sv \
  > "$activity/compile.log" 2>&1 || {
  tail -20 "$activity/compile.log"
  echo "the power testbench did not compile"
  exit 1
}
for scenario in regulation idle; do
  report=$reports/lunboost_power_$scenario.rpt
  vvp -n "$activity/power_tb.vvp" +scenario=$scenario +cycles=$window_cycles \
    +sdf="$activity/lunboost_seq_typ.sdf" +vcd="$activity/$scenario.vcd" > "$report" 2>&1 || {
    tail -20 "$report"
    echo "the $scenario window did not run"
    exit 1
  }
  RESULTS_DIR=$results STA_LIB_FILES=$typical_lib LUNBOOST_SDC=$root/flow/lunboost_seq.sdc \
    POWER_VCD=$activity/$scenario.vcd POWER_SCOPE=sequencer_power_tb/dut \
    openroad -no_init -threads 2 -exit flow/power.tcl >> "$report" 2>&1 || {
    tail -20 "$report"
    echo "power of the $scenario window failed"
    exit 1
  }
done
echo "supply_ua and supply_idle_ua: report_power at the typical library with the activity of" \
  "$window_cycles clock periods of the routed netlist in Icarus (benches/sequencer_power_tb.sv)," \
  "idd_typ_ua with OpenSTA's default activity"

python3 flow/figures.py "$reports" "$work/logs/ihp-sg13g2/lunboost_seq/base"
