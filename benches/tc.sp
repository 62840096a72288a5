tc bench, reference drift over 0 to 70 C with the buffer and ladder
* ----------------------------------------------------------------------------
* tc.sp   reference drift over 0 to 70 C with the buffer and ladder
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice

* ------------------------------ supply --------------------------------------
vsup    vdd    0      {vdd}

* ------------------------------ controls ------------------------------------
* Buffer awake and ladder on the full range, both through kit inverters
ven     ens    0      0
xien    ens    0      0      vdd    vdd    en     sky130_fd_sc_hd__inv_2
vfine   fines  0      {vdd}
xifn    fines  0      0      vdd    vdd    fine   sky130_fd_sc_hd__inv_2

* ------------------------------ bandgap and buffer --------------------------
xdut    vdd    0      vref   pg     pg     ibias  bg_core
xstart  vdd    0      vref   pg     bg_startup
xbuf    vdd    0      en     vref   vtop   vtop   ibias  vbn    vbp    ref_buf
xlad    vdd    0      vtop   fine   r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------ temperature sweep ---------------------------
dc temp 0 70 5
echo "range 0 70" > tc_plan.txt
wrdata tc_sweep.txt v(vref) v(vtop)

* ------------------------------ corner point --------------------------------
op
wrdata tc_op.txt v(vref) v(vtop)

* ------------------------------ supply sweep --------------------------------
* At the corner's temperature, for the line of the ladder top
dc vsup 1.62 1.98 0.01
echo "line 1.62 1.98" >> tc_plan.txt
wrdata tc_line.txt v(vref) v(vtop)
.endc

.end
