#!/usr/bin/env bash
# OpenSTA read_liberty of each Liberty file given, after the kit's Liberty of the same
# corner (a block mixes both). Passes only if sta prints our end marker and no Warning/Error.
# Usage: flows/char/sta_read.sh WORKDIR LIB...
set -u
wd=$1; shift
mkdir -p "$wd"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
fail=0
for lib in "$@"; do
  corner=$(basename "$lib" .lib); corner=${corner#wicktap__}
  tcl=$wd/$(basename "$lib").tcl; log=$wd/$(basename "$(dirname "$lib")")-$(basename "$lib").log
  cat > "$tcl" <<TCL
read_liberty $kit/sky130_fd_sc_hd__$corner.lib
read_liberty $(realpath "$lib")
set n [llength [get_lib_cells wicktap__$corner/*]]
puts "STA-CELLS \$n"
report_lib_cell wicktap__$corner/wicktap__inv_1
puts "WICKTAP-STA-END"
TCL
  sta -no_init -exit "$tcl" > "$log" 2>&1
  n=$(grep -cE "^(Warning|Error)" "$log")
  cells=$(sed -n 's/^STA-CELLS //p' "$log")
  if grep -q "^WICKTAP-STA-END" "$log" && [ "$n" -eq 0 ] && [ "${cells:-0}" -gt 0 ]; then
    echo "STA-READ $lib cells=$cells warnings+errors=0 PASS"
  else
    echo "STA-READ $lib cells=${cells:-?} warnings+errors=$n FAIL (log $log)"; grep -E "^(Warning|Error)" "$log" | head -5
    fail=1
  fi
done
echo "CHECK-COMPLETE char/sta_read"
exit $fail
