#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=build/flow
results=$work/results/sky130hd/cupit_cal/base
reports=$work/reports/sky130hd/cupit_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# FLOW
# The platform's DRC deck asks for four threads, so KLayout reads a copy that asks for one
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -qx 'threads(1)' "$work/sky130hd.lydrc" || { echo "the DRC deck sets no thread count" >&2; exit 1; }

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" CUPIT_ROOT="$root"
      NUM_CORES=2 KLAYOUT_DRC_FILE="$root/$work/sky130hd.lydrc")
for target in finish drc; do
    if ! "${flow[@]}" "$target" > "$work/$target.log" 2>&1; then
        tail -n 40 "$work/$target.log"
        echo "flow stopped in make $target" >&2
        exit 1
    fi
done

# SIGN-OFF REPORTS
# The flow's global routing step recreates the clock without its waveform, so its own reports
# time a 50 % duty. Each corner is timed again here from the constraint file.
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    CORNER_LIB=$liberty/sky130_fd_sc_hd__${corner##*:}.lib RESULTS=$results REPORT_DIR=$work SDC=flow/constraint.sdc \
        openroad -no_init -threads 2 -exit flow/report.tcl > "$work/report_${corner%%:*}.log" 2>&1 \
        || { tail -n 20 "$work/report_${corner%%:*}.log"; exit 1; }
done

# FIGURES
python3 flow/figures.py "$work/logs/sky130hd/cupit_cal/base/5_2_route.json" "$reports/6_drc_count.rpt" \
    slow="$work/report_slow.log" fast="$work/report_fast.log"
