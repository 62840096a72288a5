offset comparator thresholds by successive approximation, 16 of each type
* ----------------------------------------------------------------------------
* offset.sp   comparator offset of both types, 16 draws each
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice

* Every instance is its own mismatch draw on its own 100 kOhm source. An
* operating point measures every tap, and the sources start on their taps.
* One transient then strobes every 2 us, because at 1 us the last kick still
* held the taps up to 0.5 mV off at the next strobe. It pauses 0.55 us after
* each strobe, where the control loop moves every source to the middle of its
* remaining interval about its tap, which halves 64 mV six times to 1 mV. The
* post script replays the search from the recorded outputs, and checks that
* every tap has come back from the last kick before the next strobe.

.options klu

* ---- Supply ------------------------------------------------------------------
vdd     vdd     0   {vdd}

* ---- Reference, buffer and two ladders in the fine range --------------------
* Two ladders on the one buffer give every tap its own comparator, as in the
* bank, with sixteen a ladder against the bank's fifteen. Two comparators on one
* tap would double the kickback that each decision sees there. The second
* ladder doubles the buffer's load to about 1.2 uA of its 5.1 uA tail, which
* lowers vtop by about 12 mV and moves no threshold against its own tap.
xcore   vdd 0 vref pg pg ibias bg_core
xstart  vdd 0 vref pg bg_startup
xen     vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf    vdd 0 en vref vtop vtop ibias vbn vbp ref_buf
xfine   vdd 0 0 vdd vdd fine sky130_fd_sc_hd__buf_1
xlada   vdd 0 vtop fine tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tn1 tn2 tn3 tn4 tn5 tn6 tn7 ladder
xladb   vdd 0 vtop fine tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tn9 tn10 tn11 tn12 tn13 tn14 tn15 ladder

* wire load estimate, as in the top level with two banks on the bias lines
cvref   vref    0   20f
cvtop   vtop    0   30f
cibias  ibias   0   10f
cen     en      0   20f
cfine   fine    0   30f
cvbn    vbn     0   80f
cvbp    vbp     vdd 80f

* ---- Strobe every 2 us from 0.5 us --------------------------------------------
vck     ckin    0   pulse(0 {vdd} 0.5u 2n 2n 0.5u 2u)
xckp    ckin 0 0 vdd vdd clkp sky130_fd_sc_hd__buf_4
xckn    ckin 0 0 vdd vdd clkn sky130_fd_sc_hd__buf_4
cclkp   clkp    0   60f
cclkn   clkn    0   60f

* ---- comp_p on taps 17 to 24 of each ladder ---------------------------------
* The sources are placed on their taps after the operating point.
vsp1   sp1   0   0.8
vsp2   sp2   0   0.8
vsp3   sp3   0   0.8
vsp4   sp4   0   0.8
vsp5   sp5   0   0.8
vsp6   sp6   0   0.8
vsp7   sp7   0   0.8
vsp8   sp8   0   0.8
vsp9   sp9   0   0.8
vsp10  sp10  0   0.8
vsp11  sp11  0   0.8
vsp12  sp12  0   0.8
vsp13  sp13  0   0.8
vsp14  sp14  0   0.8
vsp15  sp15  0   0.8
vsp16  sp16  0   0.8
rsp1   sp1   inp1   100k
rsp2   sp2   inp2   100k
rsp3   sp3   inp3   100k
rsp4   sp4   inp4   100k
rsp5   sp5   inp5   100k
rsp6   sp6   inp6   100k
rsp7   sp7   inp7   100k
rsp8   sp8   inp8   100k
rsp9   sp9   inp9   100k
rsp10  sp10  inp10  100k
rsp11  sp11  inp11  100k
rsp12  sp12  inp12  100k
rsp13  sp13  inp13  100k
rsp14  sp14  inp14  100k
rsp15  sp15  inp15  100k
rsp16  sp16  inp16  100k
xp1    vdd 0 inp1   tp1   vbp clkp qp1   comp_p
xp2    vdd 0 inp2   tp2   vbp clkp qp2   comp_p
xp3    vdd 0 inp3   tp3   vbp clkp qp3   comp_p
xp4    vdd 0 inp4   tp4   vbp clkp qp4   comp_p
xp5    vdd 0 inp5   tp5   vbp clkp qp5   comp_p
xp6    vdd 0 inp6   tp6   vbp clkp qp6   comp_p
xp7    vdd 0 inp7   tp7   vbp clkp qp7   comp_p
xp8    vdd 0 inp8   tp8   vbp clkp qp8   comp_p
xp9    vdd 0 inp9   tp9   vbp clkp qp9   comp_p
xp10   vdd 0 inp10  tp10  vbp clkp qp10  comp_p
xp11   vdd 0 inp11  tp11  vbp clkp qp11  comp_p
xp12   vdd 0 inp12  tp12  vbp clkp qp12  comp_p
xp13   vdd 0 inp13  tp13  vbp clkp qp13  comp_p
xp14   vdd 0 inp14  tp14  vbp clkp qp14  comp_p
xp15   vdd 0 inp15  tp15  vbp clkp qp15  comp_p
xp16   vdd 0 inp16  tp16  vbp clkp qp16  comp_p

* ---- comp_n on taps 25 to 31 of each ladder, and 25 and 26 once more --------
vsn1   sn1   0   1.07
vsn2   sn2   0   1.07
vsn3   sn3   0   1.07
vsn4   sn4   0   1.07
vsn5   sn5   0   1.07
vsn6   sn6   0   1.07
vsn7   sn7   0   1.07
vsn8   sn8   0   1.07
vsn9   sn9   0   1.07
vsn10  sn10  0   1.07
vsn11  sn11  0   1.07
vsn12  sn12  0   1.07
vsn13  sn13  0   1.07
vsn14  sn14  0   1.07
vsn15  sn15  0   1.07
vsn16  sn16  0   1.07
rsn1   sn1   inn1   100k
rsn2   sn2   inn2   100k
rsn3   sn3   inn3   100k
rsn4   sn4   inn4   100k
rsn5   sn5   inn5   100k
rsn6   sn6   inn6   100k
rsn7   sn7   inn7   100k
rsn8   sn8   inn8   100k
rsn9   sn9   inn9   100k
rsn10  sn10  inn10  100k
rsn11  sn11  inn11  100k
rsn12  sn12  inn12  100k
rsn13  sn13  inn13  100k
rsn14  sn14  inn14  100k
rsn15  sn15  inn15  100k
rsn16  sn16  inn16  100k
xn1    vdd 0 inn1   tn1   vbn clkn qn1   comp_n
xn2    vdd 0 inn2   tn2   vbn clkn qn2   comp_n
xn3    vdd 0 inn3   tn3   vbn clkn qn3   comp_n
xn4    vdd 0 inn4   tn4   vbn clkn qn4   comp_n
xn5    vdd 0 inn5   tn5   vbn clkn qn5   comp_n
xn6    vdd 0 inn6   tn6   vbn clkn qn6   comp_n
xn7    vdd 0 inn7   tn7   vbn clkn qn7   comp_n
xn8    vdd 0 inn8   tn1   vbn clkn qn8   comp_n
xn9    vdd 0 inn9   tn9   vbn clkn qn9   comp_n
xn10   vdd 0 inn10  tn10  vbn clkn qn10  comp_n
xn11   vdd 0 inn11  tn11  vbn clkn qn11  comp_n
xn12   vdd 0 inn12  tn12  vbn clkn qn12  comp_n
xn13   vdd 0 inn13  tn13  vbn clkn qn13  comp_n
xn14   vdd 0 inn14  tn14  vbn clkn qn14  comp_n
xn15   vdd 0 inn15  tn15  vbn clkn qn15  comp_n
xn16   vdd 0 inn16  tn10  vbn clkn qn16  comp_n

* ---- Loads of the ctrl inputs ------------------------------------------------
cqp1   qp1   0 5f
cqp2   qp2   0 5f
cqp3   qp3   0 5f
cqp4   qp4   0 5f
cqp5   qp5   0 5f
cqp6   qp6   0 5f
cqp7   qp7   0 5f
cqp8   qp8   0 5f
cqp9   qp9   0 5f
cqp10  qp10  0 5f
cqp11  qp11  0 5f
cqp12  qp12  0 5f
cqp13  qp13  0 5f
cqp14  qp14  0 5f
cqp15  qp15  0 5f
cqp16  qp16  0 5f
cqn1   qn1   0 5f
cqn2   qn2   0 5f
cqn3   qn3   0 5f
cqn4   qn4   0 5f
cqn5   qn5   0 5f
cqn6   qn6   0 5f
cqn7   qn7   0 5f
cqn8   qn8   0 5f
cqn9   qn9   0 5f
cqn10  qn10  0 5f
cqn11  qn11  0 5f
cqn12  qn12  0 5f
cqn13  qn13  0 5f
cqn14  qn14  0 5f
cqn15  qn15  0 5f
cqn16  qn16  0 5f

.save v(vdd) v(vtop) v(vbn) v(vbp) v(sp1) v(sp2) v(sp3) v(sp4) v(sp5) v(sp6) v(sp7) v(sp8) v(sp9) v(sp10) v(sp11)
+     v(sp12) v(sp13) v(sp14) v(sp15) v(sp16) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) v(sn8)
+     v(sn9) v(sn10) v(sn11) v(sn12) v(sn13) v(sn14) v(sn15) v(sn16) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5)
+     v(qp6) v(qp7) v(qp8) v(qp9) v(qp10) v(qp11) v(qp12) v(qp13) v(qp14) v(qp15) v(qp16) v(qn1) v(qn2)
+     v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14) v(qn15)
+     v(qn16) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13)
+     v(tn14) v(tn15) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11)
+     v(tp12) v(tp13) v(tp14) v(tp15) v(tp16)

.control
set num_threads=1

* ---- Search state ------------------------------------------------------------
* Every vector the loops use is made before the first analysis, so that it
* lives in the constant plot and outlasts each analysis. Intervals are held
* relative to the tap, and the first strobe is at the tap itself.
let span    = 64e-3
let strobes = 6
let period  = 2e-6
let step    = 50e-9
let lo_p    = vector(16) * 0 - span / 2
let hi_p    = vector(16) * 0 + span / 2
let lo_n    = vector(16) * 0 - span / 2
let hi_n    = vector(16) * 0 + span / 2
let tap_p   = vector(16)
let tap_n   = vector(16)
let strobe  = 1
let k       = 1
let j       = 0
let q       = 0
let vin     = 0
let high    = 0
let mid     = 0
let when    = 0
let last    = 0

* ---- Taps at rest ------------------------------------------------------------
* comp_n 8 shares tap 25 of the first ladder and comp_n 16 tap 26 of the second.
op
let vin = v(vtop)
echo "search $&span $&strobes" > offset_plan.txt
echo "strobe 0.5e-6 $&period" >> offset_plan.txt
echo "vtop $&vin" >> offset_plan.txt
let vin = v(vdd) - v(vbp)
let mid = v(vbn)
echo "bias $&mid $&vin" >> offset_plan.txt
let k = 1
repeat 16
  let j = k - 1
  let tap_p[$&j] = v(tp$&k)
  if k eq 8
    let tap_n[$&j] = v(tn1)
  else
    if k eq 16
      let tap_n[$&j] = v(tn10)
    else
      let tap_n[$&j] = v(tn$&k)
    end
  end
  let vin = tap_p[$&j]
  echo "tap_p $&k $&vin" >> offset_plan.txt
  alter vsp$&k dc = $&vin
  let vin = tap_n[$&j]
  echo "tap_n $&k $&vin" >> offset_plan.txt
  alter vsn$&k dc = $&vin
  let k = k + 1
end

* ---- Successive approximation ------------------------------------------------
* The decision here only steers the search. Its gt avoids the '>' that ngspice
* would read as redirection, and the post script judges every output level.
* A stop on time reached with eq can be missed by a rounding, so each pause is
* a ge condition, deleted once met.
let when = 0.5e-6 + 0.55e-6
stop when time ge $&when
let last = (strobes - 1) * period + 1.05e-6
tran $&step $&last 0 $&step
let strobe = 1
repeat $&strobes
  let last = length(time) - 1
  let when = time[$&last]
  echo "pause $&strobe $&when" >> offset_plan.txt
  let k = 1
  repeat 16
    let j = k - 1
    let vin = v(sp$&k)[$&last]
    let q = v(qp$&k)[$&last]
    echo "step_p $&strobe $&k $&vin $&q" >> offset_plan.txt
    let high = q gt v(vdd)[0] / 2
    let mid = (lo_p[$&j] + hi_p[$&j]) / 2
    let hi_p[$&j] = high * mid + (1 - high) * hi_p[$&j]
    let lo_p[$&j] = high * lo_p[$&j] + (1 - high) * mid
    let vin = v(sn$&k)[$&last]
    let q = v(qn$&k)[$&last]
    echo "step_n $&strobe $&k $&vin $&q" >> offset_plan.txt
    let high = q gt v(vdd)[0] / 2
    let mid = (lo_n[$&j] + hi_n[$&j]) / 2
    let hi_n[$&j] = high * mid + (1 - high) * hi_n[$&j]
    let lo_n[$&j] = high * lo_n[$&j] + (1 - high) * mid
    let k = k + 1
  end
  if strobe lt strobes
    let k = 1
    repeat 16
      let j = k - 1
      let vin = tap_p[$&j] + (lo_p[$&j] + hi_p[$&j]) / 2
      alter vsp$&k dc = $&vin
      let vin = tap_n[$&j] + (lo_n[$&j] + hi_n[$&j]) / 2
      alter vsn$&k dc = $&vin
      let k = k + 1
    end
    delete all
    let when = when + period
    stop when time ge $&when
    resume
  end
  let strobe = strobe + 1
end

* ---- Taps through the search -------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata offset_taps.txt v(vtop) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10)
+ v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)
.endc
.end
