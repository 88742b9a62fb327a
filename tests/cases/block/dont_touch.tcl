# PRE_FLOORPLAN hook: the library sampler instances (u_lib_*) must reach the
# layout unchanged (no resizing, no buffer removal).  A dont_touch instance is
# also skipped by the PDN step's global_connect, so its supply pins are
# connected here first (same rules as platform/pdn.tcl).
set lib_insts [get_cells -quiet u_lib_*]
if { [llength $lib_insts] == 0 } {
  error "dont_touch.tcl: no u_lib_* instances in the netlist"
}
add_global_connection -net {VDD} -inst_pattern {u_lib_.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {u_lib_.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {u_lib_.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {u_lib_.*} -pin_pattern {^VNB$}
global_connect
set_dont_touch $lib_insts
puts "dont_touch: [llength $lib_insts] library sampler instances"
