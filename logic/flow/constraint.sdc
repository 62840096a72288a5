# ----------------------------------------------------------------------------
# constraint.sdc   ctrl timing for the stock OpenROAD flow
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---- clock ----
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- on-chip variation ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----
set inputs  [get_ports {rst_n en range cont q[*]}]
set outputs [get_ports {code[*] range_q valid busy}]
set bank    [get_ports {wake fine strobe}]

# The pins are timed with 0.5 ns transitions in and 20 fF loads out. q1 to
# q15 come from the comparators' latches.
set_input_transition 0.5 [get_ports {clk rst_n en range cont}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {q[*]}]
set_load 0.02 $outputs
# wake, fine and strobe drive the buffer, the ladder's selectors and the
# comparator bank, with routes of up to 300 um
set_load 0.05 $bank

# ---- ports ----
# Budgets count from the mean clock arrival once the tree is built. strobe is
# left out because it is the comparators' clock, a gated copy of clk.
set outside [at_mean_arrival clk]
set timed   [get_ports {code[*] range_q valid busy wake fine}]
set_input_delay  {*}$outside -max 200 $inputs
set_input_delay  {*}$outside -min 0   $inputs
set_output_delay {*}$outside -max 200 $timed
set_output_delay {*}$outside -min 0   $timed

# en and rst_n are asynchronous and each enters a two-flop synchroniser, so
# only their setup and recovery bound is kept.
set_false_path -hold -from [get_ports {en rst_n}]
