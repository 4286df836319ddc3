# Block flow of met2_cost.py, which sets platform, altrow_lefs, netlist, top, cell and iterations
set_thread_count 1

# libraries and netlist
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $altrow_lefs {
  read_lef $lef
}
read_verilog $netlist
link_design $top

# cell under test
set block [ord::get_db_block]
set placed 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $cell} {
    incr placed
  }
}
puts "met2_cost: instances_under_test $placed"

set obstructions 0
foreach box [[[ord::get_db] findMaster $cell] getObstructions] {
  if {[[$box getTechLayer] getName] eq "met2"} {
    incr obstructions
  }
}
puts "met2_cost: met2_obstructions $obstructions"

# floorplan
initialize_floorplan -site unithd -utilization 50 -aspect_ratio 1 -core_space 4
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2

# power
# KAPWR gets a net of its own so that its pins are tied, and no grid, because the block has no
# always-on supply. The detailed router skips power nets, so KAPWR stays unrouted.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
add_global_connection -net KAPWR -pin_pattern {^KAPWR$} -power
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name rails -voltage_domains CORE
add_pdn_stripe -grid rails -layer met1 -width 0.48 -followpins
pdngen

# placement
global_placement -density 0.6
detailed_placement
check_placement -verbose

# routing
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -verbose
detailed_route -droute_end_iter $iterations -output_drc drc.rpt -verbose 1
puts "met2_cost: routed"

# access points of the cell under test, per signal pin, as the pin access step left them
set points [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL" || $mpin eq ""} {
    continue
  }
  set mterm [$mpin getMTerm]
  if {[[$mterm getMaster] getName] ne $cell || [$mterm getSigType] ne "SIGNAL"} {
    continue
  }
  dict lappend points [$mterm getName] [lrange [$point getPoint] 0 1]
}
dict for {pin found} $points {
  puts "met2_cost: access_points $pin [llength [lsort -unique $found]]"
}
