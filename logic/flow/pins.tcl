# ----------------------------------------------------------------------------
# pins.tcl   pin timing of the routed ctrl at one Liberty corner
# ----------------------------------------------------------------------------
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design ctrl
read_spef $::env(STA_SPEF)

# The SDC is read before the clock is propagated, so that its port delays take
# no reference pin and count from the edge at the clk pin.
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# ---- pin view ----
# Zero budgets, no uncertainty and the hold checks of en and rst_n back, so
# that each slack reads as a setup, hold or clock-to-output time at the pins.
set inputs  {en range cont rst_n}
set outputs {code[0] code[1] code[2] code[3] valid busy range_q}
set_clock_uncertainty 0 [all_clocks]
set_input_delay  0 -clock clk [get_ports $inputs]
# en and cont are sampled on the falling edge, so they are timed from it.
set_input_delay  0 -clock clk -clock_fall [get_ports {en cont}]
set_output_delay 0 -clock clk [get_ports $outputs]
# valid is launched by the falling edge, so it is timed from that edge.
set_output_delay 0 -clock clk -clock_fall [get_ports valid]
unset_path_exceptions -hold -from [get_ports {en rst_n}]

proc worst_slack {side args} {
    set ends [find_timing_paths {*}$args -path_delay $side -group_path_count 1]
    if {![llength $ends]} { return none }
    return [format %.4f [get_property [lindex $ends 0] slack]]
}

puts "pin_period [get_property [get_clocks clk] period]"
foreach port $inputs {
    foreach side {max min} { puts "pin_slack $port from $side [worst_slack $side -from [get_ports $port]]" }
}
foreach port $outputs {
    foreach side {max min} { puts "pin_slack $port to $side [worst_slack $side -to [get_ports $port]]" }
}

# ---- clock ----
# The shortest period of the register paths, then the narrowest high and low
# time that every clock pin takes, each read with the other half long.
report_clock_min_period
set period [get_property [get_clocks clk] period]
foreach {side narrow} {high 0.001 low 0.001} {
    set rise [expr {$side eq "high" ? $period - $narrow : $narrow}]
    create_clock -name clk -period $period -waveform [list $rise $period] [get_ports clk]
    set_propagated_clock [all_clocks]
    puts "pin_pulse $side $narrow"
    report_check_types -min_pulse_width -verbose
}
