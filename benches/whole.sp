whole converter, sleep current and three conversions from sleep
* ----------------------------------------------------------------------------
* whole.sp   whole converter from sleep, currents and codes
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice
.include cells/backuprailgauge.spice
* The routed control with its kit cells as extracted from their layouts
* (junction areas, in-cell wiring) and each routed net's capacitance.
.include build/logic/ctrl_drawn.spice

* ---- Stimulus plan -----------------------------------------------------------
* The first run holds the converter awake in cont to measure vtop. The second
* places vin at code centres from that vtop (full-range code 5, fine code 10,
* full-range code 5 again). en rises 20 ns after a rising edge of clk for the
* first two conversions. For the third it rises 470 ns after one, 30 ns before
* the falling edge that samples it, the phase that gives the shortest window
* from en to sleep and so the highest average current. The third starts ten
* microseconds after the second's busy falls, when the taps and bias lines
* have long discharged.
.param cal       = 1
.param vtop_cal  = 1.18
.param code_one  = 5
.param code_two  = 10
.param vin_one   = {vtop_cal * (code_one + 0.5) / 16}
.param vin_two   = {vtop_cal / 2 + vtop_cal * (code_two + 0.5) / 32}
.param en_one    = {cal > 0.5 ? 2.02u : 25.02u}
.param en_two    = {cal > 0.5 ? 60u : 38.02u}
.param en_three  = {cal > 0.5 ? 80u : 55.47u}

* KLU is twice as fast here. Keep reltol at 1e-4: at 1e-3 the steps across
* clock edges grow to 0.5 ns and the kit flops capture wrongly.
.options klu

* ---- Supplies ----------------------------------------------------------------
* The DUT's supply is measured alone, the bench drivers and loads have their own.
vdd     vdd     0   {vdd}
vbench  vdrv    0   {vdd}

* ---- Clock, 1 MHz, rising edges on whole microseconds ------------------------
vclk    clk_src 0   pulse(0 {vdd} 0 2n 2n 498n 1u)
xclk    clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* ---- Digital inputs through kit buffers ---------------------------------------
vrst    rst_src 0   pwl(0 0 1.3u 0 1.302u {vdd})
xrst    rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
ven     en_src  0   pwl(0 0 {en_one} 0 {en_one + 2n} {vdd} {en_one + 5u} {vdd} {en_one + 5.002u} 0
+                       {en_two} 0 {en_two + 2n} {vdd} {en_two + 5u} {vdd} {en_two + 5.002u} 0
+                       {en_three} 0 {en_three + 2n} {vdd} {en_three + 5u} {vdd} {en_three + 5.002u} 0)
xen     en_src  0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vrange  range_src 0 pwl(0 0 37u 0 37.002u {vdd} 50u {vdd} 50.002u 0)
xrange  range_src 0 0 vdrv vdrv range sky130_fd_sc_hd__buf_2
vcont   cont_src 0  {cal * vdd}
xcont   cont_src 0 0 vdrv vdrv cont sky130_fd_sc_hd__buf_2

* ---- Rail divider, a 100 kOhm source -----------------------------------------
vrail   rail    0   pwl(0 {vin_one} 37.5u {vin_one} 37.51u {vin_two} 50.5u {vin_two} 50.51u {vin_one})
rsource rail    vin 100k

* ---- Converter ---------------------------------------------------------------
xdut    vdd 0 vin clk rst_n en range cont code0 code1 code2 code3 range_q valid busy backuprailgauge

* ---- Output loads, 20 fF of wiring and one kit inverter each ------------------
xl0     code0   0 0 vdrv vdrv nc0 sky130_fd_sc_hd__inv_1
xl1     code1   0 0 vdrv vdrv nc1 sky130_fd_sc_hd__inv_1
xl2     code2   0 0 vdrv vdrv nc2 sky130_fd_sc_hd__inv_1
xl3     code3   0 0 vdrv vdrv nc3 sky130_fd_sc_hd__inv_1
xl4     range_q 0 0 vdrv vdrv nc4 sky130_fd_sc_hd__inv_1
xl5     valid   0 0 vdrv vdrv nc5 sky130_fd_sc_hd__inv_1
xl6     busy    0 0 vdrv vdrv nc6 sky130_fd_sc_hd__inv_1
cl0     code0   0 20f
cl1     code1   0 20f
cl2     code2   0 20f
cl3     code3   0 20f
cl4     range_q 0 20f
cl5     valid   0 20f
cl6     busy    0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(en) v(xdut.wake) v(xdut.strobe) v(vin) v(xdut.vref) v(xdut.vtop) v(valid) v(busy) v(range_q) v(code0) v(code1) v(code2) v(code3)

* ---- Calibration: vtop awake ---------------------------------------------------
tran 20n 12u
meas tran vtop_awake avg v(xdut.vtop) from=10u to=12u
set vtop_measured = $&vtop_awake
let vtop_mv = vtop_awake * 1000
echo "vtop_mv = $&vtop_mv"

* ---- Main run ------------------------------------------------------------------
alterparam cal = 0
alterparam vtop_cal = $vtop_measured
reset
tran 20n 65u
let isup = -i(vdd)
echo "vtop $vtop_measured" > whole_plan.txt
echo "sleep 5e-6 25e-6" >> whole_plan.txt
echo "conversion 0 5" >> whole_plan.txt
echo "conversion 1 10" >> whole_plan.txt
echo "conversion 0 5" >> whole_plan.txt
echo "late 2" >> whole_plan.txt
wrdata whole_wave.txt isup v(en) v(xdut.wake) v(xdut.strobe) v(vin) v(xdut.vref) v(valid) v(busy) v(range_q) v(code0) v(code1) v(code2) v(code3)
.endc

.end
