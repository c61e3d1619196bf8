#!/usr/bin/env bash
# Simulate tb_r1 against a Verilog library in Icarus; exit 0 only on an explicit PASS.
# usage: run.sh LIB.v WORKDIR
# Three outcomes: the bench's "VERILOG-R1 PASS" -> 0; its "VERILOG-R1 FAIL" (a model drives the
# wrong value: the FAIL lines above it name which) -> 1; no verdict at all (the library does not
# compile, vvp stopped before its end) -> 2, an error, never a FAIL.
set -u
lib=$1; work=$2
mkdir -p "$work"
if ! iverilog -g2012 -o "$work/tb_r1.vvp" "$lib" "$(dirname "$0")/../cases/tb_r1.v" >"$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log"; echo "VERILOG-R1 ERROR: $lib does not compile (no verdict)"; exit 2
fi
vvp -n "$work/tb_r1.vvp" >"$work/vvp.log" 2>&1
cat "$work/vvp.log"
grep -qx "VERILOG-R1 PASS" "$work/vvp.log" && exit 0
grep -q "^VERILOG-R1 FAIL" "$work/vvp.log" && exit 1
echo "VERILOG-R1 ERROR: the bench printed no verdict (vvp log $work/vvp.log)"
exit 2
