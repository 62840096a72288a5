# ----------------------------------------------------------------------------
# sta.tcl   routed ctrl timed at one Liberty corner
# ----------------------------------------------------------------------------
set out $::env(STA_OUT)

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design ctrl
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(STA_SPEF)

# ---- reports ----
write_sdc -no_timestamp $out/applied.sdc
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $out/max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $out/min.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
