dropout bench, bandgap settling after the supply drops out and returns
* ----------------------------------------------------------------------------
* dropout.sp   bandgap settling after a supply dropout, loaded as in the top level
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice
.include cells/backuprailgauge.spice

.param tdrop = 20u
.csparam hold_s = {tdrop}

* ---- Supply ----
* Settled at the corner's supply from the operating point, down to 0 V in 1 us
* at 20 us, held there, and back in 1 us.
vsup    vdd    0      pwl(0 {vdd} 20u {vdd} 21u 0 {21u + tdrop} 0 {22u + tdrop} {vdd})

* ---- Bandgap ----
xcore   vdd    0      vref   pg     pg     ibias  bg_core
xstart  vdd    0      vref   pg     bg_startup

* ---- Control held in reset ----
* Kit inverters from the same supply hold wake, fine and the strobe low, as the
* control's outputs do in reset.
xiwk    vdd    0 0 vdd vdd wake   sky130_fd_sc_hd__inv_2
xifn    vdd    0 0 vdd vdd fine   sky130_fd_sc_hd__inv_2
xist    vdd    0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* ---- Asleep loads ----
xbuf    vdd 0 wake vref vtop vtop ibias vbn vbp ref_buf
xlad    vdd 0 vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder
vcm     cms    0      0.6
rsrc    cms    vin    100k
xbank   vdd 0 vin r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp strobe
+       q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comp_bank

* ---- Wire load estimate ----
* block-to-block routes of the top level
cvref   vref   0      20f
cvtop   vtop   0      30f
cibias  ibias  0      10f
cwake   wake   0      20f
cfine   fine   0      30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(pg)

* ---- Transient ----
* A 20 ns step limit holds the ramps, and the run lasts 2 ms past the return.
let fall_s   = 20u
let ramp_s   = 1u
let window_s = 2m
let stop_s   = fall_s + 2 * ramp_s + hold_s + window_s
tran 20n $&stop_s 0 1u
echo "fall $&fall_s" > dropout_plan.txt
echo "ramp $&ramp_s" >> dropout_plan.txt
echo "hold $&hold_s" >> dropout_plan.txt
echo "window $&window_s" >> dropout_plan.txt
wrdata dropout_wave.txt v(vref) v(pg)
.endc

.end
