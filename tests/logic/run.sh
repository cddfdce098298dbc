#!/bin/sh
# Integrator bench
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"

echo "integrator bench: compiling into $build"
iverilog -g2012 -Wall -o "$build/integrator_tb.vvp" "$root/rtl/slotune_integrator.sv" "$here/integrator_tb.sv"

echo "integrator bench: running"
vvp -n "$build/integrator_tb.vvp"
