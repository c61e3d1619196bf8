# wicktap overlay (PRE_GLOBAL_ROUTE_TCL / PRE_DETAIL_ROUTE_TCL): ORFS's global_route.tcl and
# detail_route.tcl call `repair_antennas` with no diode master, and ORFS has no setting for one.
# Wrap the command so that a call without a master inserts $::env(WICKTAP_DIODE); a call that
# names one is passed on as it is. Sourcing this file twice is harmless.
if {[info commands ::wicktap_repair_antennas_orig] eq ""} {
  rename ::repair_antennas ::wicktap_repair_antennas_orig
  proc ::repair_antennas {args} {
    if {![llength $args] || [string match -* [lindex $args 0]]} {
      set args [linsert $args 0 $::env(WICKTAP_DIODE)]
    }
    puts "wicktap: repair_antennas $args"
    return [::wicktap_repair_antennas_orig {*}$args]
  }
}
