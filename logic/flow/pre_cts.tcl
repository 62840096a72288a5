# ----------------------------------------------------------------------------
# pre_cts.tcl   one root buffer and no tree on the free-running clock
# ----------------------------------------------------------------------------
# Every cell on clk toggles asleep, so it drives the en synchroniser and the
# three clock gates through one buffer and the tree builder skips it. The
# gated clocks below still get their trees. The skew between the two is
# repaired on the data paths (post_cts.tcl).
set root [insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -net [get_nets clk] \
              -buffer_name clock_root -net_name clock_root]
set_cts_config -skip_nets [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]]
