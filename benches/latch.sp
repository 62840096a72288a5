latch comparator testbench
* ----------------------------------------------------------------------------
* latch.sp   comparator decisions, hold, offset and current
* ----------------------------------------------------------------------------
.include cells/comp_p.spice
.include cells/comp_n.spice

* ---- Taps under test ------------------------------------------------------
.param vrp1 = 0.075
.param vrp2 = 0.90
.param vrn1 = 0.675
.param vrn2 = 1.15

* ---- Supplies, one for each comparator -----------------------------------
vdd     vdd     0 {vdd}
vsupp1  vddp1   0 {vdd}
vsupp2  vddp2   0 {vdd}
vsupn1  vddn1   0 {vdd}
vsupn2  vddn2   0 {vdd}
vsupps  vddps   0 {vdd}
vsupns  vddns   0 {vdd}

* ---- Tail bias lines as the buffer makes them ----------------------------
ibp     vbp     0   300n
xbp     vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibn     vdd     vbn 300n
xbn     vbn vbn 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Strobe, high from 0.5 us in every 1 us ------------------------------
vck     ckin    0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
xck     ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xckoff  vdd  0 0 vdd vdd clkoff sky130_fd_sc_hd__inv_2

* ---- Inputs through the 100 kOhm divider source --------------------------
* Four 3 us vectors from 1 us (vref +0.5 V, -10 mV, -0.5 V, +10 mV), then a
* 1 mV/us ramp from vref - 20 mV at 15 us for the offset.
vinp1   sinp1 0 pwl(0 {vrp1-0.5} 1u {vrp1-0.5} 1.002u {vrp1+0.5} 4u {vrp1+0.5} 4.002u {vrp1-0.01}
+                   7u {vrp1-0.01} 7.002u {vrp1-0.5} 10u {vrp1-0.5} 10.002u {vrp1+0.01})
vinp2   sinp2 0 pwl(0 {vrp2-0.5} 1u {vrp2-0.5} 1.002u {vrp2+0.5} 4u {vrp2+0.5} 4.002u {vrp2-0.01}
+                   7u {vrp2-0.01} 7.002u {vrp2-0.5} 10u {vrp2-0.5} 10.002u {vrp2+0.01} 13.6u {vrp2+0.01} 13.602u {vrp2-0.02}
+                   15u {vrp2-0.02} 55u {vrp2+0.02})
vinn1   sinn1 0 pwl(0 {vrn1-0.5} 1u {vrn1-0.5} 1.002u {vrn1+0.5} 4u {vrn1+0.5} 4.002u {vrn1-0.01}
+                   7u {vrn1-0.01} 7.002u {vrn1-0.5} 10u {vrn1-0.5} 10.002u {vrn1+0.01})
vinn2   sinn2 0 pwl(0 {vrn2-0.5} 1u {vrn2-0.5} 1.002u {vrn2+0.5} 4u {vrn2+0.5} 4.002u {vrn2-0.01}
+                   7u {vrn2-0.01} 7.002u {vrn2-0.5} 10u {vrn2-0.5} 10.002u {vrn2+0.01} 13.6u {vrn2+0.01} 13.602u {vrn2-0.02}
+                   15u {vrn2-0.02} 55u {vrn2+0.02})
rinp1   sinp1 inp1 100k
rinp2   sinp2 inp2 100k
rinn1   sinn1 inn1 100k
rinn2   sinn2 inn2 100k

vrefp1  refp1 0 {vrp1}
vrefp2  refp2 0 dc {vrp2} ac 1
vrefn1  refn1 0 {vrn1}
vrefn2  refn2 0 dc {vrn2} ac 1

* ---- Comparators awake ---------------------------------------------------
xp1     vddp1 0 inp1 refp1 vbp clk qp1 comp_p
xp2     vddp2 0 inp2 refp2 vbp clk qp2 comp_p
xn1     vddn1 0 inn1 refn1 vbn clk qn1 comp_n
xn2     vddn2 0 inn2 refn2 vbn clk qn2 comp_n

* ---- Comparators asleep, tails parked and strobe low ---------------------
vinps   inps 0 0.6
vinns   inns 0 0.6
xps     vddps 0 inps 0 vdd clkoff qps comp_p
xns     vddns 0 inns 0 0   clkoff qns comp_n

* ---- Loads of the ctrl inputs --------------------------------------------
cqp1    qp1 0 5f
cqp2    qp2 0 5f
cqn1    qn1 0 5f
cqn2    qn2 0 5f

.save i(vrefp2) i(vrefn2) v(vdd) v(clk) v(qp1) v(qp2) v(qn1) v(qn2) v(inp2) v(inn2) v(refp2) v(refn2)
+     i(vsupp2) i(vsupn2) i(vsupps) i(vsupns)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Input capacitance, awake with the strobe low ------------------------
ac lin 1 100k 100k
let cin_p_ff = imag(-i(vrefp2))/(2*pi*100e3)*1e15
let cin_n_ff = imag(-i(vrefn2))/(2*pi*100e3)*1e15
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"

tran 2n 56u 0 5n

* ---- Decisions, hold and offset ------------------------------------------
* Plan lines: each vector's start and expected q, the check instants after a
* start, the offset ramp's start and rise per strobe, and the strobe's first
* rising edge and period.
echo "vector 1e-6 1" > latch_plan.txt
echo "vector 4e-6 0" >> latch_plan.txt
echo "vector 7e-6 0" >> latch_plan.txt
echo "vector 10e-6 1" >> latch_plan.txt
echo "check 2.05e-6 2.45e-6 3.05e-6 3.45e-6" >> latch_plan.txt
echo "ramp 15e-6 1e-3" >> latch_plan.txt
echo "strobe 0.5e-6 1e-6" >> latch_plan.txt
wrdata latch_wave.txt v(qp1) v(qp2) v(qn1) v(qn2) v(inp2) v(inn2) v(refp2) v(refn2)

* ---- Supply current, awake at 1 MHz and asleep ---------------------------
meas tran iawp avg i(vsupp2) from=11u to=12u
meas tran iawn avg i(vsupn2) from=11u to=12u
meas tran islp avg i(vsupps) from=5u to=13u
meas tran isln avg i(vsupns) from=5u to=13u
let i_awake_p_ua = -iawp*1e6
let i_awake_n_ua = -iawn*1e6
let i_sleep_p_na = -islp*1e9
let i_sleep_n_na = -isln*1e9
echo "i_awake_p_ua = $&i_awake_p_ua"
echo "i_awake_n_ua = $&i_awake_n_ua"
echo "i_sleep_p_na = $&i_sleep_p_na"
echo "i_sleep_n_na = $&i_sleep_n_na"
.endc
.end
