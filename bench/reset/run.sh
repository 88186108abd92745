#!/bin/sh
# Reset test of rx_ctrl and tx_ctrl in Icarus. Extra arguments go to vvp.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${PLUX_RTL:-$root/rtl}
work=${SIGNOFF_DIR:-$root/build/rtl/reset}
mkdir -p "$work"
rm -f "$work/reset.vvp" "$work/reset.log"

# BUILD
iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "$root/bench/reset/reset_tb.sv" \
    "$rtl"/rx_ctrl.sv "$rtl"/rx_edge.sv "$rtl"/rx_regs.sv "$rtl"/rx_seq.sv "$rtl"/rx_cal.sv \
    "$rtl"/rx_align.sv "$rtl"/rx_lms.sv "$rtl"/rx_margin.sv "$rtl"/prbs7_check.sv "$rtl"/prbs7_gen.sv "$rtl"/tx_ctrl.sv

# RUN
vvp -n "$work/reset.vvp" "$@" > "$work/reset.log"
cat "$work/reset.log"

# Both figures must be printed exactly once
for name in unknown_outputs checked_outputs; do
    if [ "$(grep -c "^$name = [0-9][0-9]*\$" "$work/reset.log")" != 1 ]; then
        echo "reset: no single $name line in the testbench output" >&2
        exit 1
    fi
done
