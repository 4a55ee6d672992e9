# Keep the decoder's delay cells

set delay_cells [get_cells -filter "ref_name == sky130_fd_sc_hd__dlygate4sd3_1" *]
if {[llength $delay_cells] != 60} {
  error "keep_delays: found [llength $delay_cells] delay cells, expected 60"
}
set_dont_touch $delay_cells
puts "keep_delays: [llength $delay_cells] delay cells kept"
