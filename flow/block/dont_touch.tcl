# the vimux instances stay as instantiated: the platform's MATCH_CELL_FOOTPRINT would let the
# resizer swap a vimux mux for a kit mux of the same footprint (design review R8). With dont_touch
# set before the platform's global_connect, the block's LVS found the vimux supply pins open
# (2026-12-20), so they are joined first, with the platform's own patterns
set vimux [get_cells -filter "ref_name =~ vimux_*"]
if { [llength $vimux] == 0 } {
  error "vimux_block: no vimux instance to keep"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $vimux
puts "vimux_block: dont_touch on [llength $vimux] vimux instances"
