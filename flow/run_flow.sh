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
for corner in slow fast typ; do
  case $corner in
    slow) lib=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=$platform_lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  RESULTS_DIR=$results STA_LIB_FILES=$lib LUNBOOST_SDC=$root/flow/lunboost_seq.sdc \
    openroad -no_init -threads 2 -exit flow/sta.tcl > "$reports/lunboost_sta_$corner.rpt" 2>&1 || {
    tail -20 "$reports/lunboost_sta_$corner.rpt"
    echo "timing of the $corner corner failed"
    exit 1
  }
done

python3 flow/figures.py "$reports" "$work/logs/ihp-sg13g2/lunboost_seq/base"
