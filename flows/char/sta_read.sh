#!/usr/bin/env bash
# OpenSTA read_liberty of each Liberty file given, after the kit's Liberty of the same
# corner (a block mixes both).
# Usage: flows/char/sta_read.sh WORKDIR LIB...
# Three outcomes per file, one line each:
#   PASS  -- sta ran to our end marker, printed no Warning/Error line, and the library has cells;
#   FAIL  -- OpenSTA's verdict on the file is no: it ran to our end marker with a Warning/Error
#            line or no cells, or its reader stopped at an Error on a line of the file (a syntax
#            error: read_liberty gives up there). `STA-READ <lib> ... FAIL: <sta's line>`;
#   ERROR -- no verdict: the file, the kit's Liberty or sta missing, sta killed by a signal, or
#            it stopped before our end marker without an Error on the file. `STA-READ <lib> ERROR: ...`
# Exit status: 2 if any file is an ERROR, else 1 if any FAILs, else 0. `CHECK-COMPLETE
# char/sta_read` only when every file has a verdict.
set -u
wd=$1; shift
mkdir -p "$wd"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
fail=0 error=0
command -v sta >/dev/null || { echo "STA-READ ERROR: sta not on PATH"; exit 2; }
for lib in "$@"; do
  corner=$(basename "$lib" .lib); corner=${corner#wicktap__}
  if [ ! -f "$lib" ] || [ ! -f "$kit/sky130_fd_sc_hd__$corner.lib" ]; then
    echo "STA-READ $lib ERROR: missing input ($lib or the kit's sky130_fd_sc_hd__$corner.lib)"
    error=1; continue
  fi
  real=$(realpath "$lib")
  tcl=$wd/$(basename "$lib").tcl; log=$wd/$(basename "$(dirname "$lib")")-$(basename "$lib").log
  cat > "$tcl" <<TCL
read_liberty $kit/sky130_fd_sc_hd__$corner.lib
read_liberty $real
set n [llength [get_lib_cells wicktap__$corner/*]]
puts "STA-CELLS \$n"
report_lib_cell wicktap__$corner/wicktap__inv_1
puts "WICKTAP-STA-END"
TCL
  sta -no_init -exit "$tcl" > "$log" 2>&1; rc=$?
  n=$(grep -cE "^(Warning|Error)" "$log")
  cells=$(sed -n 's/^STA-CELLS //p' "$log")
  # the reader's own word on this file: an Error (else a Warning) naming it and one of its lines
  onfile=$(grep -E "^Error" "$log" | grep -F -- "$real line " | head -1)
  [ -n "$onfile" ] || onfile=$(grep -E "^(Warning|Error)" "$log" | grep -F -- "$real line " | head -1)
  if [ $rc -ge 128 ]; then
    echo "STA-READ $lib ERROR: sta killed (exit status $rc, log $log)"; error=1
  elif grep -q "^WICKTAP-STA-END" "$log"; then
    if [ "$n" -eq 0 ] && [ "${cells:-0}" -gt 0 ]; then
      echo "STA-READ $lib cells=$cells warnings+errors=0 PASS"
    else
      if [ "$n" -gt 0 ]; then why=$(grep -m1 -E "^(Warning|Error)" "$log"); else why="no wicktap cells read"; fi
      echo "STA-READ $lib cells=${cells:-?} warnings+errors=$n FAIL: $why (log $log)"
      grep -E "^(Warning|Error)" "$log" | head -5
      fail=1
    fi
  elif [ -n "$onfile" ] && grep -qE "^Error" <<<"$onfile"; then
    echo "STA-READ $lib cells=? warnings+errors=$n FAIL: $onfile (log $log)"
    grep -E "^(Warning|Error)" "$log" | head -5
    fail=1
  else
    echo "STA-READ $lib ERROR: sta stopped before the end marker without an Error on the file (exit status $rc, log $log)"
    grep -E "^(Warning|Error)" "$log" | head -5
    error=1
  fi
done
[ $error -eq 0 ] || exit 2
echo "CHECK-COMPLETE char/sta_read"
exit $fail
