#!/usr/bin/env bash
# Simulate tb_r1 against a Verilog library in Icarus; exit 0 only on an explicit PASS.
# usage: run.sh LIB.v WORKDIR
set -u
lib=$1; work=$2
mkdir -p "$work"
if ! iverilog -g2012 -o "$work/tb_r1.vvp" "$lib" "$(dirname "$0")/../cases/tb_r1.v" >"$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log"; echo "VERILOG-R1 compile failed"; exit 1
fi
vvp -n "$work/tb_r1.vvp" >"$work/vvp.log" 2>&1
cat "$work/vvp.log"
grep -qx "VERILOG-R1 PASS" "$work/vvp.log"
