model buffer: offset and output resistance alone, preamp poles, core and buffer noise
* ----------------------------------------------------------------------------
* buffer.sp   reference buffer alone and the noise at vtop
* ----------------------------------------------------------------------------
* model/bench.py puts the header, the netlist, the core's vref_fit and
* ibias_fit and the ladder current load_fit after the title line.

vsup    vdd     0      {vdd}

* ---- Buffer alone, unloaded and at the ladder current -----------------------
vin0    in0     0      {vref_fit}
iib0    vdd     ib0    {ibias_fit}
xbuf0   vdd     0      vdd    in0    out0   out0   ib0    vbn0   vbp0   ref_buf
vin1    in1     0      {vref_fit}
iib1    vdd     ib1    {ibias_fit}
xbuf1   vdd     0      vdd    in1    out1   out1   ib1    vbn1   vbp1   ref_buf
iload   out1    0      {load_fit}

* ---- Preamp poles ------------------------------------------------------------
* One comparator of each type in reset on the unloaded buffer's bias lines. The
* tap pin takes the signal, as noise on vtop reaches the comparators there.
vcpi    cpi     0      {vref_fit*20/32}
vcpt    cpt     0      dc {vref_fit*20/32} ac 1
xcp     vdd     0      cpi    cpt    vbp0   0      qcp    comp_p
vcni    cni     0      {vref_fit*28/32}
vcnt    cnt     0      dc {vref_fit*28/32} ac 1
xcn     vdd     0      cni    cnt    vbn0   0      qcn    comp_n

* ---- Core, buffer and ladder for the noise at vtop ---------------------------
* Their own supply is the input that .noise asks for. Its ac value reaches no
* preamp in the ac analysis.
vsupn   vddn    0      dc {vdd} ac 1
xcore   vddn    0      nref   npg    npg    nib    bg_core
xstart  vddn    0      nref   npg    bg_startup
xbufn   vddn    0      vddn   nref   ntop   ntop   nib    nvbn   nvbp   ref_buf
xladn   vddn    0      ntop   vddn
+       n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- Noise at vtop -----------------------------------------------------------
noise v(ntop) vsupn dec 20 1 1g
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
setplot const

* ---- Operating point ---------------------------------------------------------
op
wrdata buffer_op.txt v(in0) v(out0) v(out1) v(ntop) v(nref)

* ---- Preamp gain from the tap to the differential preamp output -------------
ac dec 20 1k 1g
let gain_p = mag(v(xcp.pre_vin) - v(xcp.pre_ref))
let gain_n = mag(v(xcn.pre_vin) - v(xcn.pre_ref))
wrdata buffer_ac.txt gain_p gain_n
.endc
.end
