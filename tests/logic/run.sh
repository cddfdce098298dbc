#!/bin/sh
# Logic benches
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"

echo "integrator bench: compiling into $build"
iverilog -g2012 -Wall -o "$build/integrator_tb.vvp" "$root/rtl/slotune_integrator.sv" "$here/integrator_tb.sv"

echo "integrator bench: running"
vvp -n "$build/integrator_tb.vvp"

echo "ctrl bench: compiling into $build"
iverilog -g2012 -Wall -o "$build/ctrl_tb.vvp" \
  "$root/rtl/slotune_ctrl.sv" "$root/rtl/slotune_reset_sync.sv" "$root/rtl/slotune_regs.sv" \
  "$root/rtl/slotune_fb_counter.sv" "$root/rtl/slotune_pump_map.sv" "$root/rtl/slotune_sequencer.sv" \
  "$root/rtl/slotune_lock.sv" "$root/rtl/slotune_integrator.sv" "$here/ctrl_tb.sv"

echo "ctrl bench: running"
vvp -n "$build/ctrl_tb.vvp"

sh "$here/reset.sh" "$build"
