# wck's registers hang from a buffer of their own (wck_root), where the SDC creates wck, and
# the divider's other loads (its toggle, the word selects) from a second one. Those loads then
# see plain wclk data; with wck created on the divider itself, the tree builder took them for
# sinks and buffered the data path. wck_root must not be a clkbuf: the tree builder skips a
# net that already has one of its own clock buffers.
set net [get_nets wck]
set clock_pins {}
set data_pins {}
foreach pin [get_pins -of_objects $net -filter "direction == input"] {
  if {[get_property $pin is_register_clock]} {
    lappend clock_pins $pin
  } else {
    lappend data_pins $pin
  }
}
if {[llength $data_pins] > 0} {
  insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net $net -load_pins $data_pins \
    -buffer_name wck_data
}
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net $net -load_pins $clock_pins \
  -buffer_name wck_root
set root [get_cells -of_objects [get_pins -of_objects \
  [get_nets -of_objects [lindex $clock_pins 0]] -filter "direction == output"]]
[[ord::get_db_block] findInst [get_full_name $root]] rename wck_root

read_sdc $::env(WK_SDC)
