#!/bin/sh
# Smoke test of the slice model in Icarus
set -e
cd "$(dirname "$0")/../.."
corner=${1:-tt}
build=${2:-build}
work=$build/model/smoke_$corner

echo "smoke: tables of corner $corner"
make --no-print-directory BUILD="$build" "$build/model/sv/tables_$corner.svh"
mkdir -p "$work"

echo "smoke: compile"
iverilog -g2012 -I "$build/model/sv" -DSLICE_TABLES="\"tables_$corner.svh\"" -o "$work/tb_slice_model" \
  tests/model/tb_slice_model.sv model/sv/slice_model.sv

echo "smoke: run"
vvp -n "$work/tb_slice_model" "+seed=${SEED:-1}" | tee "$work/log.txt"
grep -qx "failures = 0" "$work/log.txt"
