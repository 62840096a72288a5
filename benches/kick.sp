kick comparator thresholds in the bank against a comparator alone
* ----------------------------------------------------------------------------
* kick.sp   kickback of the bank on the shared input
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice
.include cells/backuprailgauge.spice

* Comparator 4 (comp_p, tap 20) and then comparator 12 (comp_n, tap 28) are
* searched on the bank's vin while the other fourteen decide against their own
* taps. One comparator of each type alone, on its own source and a stiff tap,
* is searched alongside. Each strobe is a short transient from the operating
* point, as in a single conversion whose first strobe follows the settle
* cycles. The post script replays every search.

.options klu

* ---- Supply ------------------------------------------------------------------
vdd     vdd     0   {vdd}

* ---- Reference, buffer, ladder in the fine range -----------------------------
* The bandgap itself is the reference, so that ibias, and with it every
* comparator tail, follows the corner.
xcore   vdd 0 vref pg pg ibias bg_core
xstart  vdd 0 vref pg bg_startup
xbuf    vdd 0 vdd vref vtop vtop ibias vbn vbp ref_buf
xladder vdd 0 vtop vdd r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder
cvref   vref    0   20f
cvtop   vtop    0   30f
cibias  ibias   0   10f

* ---- Strobe, rising 50 ns into each transient, through kit buffers -----------
vck     ckin    0   pulse(0 {vdd} 50n 2n 2n 1u 2u)
xckb    ckin 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xcka    ckin 0 0 vdd vdd strobea sky130_fd_sc_hd__buf_2

* ---- Bank on the shared input ------------------------------------------------
vsb     sb      0   0.7
rsb     sb      vin 100k
xbank   vdd 0 vin r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp strobe
+       q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comp_bank

* ---- One of each type alone --------------------------------------------------
* The stiff taps are moved onto the bank's own taps before the search.
vtap    tapa    0   0.74
vtan    tapn    0   1.03
vsap    sap     0   0.74
vsan    san     0   1.03
rsap    sap     inap 100k
rsan    san     inan 100k
xap     vdd 0 inap tapa vbp strobea qap comp_p
xan     vdd 0 inan tapn vbn strobea qan comp_n

* ---- Loads of the ctrl inputs ------------------------------------------------
cq1   q1   0 5f
cq2   q2   0 5f
cq3   q3   0 5f
cq4   q4   0 5f
cq5   q5   0 5f
cq6   q6   0 5f
cq7   q7   0 5f
cq8   q8   0 5f
cq9   q9   0 5f
cq10  q10  0 5f
cq11  q11  0 5f
cq12  q12  0 5f
cq13  q13  0 5f
cq14  q14  0 5f
cq15  q15  0 5f
cqap  qap  0 5f
cqan  qan  0 5f

.save v(vdd) v(sb) v(vin) v(r4) v(r12) v(q4) v(q12) v(sap) v(san) v(qap) v(qan)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Search state ------------------------------------------------------------
* Every vector the loops use is made before the first analysis, so that it
* lives in the constant plot and outlasts each transient.
let span    = 64e-3
let strobes = 8
let lo_b    = 0 - span / 2
let hi_b    = span / 2
let lo_ap   = 0 - span / 2
let hi_ap   = span / 2
let lo_an   = 0 - span / 2
let hi_an   = span / 2
let tap_b   = 0
let tap_p   = 0
let tap_n   = 0
let count   = 1
let side    = 0
let q       = 0
let applied = 0
let high    = 0
let mid     = 0

* ---- Taps at rest ------------------------------------------------------------
op
let tap_p = v(r4)
let tap_n = v(r12)
alter vtap dc = $&tap_p
alter vtan dc = $&tap_n
echo "search $&span $&strobes" > kick_plan.txt
echo "tap_bp 4 $&tap_p" >> kick_plan.txt
echo "tap_bn 12 $&tap_n" >> kick_plan.txt
echo "tap_ap 1 $&tap_p" >> kick_plan.txt
echo "tap_an 1 $&tap_n" >> kick_plan.txt

* ---- Searches ----------------------------------------------------------------
* Comparator 4 is searched in the first eight strobes and comparator 12 in the
* next eight, and the two alone alongside comparator 4. The decisions here only
* steer the searches. gt avoids the '>' that ngspice would read as redirection,
* and the post script judges every output level.
let tap_b = tap_p
let side  = 0
repeat 2
  let lo_b = 0 - span / 2
  let hi_b = span / 2
  let count = 1
  repeat $&strobes
    let applied = tap_b + (lo_b + hi_b) / 2
    alter vsb dc = $&applied
    let applied = tap_p + (lo_ap + hi_ap) / 2
    alter vsap dc = $&applied
    let applied = tap_n + (lo_an + hi_an) / 2
    alter vsan dc = $&applied
    tran 5n 300n
    let applied = v(sb)[0]
    let q = (1 - side) * v(q4)[length(time) - 1] + side * v(q12)[length(time) - 1]
    if side eq 0
      echo "step_bp $&count 4 $&applied $&q" >> kick_plan.txt
    else
      echo "step_bn $&count 12 $&applied $&q" >> kick_plan.txt
    end
    let high = q gt v(vdd)[0] / 2
    let mid = (lo_b + hi_b) / 2
    let hi_b = high * mid + (1 - high) * hi_b
    let lo_b = high * lo_b + (1 - high) * mid
    if side eq 0
      let applied = v(sap)[0]
      let q = v(qap)[length(time) - 1]
      echo "step_ap $&count 1 $&applied $&q" >> kick_plan.txt
      let high = q gt v(vdd)[0] / 2
      let mid = (lo_ap + hi_ap) / 2
      let hi_ap = high * mid + (1 - high) * hi_ap
      let lo_ap = high * lo_ap + (1 - high) * mid
      let applied = v(san)[0]
      let q = v(qan)[length(time) - 1]
      echo "step_an $&count 1 $&applied $&q" >> kick_plan.txt
      let high = q gt v(vdd)[0] / 2
      let mid = (lo_an + hi_an) / 2
      let hi_an = high * mid + (1 - high) * hi_an
      let lo_an = high * lo_an + (1 - high) * mid
    end
    let count = count + 1
  end
  if side eq 0
    wrdata kick_wave_p.txt v(vin) v(sb) v(r4) v(r12)
  else
    wrdata kick_wave_n.txt v(vin) v(sb) v(r4) v(r12)
  end
  let tap_b = tap_n
  let side = 1
end
.endc
.end

