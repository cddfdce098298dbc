#!/bin/sh
# Controller reset test
# Exits 0 when every output holds its reset value in reset and none is unknown, 1 when some bit fails, and 2 when
# the test cannot run.
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build" || exit 2

sources="slotune_ctrl slotune_reset_sync slotune_regs slotune_fb_counter slotune_pump_map slotune_sequencer slotune_lock slotune_integrator"
files=""
for name in $sources; do
  files="$files $root/rtl/$name.sv"
done

echo "reset test: compiling into $build"
rm -f "$build/reset_tb.vvp" "$build/reset.log"
# shellcheck disable=SC2086
if ! iverilog -g2012 -Wall -o "$build/reset_tb.vvp" $files "$here/reset_tb.sv"; then
  echo "reset test: compilation failed"
  exit 2
fi

echo "reset test: running"
vvp -n "$build/reset_tb.vvp" > "$build/reset.log" 2>&1
status=$?
cat "$build/reset.log"

# Read the count back and judge it
unknown=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$build/reset.log")
if [ -z "$unknown" ]; then
  echo "reset test: no reset_unknown line, exit status $status"
  exit 2
fi
if [ "$unknown" -ne 0 ]; then
  echo "reset test: failed with $unknown output bits unknown or off their reset value"
  exit 1
fi
if [ "$status" -ne 0 ]; then
  echo "reset test: vvp ended with status $status"
  exit 2
fi
echo "reset test: passed"
