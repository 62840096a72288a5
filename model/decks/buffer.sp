model buffer: offset and output resistance on the real chain, preamp poles, vtop noise
* ----------------------------------------------------------------------------
* buffer.sp   reference buffer on its own core, and the noise at vtop
* ----------------------------------------------------------------------------
* model/bench.py puts the header and the netlist after the title line.

vsup    vdd     0      {vdd}

* ---- Buffer on its own core, unloaded ---------------------------------------
xcore0  vdd     0      ref0   pg0    pg0    ib0    bg_core
xstart0 vdd     0      ref0   pg0    bg_startup
xbuf0   vdd     0      vdd    ref0   out0   out0   ib0    vbn0   vbp0   ref_buf

* ---- Buffer on its own core, loaded by the ladder ----------------------------
* This chain is also the one whose vtop noise is taken. Its own supply is the
* input that .noise asks for, and the control section turns its ac value off
* for the preamp analysis. vlad is an ammeter for the ladder current.
vsupn   vddn    0      dc {vdd} ac 1
xcore   vddn    0      nref   npg    npg    nib    bg_core
xstart  vddn    0      nref   npg    bg_startup
xbufn   vddn    0      vddn   nref   ntop   ntop   nib    nvbn   nvbp   ref_buf
vlad    ntop    nlt    0
xladn   vddn    0      nlt    vddn
+       n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 ladder

* ---- Preamp poles ------------------------------------------------------------
* Comparators 4 and 12 of the fine range in reset on the loaded chain, each with
* its input on its own tap. The tap pin takes the signal through a 0 V source,
* as noise on vtop reaches the comparators there.
vcpt    cpt     n4     dc 0 ac 1
xcp     vddn    0      n4     cpt    nvbp   0      qcp    comp_p
vcnt    cnt     n12    dc 0 ac 1
xcn     vddn    0      n12    cnt    nvbn   0      qcn    comp_n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- Noise at vtop -----------------------------------------------------------
alter vcpt acmag = 0
alter vcnt acmag = 0
noise v(ntop) vsupn dec 20 1 1g
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
setplot const

* ---- Operating point ---------------------------------------------------------
op
wrdata buffer_op.txt v(ref0) v(out0) v(nref) v(ntop) i(vlad) v(n4) v(n12)

* ---- Preamp gain from the tap to the differential preamp output -------------
alter vsupn acmag = 0
alter vcpt acmag = 1
alter vcnt acmag = 1
ac dec 20 1k 1g
let gain_p = mag(v(xcp.pre_vin) - v(xcp.pre_ref))
let gain_n = mag(v(xcn.pre_vin) - v(xcn.pre_ref))
wrdata buffer_ac.txt gain_p gain_n
.endc
.end
