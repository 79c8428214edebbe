#!/bin/sh
# Build the cosimulation library of the control logic
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}

echo "build_cosim: building $out/ctrl_cosim.so"
mkdir -p "$out"
cd "$out"
rm -rf ctrl_cosim.so ctrl_cosim_obj_dir

# Name the top file .v so that vlnggen names the library after it
ln -sf "$root/tb/ctrl_cosim.sv" ctrl_cosim.v

ngspice vlnggen -- --top-module ctrl_cosim ctrl_cosim.v "$root"/rtl/*.sv > vlnggen.log 2>&1 || true

# vlnggen exits with status 0 even when Verilator fails, so check for the library itself
if [ ! -f ctrl_cosim.so ]; then
    cat vlnggen.log
    echo "build_cosim: FAILED, no ctrl_cosim.so"
    exit 1
fi
echo "build_cosim: done"
