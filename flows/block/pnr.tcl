# OpenROAD (openroad -exit -no_init pnr.tcl): floorplan .. routing .. fill of block_top.
# env: TECH_LEF KIT_LEF OUR_LEF LIBS (space-separated Liberty files) NETLIST OUT
#      TAP_PITCH (um) UTIL (%) RC_RULES ("rc rules-file ..." pairs: block.py RC_RULES) DIODE ("" = none yet) FILLS DECAPS
#      PNR_SEED (block.py: the seed of every randomised step below)
#      DECAP_CAPS (our published insert_decap list, lib/<profile>/wicktap__decap_caps_pF_tt_025C_1v80.txt)
#      DECAP_K (insert_decap's target as a multiple of the switched capacitance per cycle) VDD (V, tt)
proc say {args} { puts "BLOCK: [join $args]" }
set out $::env(OUT)
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(OUR_LEF)
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design block_top

# ---- floorplan
initialize_floorplan -utilization $::env(UTIL) -aspect_ratio 1 -core_space 5.44 -site unithd
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# ---- taps: our wicktap__tap_2 as the row-end cell, wicktap__tap_1 inside the rows
place_endcaps -left_edge wicktap__tap_2 -right_edge wicktap__tap_2 -prefix ENDTAP_
place_tapcells -master wicktap__tap_1 -distance $::env(TAP_PITCH)
say "taps placed pitch=$::env(TAP_PITCH)"

# ---- power: met1 rails on the rows, met4 straps; VPWR/VGND pins on met4
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid -pins {met4}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# ---- pins, placement
place_pins -hor_layers met3 -ver_layers met2
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose

# ---- clock: no CTS (we have no buffer cell, 24 flops driven from the clk port);
# the clock net is routed as an ordinary signal net and timed as propagated.
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# ---- routing (met1..met5 as the hd platform), antenna repair with our diode
set_routing_layers -signal $::env(MIN_LAYER)-met5 -clock $::env(MIN_LAYER)-met5
# Fixed seeds for the steps OpenROAD 26Q2 gives one (global_placement, detailed_placement,
# repair_antennas, filler_placement have no seed option; place_pins' -random_seed is obsolete,
# its placement is not random). Global route: FastRoute's random generator (measured: another
# seed routes differently even with the capacity perturbation off, 0 % as stated here).
# Detailed route: its random step shuffles the reroute order, or_k x nets swaps drawn with
# or_seed; or_k 0 (the router's default: no swaps) is stated with the seed.
set_global_routing_random -seed $::env(PNR_SEED) -capacities_perturbation_percentage 0
global_route -congestion_iterations 30
if {$::env(DIODE) ne ""} {
  repair_antennas $::env(DIODE) -iterations 3
  detailed_placement
  check_placement -verbose
}
detailed_route -output_drc $out/droute.rpt -verbose 1 -or_seed $::env(PNR_SEED) -or_k 0
check_antennas -report_file $out/antenna.rpt

# ---- IR drop and decaps where it is worst (issue 15): after routing, in the gaps the filler pass
# would fill (so the route, the antenna repair and its diodes are as without them). Power: OpenSTA's default activity
# (inputs toggling 0.1 per clock period, propagated through the logic) at the SDC clock, wires
# estimated from the placement. The voltage source: analyze_power_grid's default in OpenROAD 26Q2
# (-source_type BUMPS: a bump array generated over the met4 straps, our PDN's top layer, at the
# Liberty's 1.8 V); no -vsrc file is needed.
# Target: DECAP_K x the block's switched capacitance per cycle, C_sw = P_dynamic / (VDD^2 f)
# (internal + switching power at f = 1/period). The rule of thumb K = 10: if one cycle's
# switching charge C_sw*VDD came from the decaps alone, the rail would drop by
# VDD*C_sw/(C_sw + 10 C_sw) < 10 % of VDD. Placed by insert_decap next to the IR-drop hot spots;
# the filler pass below still fills every other gap with decaps.
estimate_parasitics -placement
set pw [sta::design_power [sta::cmd_scene]]
set p_dyn [expr {[lindex $pw 0] + [lindex $pw 1]}]
set period [get_property [lindex [all_clocks] 0] period]
set c_sw [expr {$p_dyn * $period * 1e-9 / ($::env(VDD) * $::env(VDD)) * 1e12}]
set target [format %.4f [expr {$::env(DECAP_K) * $c_sw}]]
say "decap-target p_dyn_W [format %.4e $p_dyn] period_ns $period vdd_V $::env(VDD) switched_pF [format %.4f $c_sw] k $::env(DECAP_K) target_pF $target"
say "ir-drop before insert_decap"
analyze_power_grid -net VPWR
# The published list as it is: `cell C` pairs in pF, the capacitance unit of the first Liberty
# read (ours), which is the unit insert_decap reads -target_cap and -cells in.
set fh [open $::env(DECAP_CAPS)]
set decap_caps [read $fh]
close $fh
insert_decap -target_cap $target -net VPWR -cells $decap_caps
# what went in, read back from the DB: insert_decap's cells are DECAP_<n> (source DIST)
set block [ord::get_db_block]
array set inserted {}
foreach inst [$block getInsts] {
  if {[string match DECAP_* [$inst getName]]} { incr inserted([[$inst getMaster] getName]) }
}
foreach m [lsort [array names inserted]] { say "decap-inserted $m $inserted($m)" }
global_connect
check_placement -verbose
say "ir-drop after insert_decap"
analyze_power_grid -net VPWR

# ---- fill: our decaps (widest first) and fillers in every gap
filler_placement "$::env(DECAPS) $::env(FILLS)"
# the filler pass prefers decaps; so that our fill_4/fill_8 also appear, every second decap of
# the same width is swapped for the filler (same template, same width); where the filler pass
# placed fewer than two of that width, its first wider decap is split into the filler and a
# rest (fill_1/fill_2, or the decap of the remaining width). Only the filler pass's decaps
# (FILLER_*): insert_decap's (DECAP_*) stay as they were counted.
set site_w [[[ord::get_db] findMaster wicktap__fill_1] getWidth]
proc place_as {block master name loc ori} {
  set ni [odb::dbInst_create $block $master $name]
  $ni setOrient $ori
  $ni setLocation [lindex $loc 0] [lindex $loc 1]
  $ni setPlacementStatus PLACED
}
foreach {w to} {8 wicktap__fill_8 4 wicktap__fill_4} {
  set tom [[ord::get_db] findMaster $to]
  set exact {}; set wider {}
  foreach inst [$block getInsts] {
    if {![string match FILLER_* [$inst getName]]} continue
    if {![regexp {^wicktap__decap_(\d+)$} [[$inst getMaster] getName] -> iw]} continue
    if {$iw == $w} { lappend exact $inst } elseif {$iw > $w} { lappend wider $inst }
  }
  set pick {}
  set n 0
  foreach inst $exact { if {[incr n] % 2 == 0} { lappend pick $inst } }
  if {![llength $pick]} { set pick [lrange [concat $exact $wider] 0 0] }
  foreach inst $pick {
    set loc [$inst getLocation]; set ori [$inst getOrient]; set nm [$inst getName]
    set r [expr {[[$inst getMaster] getWidth] / $site_w - $w}]
    odb::dbInst_destroy $inst
    place_as $block $tom "${nm}_f" $loc $ori
    if {$r > 0} {
      set rest [expr {$r >= 3 ? "wicktap__decap_$r" : "wicktap__fill_$r"}]
      place_as $block [[ord::get_db] findMaster $rest] "${nm}_r" \
        [list [expr {[lindex $loc 0] + $w * $site_w}] [lindex $loc 1]] $ori
      say "fill split $nm into $to + $rest"
    }
  }
}
global_connect
check_placement -verbose

# ---- outputs
write_def $out/block_top.def
write_verilog -include_pwr_gnd $out/block_top.pg.v
write_verilog $out/block_top.v
# one SPEF per RC corner (the kit's OpenRCX rules; block.py pairs them with the Liberty corners)
define_process_corner -ext_model_index 0 X
foreach {rc rules} $::env(RC_RULES) {
  extract_parasitics -ext_model_file $rules
  write_spef $out/block_top.$rc.spef
  say "spef $rc $out/block_top.$rc.spef"
}
report_design_area
say "core_area_um2 [expr {[ord::dbu_to_microns 1]*[ord::dbu_to_microns 1]*[[$block getCoreArea] area]}]"
say "PNR-DONE"
