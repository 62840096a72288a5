latch comparator decisions on the ladder's taps in both ranges
* ----------------------------------------------------------------------------
* latch.sp   comparator decisions, hold, offset and current
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice

* One chain as in the converter drives a full bank of fifteen comparators, and
* fine switches the ladder between the ranges halfway, so that every tap is
* loaded by its own comparator and the taps settle as they do after a range
* change. Comparators 1 and 9 are judged in the full range (taps 2 and 18),
* and 8 and 15 in the fine range (taps 24 and 31), each on its own 100 kOhm
* source and supply. Two operating points, awake in each range, measure those
* taps, and every input is placed against them. One transient from the
* full-range operating point pauses wherever an input, fine or the clock gate
* changes, and ends asleep for the asleep current.

.options klu

* ---- Supplies ----------------------------------------------------------------
* The judged comparators have their own, for their currents.
vdd     vdd     0   {vdd}
vsup1   vdd1    0   {vdd}
vsup8   vdd8    0   {vdd}
vsup9   vdd9    0   {vdd}
vsup15  vdd15   0   {vdd}

* ---- Enable and range through kit buffers ------------------------------------
* Both sources are stepped by the control loop, awake for the operating points.
ven     ensrc   0   {vdd}
vfine   finesrc 0   0
xen     ensrc   0 0 vdd vdd en   sky130_fd_sc_hd__buf_1
xfine   finesrc 0 0 vdd vdd fine sky130_fd_sc_hd__buf_1

* ---- Reference, buffer and ladder --------------------------------------------
xcore   vdd 0 vref pg pg ibias bg_core
xstart  vdd 0 vref pg bg_startup
xbuf    vdd 0 en vref vtop vtop ibias vbn vbp ref_buf
xladder vdd 0 vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

* wire load estimate, as in the top level and the bank
cvref   vref    0   20f
cvtop   vtop    0   30f
cibias  ibias   0   10f
cen     en      0   20f
cfine   fine    0   30f
cvbn    vbn     0   40f
cvbp    vbp     vdd 40f

* ---- Strobe, high from 0.5 us for 0.5 us in every 1 us, gated ----------------
vck     ckin    0   pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vckon   ckon    0   {vdd}
xck     ckin ckon 0 0 vdd vdd clk sky130_fd_sc_hd__and2_4
cclk    clk     0   60f

* ---- Judged comparators on their own sources ---------------------------------
vin1    sin1    0   0
vin8    sin8    0   dc 0 ac 1
vin9    sin9    0   0
vin15   sin15   0   dc 0 ac 1
rin1    sin1    in1     100k
rin8    sin8    in8     100k
rin9    sin9    in9     100k
rin15   sin15   in15    100k
xc1     vdd1  0 in1  r1  vbp clk q1  comp_p
xc8     vdd8  0 in8  r8  vbp clk q8  comp_p
xc9     vdd9  0 in9  r9  vbn clk q9  comp_n
xc15    vdd15 0 in15 r15 vbn clk q15 comp_n

* ---- The rest of the bank on a shared input ----------------------------------
vsb     sb      0   0.6
rsb     sb      vin     100k
cvin    vin     0   60f
xc2     vdd 0 vin r2  vbp clk q2  comp_p
xc3     vdd 0 vin r3  vbp clk q3  comp_p
xc4     vdd 0 vin r4  vbp clk q4  comp_p
xc5     vdd 0 vin r5  vbp clk q5  comp_p
xc6     vdd 0 vin r6  vbp clk q6  comp_p
xc7     vdd 0 vin r7  vbp clk q7  comp_p
xc10    vdd 0 vin r10 vbn clk q10 comp_n
xc11    vdd 0 vin r11 vbn clk q11 comp_n
xc12    vdd 0 vin r12 vbn clk q12 comp_n
xc13    vdd 0 vin r13 vbn clk q13 comp_n
xc14    vdd 0 vin r14 vbn clk q14 comp_n

* ---- Loads of the ctrl inputs ------------------------------------------------
cq1     q1      0   5f
cq2     q2      0   5f
cq3     q3      0   5f
cq4     q4      0   5f
cq5     q5      0   5f
cq6     q6      0   5f
cq7     q7      0   5f
cq8     q8      0   5f
cq9     q9      0   5f
cq10    q10     0   5f
cq11    q11     0   5f
cq12    q12     0   5f
cq13    q13     0   5f
cq14    q14     0   5f
cq15    q15     0   5f

.save v(vdd) v(vtop) v(vbn) v(vbp) v(r1) v(r8) v(r9) v(r15) v(sin1) v(sin8) v(sin9) v(sin15)
+     v(q1) v(q8) v(q9) v(q15) i(vin8) i(vin15) i(vsup8) i(vsup15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Loop state --------------------------------------------------------------
* Every vector the loops use is made before the first analysis, so that it
* lives in the constant plot and outlasts each analysis.
let supply  = 0
let tap1    = 0
let tap8    = 0
let tap9    = 0
let tap15   = 0
let vin     = 0
let when    = 0
let last    = 0
let q       = 0
let high    = 0
let mid     = 0
let expect  = 0
let k       = 0
let strobe  = 1
let span    = 16e-3
let strobes = 4
let lo_p    = 0 - span / 2
let hi_p    = span / 2
let lo_n    = 0 - span / 2
let hi_n    = span / 2
let steps   = vector(4)
let steps[0] = 0.5
let steps[1] = -0.01
let steps[2] = -0.5
let steps[3] = 0.01

* ---- Taps awake, full range --------------------------------------------------
op
let supply = v(vdd)
let tap1 = v(r1)
let tap9 = v(r9)
echo "tap 1 $&tap1" > latch_plan.txt
echo "tap 9 $&tap9" >> latch_plan.txt
let vin = v(vtop)
echo "vtop_full $&vin" >> latch_plan.txt
let vin = v(vdd) - v(vbp)
let mid = v(vbn)
echo "bias $&mid $&vin" >> latch_plan.txt

* ---- Taps awake, fine range --------------------------------------------------
alter vfine dc = $&supply
op
let tap8 = v(r8)
let tap15 = v(r15)
echo "tap 8 $&tap8" >> latch_plan.txt
echo "tap 15 $&tap15" >> latch_plan.txt
let vin = v(vtop)
echo "vtop_fine $&vin" >> latch_plan.txt

* ---- Input capacitance, awake with the strobe low ----------------------------
* Seen by the 100 kOhm source at the vin pin with the input on its tap.
alter vin8 dc = $&tap8
alter vin15 dc = $&tap15
ac lin 1 100k 100k
let cin_p_ff = imag(-i(vin8))/(2*pi*100e3)*1e15
let cin_n_ff = imag(-i(vin15))/(2*pi*100e3)*1e15
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"

* ---- Full range, every input 0.5 V below its tap -----------------------------
alter vfine dc = 0
let vin = tap1 - 0.5
alter vin1 dc = $&vin
let vin = tap8 - 0.5
alter vin8 dc = $&vin
let vin = tap9 - 0.5
alter vin9 dc = $&vin
let vin = tap15 - 0.5
alter vin15 dc = $&vin
echo "strobe 0.5e-6 1e-6" >> latch_plan.txt
echo "check 1.0e-6 1.4e-6 2.0e-6 2.4e-6" >> latch_plan.txt
echo "search $&span $&strobes" >> latch_plan.txt
echo "tap_p 8 $&tap8" >> latch_plan.txt
echo "tap_n 15 $&tap15" >> latch_plan.txt

* ---- Comparators 1 and 9 from 1.05 us ----------------------------------------
* A first strobe resolves the latches that the operating point left balanced.
* A stop on time reached with eq can be missed by a rounding, so each pause is
* a ge condition, deleted once met.
let when = 1.05e-6
stop when time ge $&when
tran 2n 29.05u 0 50n
let k = 0
repeat 4
  let last = length(time) - 1
  let vin = time[$&last]
  let expect = steps[$&k] gt 0
  let mid = steps[$&k]
  echo "vector_1 $&vin $&expect $&mid" >> latch_plan.txt
  echo "vector_9 $&vin $&expect $&mid" >> latch_plan.txt
  let vin = tap1 + steps[$&k]
  alter vin1 dc = $&vin
  let vin = tap9 + steps[$&k]
  alter vin9 dc = $&vin
  let when = when + 2e-6
  delete all
  stop when time ge $&when
  resume
  let k = k + 1
end

* ---- Range change at 9.05 us, comparators 8 and 15 from 12.05 us ------------
* The clock is gated off while the taps settle, as in a conversion.
alter vfine dc = $&supply
alter vckon dc = 0
let when = when + 3e-6
delete all
stop when time ge $&when
resume
alter vckon dc = $&supply
let k = 0
repeat 4
  let last = length(time) - 1
  let vin = time[$&last]
  let expect = steps[$&k] gt 0
  let mid = steps[$&k]
  echo "vector_8 $&vin $&expect $&mid" >> latch_plan.txt
  echo "vector_15 $&vin $&expect $&mid" >> latch_plan.txt
  let vin = tap8 + steps[$&k]
  alter vin8 dc = $&vin
  let vin = tap15 + steps[$&k]
  alter vin15 dc = $&vin
  let when = when + 2e-6
  delete all
  stop when time ge $&when
  resume
  let k = k + 1
end

* ---- Offset of comparators 8 and 15 by successive approximation --------------
* Strobes from 20.5 us, each input moved to the middle of what is left 0.55 us
* after a strobe, which halves 16 mV four times to 1 mV. The decision here only
* steers the search. Its gt avoids the '>' that ngspice would read as
* redirection, and the post script judges every output level.
alter vin8 dc = $&tap8
alter vin15 dc = $&tap15
let strobe = 1
repeat $&strobes
  let when = when + 1e-6
  delete all
  stop when time ge $&when
  resume
  let last = length(time) - 1
  let vin = v(sin8)[$&last]
  let q = v(q8)[$&last]
  echo "step_p $&strobe 8 $&vin $&q" >> latch_plan.txt
  let high = q gt supply / 2
  let mid = (lo_p + hi_p) / 2
  let hi_p = high * mid + (1 - high) * hi_p
  let lo_p = high * lo_p + (1 - high) * mid
  let vin = v(sin15)[$&last]
  let q = v(q15)[$&last]
  echo "step_n $&strobe 15 $&vin $&q" >> latch_plan.txt
  let high = q gt supply / 2
  let mid = (lo_n + hi_n) / 2
  let hi_n = high * mid + (1 - high) * hi_n
  let lo_n = high * lo_n + (1 - high) * mid
  let vin = tap8 + (lo_p + hi_p) / 2
  alter vin8 dc = $&vin
  let vin = tap15 + (lo_n + hi_n) / 2
  alter vin15 dc = $&vin
  let strobe = strobe + 1
end

* ---- Decision time 1 mV over the threshold found -----------------------------
* 3 mV under it first, so that q rises at the last strobe.
let vin = tap8 + (lo_p + hi_p) / 2 - 3e-3
alter vin8 dc = $&vin
let vin = tap15 + (lo_n + hi_n) / 2 - 3e-3
alter vin15 dc = $&vin
let when = when + 1e-6
delete all
stop when time ge $&when
resume
let vin = tap8 + (lo_p + hi_p) / 2 + 1e-3
alter vin8 dc = $&vin
let vin = tap15 + (lo_n + hi_n) / 2 + 1e-3
alter vin15 dc = $&vin
let vin = when + 0.45e-6
echo "decide $&vin" >> latch_plan.txt

* ---- Asleep from 26.05 us, clock gated off -----------------------------------
let when = when + 1e-6
delete all
stop when time ge $&when
resume
alter vckon dc = 0
alter ven dc = 0
delete all
resume

wrdata latch_wave.txt v(q1) v(q8) v(q9) v(q15) v(r1) v(r8) v(r9) v(r15) v(vtop)

* ---- Supply current in reset, awake at 1 MHz and asleep ----------------------
meas tran irsp avg i(vsup8) from=15.05u to=15.45u
meas tran irsn avg i(vsup15) from=15.05u to=15.45u
meas tran iawp avg i(vsup8) from=15u to=16u
meas tran iawn avg i(vsup15) from=15u to=16u
meas tran islp avg i(vsup8) from=28u to=29u
meas tran isln avg i(vsup15) from=28u to=29u
let i_reset_p_na = -irsp*1e9
let i_reset_n_na = -irsn*1e9
let i_awake_p_ua = -iawp*1e6
let i_awake_n_ua = -iawn*1e6
let i_sleep_p_na = -islp*1e9
let i_sleep_n_na = -isln*1e9
echo "i_reset_p_na = $&i_reset_p_na"
echo "i_reset_n_na = $&i_reset_n_na"
echo "i_awake_p_ua = $&i_awake_p_ua"
echo "i_awake_n_ua = $&i_awake_n_ua"
echo "i_sleep_p_na = $&i_sleep_p_na"
echo "i_sleep_n_na = $&i_sleep_n_na"
.endc
.end
