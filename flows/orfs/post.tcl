# After ORFS (openroad -exit -no_init post.tcl): the routed result as the checks read it.
# env: ODB (ORFS's 6_final.odb) OUT (folder) TOP LIBS (tt Liberty files, space-separated)
#      RC_RULES ("rc rules-file ..." pairs, the kit's OpenRCX rules) SPEF_NOM (rc corner for power)
# Writes OUT/TOP.def, TOP.pg.v (with VPWR/VGND: the LVS reference), TOP.v, one SPEF per RC corner,
# check_antennas' report; prints `ORFS-POST:` figure lines and ORFS-POST-END.
proc say {args} { puts "ORFS-POST: [join $args]" }
set out $::env(OUT)
set top $::env(TOP)
foreach l $::env(LIBS) { read_liberty $l }
read_db $::env(ODB)
set block [ord::get_db_block]
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.pg.v
write_verilog $out/$top.v
check_antennas -report_file $out/antenna.rpt
define_process_corner -ext_model_index 0 X
foreach {rc rules} $::env(RC_RULES) {
  extract_parasitics -ext_model_file $rules
  write_spef $out/$top.$rc.spef
  say "spef $rc"
}
# power at tt (the Liberty read above) with the nominal RC corner's SPEF, OpenSTA's default activity
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $out/$top.$::env(SPEF_NOM).spef
set pw [sta::design_power [sta::cmd_scene]]
say "power_W internal [lindex $pw 0] switching [lindex $pw 1] leakage [lindex $pw 2] total [lindex $pw 3]"
set dbu [ord::dbu_to_microns 1]
set core [$block getCoreArea]
say "core_um [expr {[$core dx] * $dbu}] [expr {[$core dy] * $dbu}] area_um2 [expr {$dbu * $dbu * [$core area]}]"
set die [$block getDieArea]
say "die_area_um2 [expr {$dbu * $dbu * [$die area]}]"
report_design_area
say "ORFS-POST-END"
