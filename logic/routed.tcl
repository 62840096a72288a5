# ----------------------------------------------------------------------------
# routed.tcl   routed ctrl netlist to JSON with Yosys
# ----------------------------------------------------------------------------
yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
set out $::env(LOGIC_OUT)

# every kit cell as a black box, fill and tap cells included
read_verilog -lib $kit
read_verilog $out/ctrl_routed.v
hierarchy -check -top ctrl
check -assert

# bus ports as single bits for the SPICE writer
splitnets -ports
write_json $out/ctrl_routed.json
