#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

model=${1:-rtl/cupit_model.sv}
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# BUILD
iverilog -g2012 -Wall -o "$work/cupit_cal_tb.vvp" -s cupit_cal_tb \
    benches/logic/cupit_cal_tb.sv rtl/cupit_cal.sv "$model"
iverilog -g2012 -Wall -o "$work/cupit_cal_reset_tb.vvp" -s cupit_cal_reset_tb \
    benches/logic/cupit_cal_reset_tb.sv rtl/cupit_cal.sv

# RUN
# A bench that stops without its figures has not run, so the script fails rather than print a count. Both
# print failures, and each value is judged.
status=0
for bench in cupit_cal_tb:failures cupit_cal_reset_tb:unknown_outputs,failures; do
    name=${bench%%:*}
    vvp -n "$work/$name.vvp" > "$work/$name.log" || status=1
    cat "$work/$name.log"
    figures=${bench##*:}
    for figure in ${figures//,/ }; do
        grep -Eq "^$figure = [0-9]+$" "$work/$name.log" || { echo "$name printed no $figure" >&2; status=1; }
    done
done
exit "$status"
