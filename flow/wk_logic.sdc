# clocks
create_clock -name wclk -period 4.5 [get_ports wclk]

# wck is the gearbox's wclk/2. The flow puts its registers behind a buffer of their own,
# wck_root (flow/wck_root.tcl), and creates it there; until then, on the divide-by-2 register.
set wck_pin [get_pins -quiet wck_root/X]
if {$wck_pin eq ""} {
  set wck_pin [get_pins -of_objects [get_nets wck] -filter "direction == output"]
}
create_generated_clock -name wck -source [get_ports wclk] -divide_by 2 $wck_pin

# host bus at 50 MHz: status is polled every few microseconds, nothing needs it faster
create_clock -name pclk -period 20 [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set macro_in [get_ports {dout* eout* xout*}]
set apb_in [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_out [get_ports {prdata* pready pslverr}]
set word_out {}
foreach port [all_outputs] {
  set name [get_full_name $port]
  if {![string match prdata* $name] && [lsearch -exact {pready pslverr wck} $name] < 0} {
    lappend word_out $port
  }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 20 [current_design]

# The demux launches dout, eout and xout on the falling wclk edge. Its clk->Q from that edge
# (bench/tb_demux.sp, clkq_min_ps .. clkq_max_ps) is -56.6 .. -1.7 ps at ss and 28.0 .. 55.9 ps at
# ff. Setup is timed at the slow corner and hold at the fast one only, so each takes the bound
# of every corner: the latest change (ff) as the max and the earliest (ss) as the min.
set_input_delay -clock wclk -clock_fall -max 0.056 $macro_in
set_input_delay -clock wclk -clock_fall -min -0.058 $macro_in

# host bus: 40 % of pclk outside
set_input_delay -clock pclk -max 8.0 $apb_in
set_input_delay -clock pclk -min 0.0 $apb_in
set_output_delay -clock pclk -max 8.0 $apb_out
set_output_delay -clock pclk -min 0.0 $apb_out

# rx_data goes to the host's word logic. The macro's controls (DAC codes, pstep, pd_en, cfd_*,
# acq_en, band) and the status flags are levels held for words, taken by filters of tens of
# words or by polling, so 3 ns ahead of the next wck edge is ample.
set_output_delay -clock wck -max 3.0 $word_out
set_output_delay -clock wck -min 0.0 $word_out

# exceptions

# rst_n and presetn assert asynchronously and are released through two-flop synchronisers.
set_false_path -from [get_ports {rst_n presetn}]

# fc_up carries sticky flags, taken through a two-flop synchroniser late in each dwell.
set_false_path -from [get_ports fc_up*]

# pclk is asynchronous to the word clocks. Every path between pclk and wck enters a two-flop
# synchroniser or carries the held word of a toggle handshake (none runs to or from wclk). Each
# keeps a bound of the capture clock's period, so a held word settles before its request has
# passed the two flops.
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks wck] 9.0
set_max_delay -ignore_clock_latency -from [get_clocks wck] -to [get_clocks pclk] 20.0
set_false_path -hold -from [get_clocks pclk] -to [get_clocks wck]
set_false_path -hold -from [get_clocks wck] -to [get_clocks pclk]

# A word register loads only on the wclk edge where wck falls, so the wck registers take it a
# whole wclk period after it changes: their hold check moves one wclk period later.
set_multicycle_path -hold 1 -from [get_clocks wclk] -to [all_registers -clock wck -data_pins]
