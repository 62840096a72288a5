offset comparator thresholds by successive approximation, 16 of each type
* ----------------------------------------------------------------------------
* offset.sp   comparator offset of both types, 16 draws each
* ----------------------------------------------------------------------------
.include cells/comp_p.spice
.include cells/comp_n.spice

* Every instance is its own mismatch draw on its own 100 kOhm source. Each
* strobe is a short transient from the operating point. Between strobes the
* control loop moves every source to the middle of its remaining interval,
* which halves 64 mV six times to 1 mV. The post script replays the search
* from the recorded outputs.
.param vtop = 1.18

.options klu

* ---- Supply ------------------------------------------------------------------
vdd     vdd     0   {vdd}

* ---- Tail bias lines as the buffer makes them, one a group of eight ----------
ibp1    vbp1    0   300n
xbp1    vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp2    vbp2    0   300n
xbp2    vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibn1    vdd     vbn1 300n
xbn1    vbn1 vbn1 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn2    vdd     vbn2 300n
xbn2    vbn2 vbn2 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Fine-range taps ---------------------------------------------------------
vt17    tap17   0   {vtop*17/32}
vt18    tap18   0   {vtop*18/32}
vt19    tap19   0   {vtop*19/32}
vt20    tap20   0   {vtop*20/32}
vt21    tap21   0   {vtop*21/32}
vt22    tap22   0   {vtop*22/32}
vt23    tap23   0   {vtop*23/32}
vt24    tap24   0   {vtop*24/32}
vt25    tap25   0   {vtop*25/32}
vt26    tap26   0   {vtop*26/32}
vt27    tap27   0   {vtop*27/32}
vt28    tap28   0   {vtop*28/32}
vt29    tap29   0   {vtop*29/32}
vt30    tap30   0   {vtop*30/32}
vt31    tap31   0   {vtop*31/32}

* ---- Strobe, rising 50 ns into each transient --------------------------------
vck     ckin    0   pulse(0 {vdd} 50n 2n 2n 1u 2u)
xckp    ckin 0 0 vdd vdd clkp sky130_fd_sc_hd__buf_4
xckn    ckin 0 0 vdd vdd clkn sky130_fd_sc_hd__buf_4

* ---- comp_p on taps 17 to 24 -------------------------------------------------
vsp1   sp1   0   {vtop*17/32}
vsp2   sp2   0   {vtop*18/32}
vsp3   sp3   0   {vtop*19/32}
vsp4   sp4   0   {vtop*20/32}
vsp5   sp5   0   {vtop*21/32}
vsp6   sp6   0   {vtop*22/32}
vsp7   sp7   0   {vtop*23/32}
vsp8   sp8   0   {vtop*24/32}
vsp9   sp9   0   {vtop*17/32}
vsp10  sp10  0   {vtop*18/32}
vsp11  sp11  0   {vtop*19/32}
vsp12  sp12  0   {vtop*20/32}
vsp13  sp13  0   {vtop*21/32}
vsp14  sp14  0   {vtop*22/32}
vsp15  sp15  0   {vtop*23/32}
vsp16  sp16  0   {vtop*24/32}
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
xp1    vdd 0 inp1   tap17 vbp1 clkp qp1   comp_p
xp2    vdd 0 inp2   tap18 vbp1 clkp qp2   comp_p
xp3    vdd 0 inp3   tap19 vbp1 clkp qp3   comp_p
xp4    vdd 0 inp4   tap20 vbp1 clkp qp4   comp_p
xp5    vdd 0 inp5   tap21 vbp1 clkp qp5   comp_p
xp6    vdd 0 inp6   tap22 vbp1 clkp qp6   comp_p
xp7    vdd 0 inp7   tap23 vbp1 clkp qp7   comp_p
xp8    vdd 0 inp8   tap24 vbp1 clkp qp8   comp_p
xp9    vdd 0 inp9   tap17 vbp2 clkp qp9   comp_p
xp10   vdd 0 inp10  tap18 vbp2 clkp qp10  comp_p
xp11   vdd 0 inp11  tap19 vbp2 clkp qp11  comp_p
xp12   vdd 0 inp12  tap20 vbp2 clkp qp12  comp_p
xp13   vdd 0 inp13  tap21 vbp2 clkp qp13  comp_p
xp14   vdd 0 inp14  tap22 vbp2 clkp qp14  comp_p
xp15   vdd 0 inp15  tap23 vbp2 clkp qp15  comp_p
xp16   vdd 0 inp16  tap24 vbp2 clkp qp16  comp_p

* ---- comp_n on taps 25 to 31 -------------------------------------------------
vsn1   sn1   0   {vtop*25/32}
vsn2   sn2   0   {vtop*26/32}
vsn3   sn3   0   {vtop*27/32}
vsn4   sn4   0   {vtop*28/32}
vsn5   sn5   0   {vtop*29/32}
vsn6   sn6   0   {vtop*30/32}
vsn7   sn7   0   {vtop*31/32}
vsn8   sn8   0   {vtop*25/32}
vsn9   sn9   0   {vtop*26/32}
vsn10  sn10  0   {vtop*27/32}
vsn11  sn11  0   {vtop*28/32}
vsn12  sn12  0   {vtop*29/32}
vsn13  sn13  0   {vtop*30/32}
vsn14  sn14  0   {vtop*31/32}
vsn15  sn15  0   {vtop*25/32}
vsn16  sn16  0   {vtop*26/32}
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
xn1    vdd 0 inn1   tap25 vbn1 clkn qn1   comp_n
xn2    vdd 0 inn2   tap26 vbn1 clkn qn2   comp_n
xn3    vdd 0 inn3   tap27 vbn1 clkn qn3   comp_n
xn4    vdd 0 inn4   tap28 vbn1 clkn qn4   comp_n
xn5    vdd 0 inn5   tap29 vbn1 clkn qn5   comp_n
xn6    vdd 0 inn6   tap30 vbn1 clkn qn6   comp_n
xn7    vdd 0 inn7   tap31 vbn1 clkn qn7   comp_n
xn8    vdd 0 inn8   tap25 vbn1 clkn qn8   comp_n
xn9    vdd 0 inn9   tap26 vbn2 clkn qn9   comp_n
xn10   vdd 0 inn10  tap27 vbn2 clkn qn10  comp_n
xn11   vdd 0 inn11  tap28 vbn2 clkn qn11  comp_n
xn12   vdd 0 inn12  tap29 vbn2 clkn qn12  comp_n
xn13   vdd 0 inn13  tap30 vbn2 clkn qn13  comp_n
xn14   vdd 0 inn14  tap31 vbn2 clkn qn14  comp_n
xn15   vdd 0 inn15  tap25 vbn2 clkn qn15  comp_n
xn16   vdd 0 inn16  tap26 vbn2 clkn qn16  comp_n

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

.save v(vdd) v(sp1) v(sp2) v(sp3) v(sp4) v(sp5) v(sp6) v(sp7) v(sp8) v(sp9) v(sp10) v(sp11) v(sp12)
+     v(sp13) v(sp14) v(sp15) v(sp16) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) v(sn8) v(sn9)
+     v(sn10) v(sn11) v(sn12) v(sn13) v(sn14) v(sn15) v(sn16) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5)
+     v(qp6) v(qp7) v(qp8) v(qp9) v(qp10) v(qp11) v(qp12) v(qp13) v(qp14) v(qp15) v(qp16) v(qn1)
+     v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13)
+     v(qn14) v(qn15) v(qn16)

.control
set num_threads=1

* ---- Search state ------------------------------------------------------------
* Every vector the loops use is made before the first analysis, so that it
* lives in the constant plot and outlasts each transient. Intervals are held
* relative to the tap, and the first strobe is at the tap itself.
let span    = 64e-3
let strobes = 6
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

* ---- First strobe, every input at its tap ------------------------------------
tran 10n 300n
echo "search $&span $&strobes" > offset_plan.txt
let k = 1
repeat 16
  let j = k - 1
  let tap_p[$&j] = v(sp$&k)[0]
  let tap_n[$&j] = v(sn$&k)[0]
  let vin = tap_p[$&j]
  echo "tap_p $&k $&vin" >> offset_plan.txt
  let vin = tap_n[$&j]
  echo "tap_n $&k $&vin" >> offset_plan.txt
  let k = k + 1
end

* ---- Successive approximation ------------------------------------------------
* The decision here only steers the search. Its gt avoids the '>' that ngspice
* would read as redirection, and the post script judges every output level.
let strobe = 1
repeat $&strobes
  let k = 1
  repeat 16
    let j = k - 1
    let vin = v(sp$&k)[0]
    let q = v(qp$&k)[length(time) - 1]
    echo "step_p $&strobe $&k $&vin $&q" >> offset_plan.txt
    let high = q gt v(vdd)[0] / 2
    let mid = (lo_p[$&j] + hi_p[$&j]) / 2
    let hi_p[$&j] = high * mid + (1 - high) * hi_p[$&j]
    let lo_p[$&j] = high * lo_p[$&j] + (1 - high) * mid
    let vin = v(sn$&k)[0]
    let q = v(qn$&k)[length(time) - 1]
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
    tran 10n 300n
  end
  let strobe = strobe + 1
end
.endc
.end
