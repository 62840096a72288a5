buffer: reference buffer on the bandgap, loaded by the ladder and fifteen comparators
* ----------------------------------------------------------------------------
* buffer.sp   buffer stability, wake settling and offset
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice
.include cells/backuprailgauge.spice

* ---- Supplies ----
* The buffer has its own supply source, so its current is read apart from the
* core, the ladder and the comparators.
vsup   vdd    0      {vdd}
vsbuf  vddb   0      {vdd}

* ---- Bandgap ----
* The core and its start-up drive vin and ibias as in the top level. The
* transient starts from the operating point asleep, so the core has settled
* when the buffer wakes 2 us later.
xcore  vdd 0 vin pg pg ib bg_core
xstart vdd 0 vin pg bg_startup

* ---- Digital controls ----
* The DC value of en serves the operating points (awake). Each transient starts
* asleep and wakes at 2 us. fine follows the gain of efin, 0 for the fine range
* and 1 for the full range.
ven    ens    0      dc 0 pulse({vdd} 0 2u 2n 2n 1 2)
xien   ens    0 0 vdd vdd en    sky130_fd_sc_hd__inv_2
efin   fines  0      vdd 0 0
xifn   fines  0 0 vdd vdd fine  sky130_fd_sc_hd__inv_2
vclk   clks   0      {vdd}
xick   clks   0 0 vdd vdd clk   sky130_fd_sc_hd__inv_2

* ---- Buffer and ladder ----
xdut   vddb 0 en vin vtop fb ib vbn vbp ref_buf
xlad   vdd 0 vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

* ---- Comparators ----
vcm    cms    0      0.6
rsrc   cms    vcmp   100k
xbank  vdd 0 vcmp r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp clk
+      q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comp_bank

* ---- Wire load estimate ----
* block-to-block routes of the top level
cvref  vin    0      20f
cvtop  vtop   0      30f
cibias ib     0      10f

* ---- Tian probe ----
* The probe joins the buffer output vtop to its feedback input fb
vtian  fb        vtop   dc 0 ac 0
itian  0         vtop   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtop) v(fb) v(vin) i(vsbuf) i(vtian) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9)
+    v(r10) v(r11) v(r12) v(r13) v(r14) v(r15)
echo "wake 2.003e-6" > buffer_plan.txt
echo "clock 1e-6" >> buffer_plan.txt

* ---- Wake settling, fine range ----
* Every node is judged against its awake operating point up to the end, and
* vref returns from the wake with a time constant of about 20 us, so the run
* lasts 30 us past the wake. A 20 ns step limit moves the settling times by
* under 1 ns against a 2 ns one and runs eight times faster.
tran 20n 32u
wrdata buffer_wake_fine.txt v(vtop) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11)
+      v(r12) v(r13) v(r14) v(r15) v(vin)
meas tran ibuf_wake avg i(vsbuf) from=10u to=14u
meas tran ibuf_sleep avg i(vsbuf) from=1u to=1.9u
let buf_awake_ua = -ibuf_wake * 1e6
let buf_sleep_na = -ibuf_sleep * 1e9
echo "buf_awake_ua = $&buf_awake_ua"
echo "buf_sleep_na = $&buf_sleep_na"

* ---- Awake operating point, fine range ----
* The comparator inputs are gates and the clock is static, so the operating
* point is the state that the taps settle to.
op
wrdata buffer_op_fine.txt v(vtop) v(vin) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
+      v(r11) v(r12) v(r13) v(r14) v(r15)

* ---- Wake settling, full range ----
alter efin gain = 1
tran 20n 32u
wrdata buffer_wake_full.txt v(vtop) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11)
+      v(r12) v(r13) v(r14) v(r15) v(vin)

* ---- Awake operating point, full range, and offset ----
op
wrdata buffer_op.txt v(vtop) v(vin) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
+      v(r11) v(r12) v(r13) v(r14) v(r15)

* ---- Loop gain ----
* ngspice numbers the plots by its own count, so the voltage run's plot is kept
* by name.
alter vtian acmag = 1
alter itian acmag = 0
ac dec 40 10 1g
set voltage_plot = $curplot
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 10 1g
let re_lnk   = real({$voltage_plot}.v(vtop))
let im_lnk   = imag({$voltage_plot}.v(vtop))
let re_fb    = real({$voltage_plot}.v(fb))
let im_fb    = imag({$voltage_plot}.v(fb))
let re_itian = real(i(vtian))
let im_itian = imag(i(vtian))
wrdata buffer_ac.txt re_lnk im_lnk re_fb im_fb re_itian im_itian
.endc

.end
