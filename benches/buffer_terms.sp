terms: buffer tail, ladder current and pair gm against temperature
* ----------------------------------------------------------------------------
* buffer_terms.sp   drift terms of the buffered ladder top
* ----------------------------------------------------------------------------
* Diagnostic deck, schematic only. It reads devices inside ref_buf by name,
* which an extracted netlist renumbers, so no CI bench may copy it.
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice

* ---- Supply and controls ----
vsup    vdd    0      {vdd}
ven     ens    0      0
xien    ens    0      0      vdd    vdd    en     sky130_fd_sc_hd__inv_2
vfine   fines  0      {vdd}
xifn    fines  0      0      vdd    vdd    fine   sky130_fd_sc_hd__inv_2

* ---- Bandgap, buffer and ladder ----
* The ladder current is read in a 0 V source between vtop and the ladder, so
* the Kelvin sense fb stays on vtop.
xdut    vdd    0      vref   pg     pg     ibias  bg_core
xstart  vdd    0      vref   pg     bg_startup
xbuf    vdd    0      en     vref   vtop   vtop   ibias  vbn    vbp    ref_buf
vlad    vtop   vlt    0
xlad    vdd    0      vlt    fine   r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

.control
set num_threads=1
set width=220

* ---- Device figures ----
* A device parameter is kept over a sweep only when it is saved by name
save all
+ @m.xbuf.xmd.msky130_fd_pr__nfet_01v8[id]   @m.xbuf.xma0.msky130_fd_pr__nfet_01v8[id]
+ @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id]   @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[gm]   @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[gds]  @m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[id]

* ---- Temperature sweep ----
dc temp 0 70 5
let drop_mv     = (v(vref) - v(vtop)) * 1e3
let ibias_na    = @m.xbuf.xmd.msky130_fd_pr__nfet_01v8[id] * 1e9
let itail_ua    = (@m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let ilad_ua     = i(vlad) * 1e6
let share_pct   = ilad_ua / itail_ua * 100
let gm1_us      = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm2_us      = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
let tail_gain   = itail_ua * 1e3 / ibias_na
let start_gain  = @m.xbuf.xma0.msky130_fd_pr__nfet_01v8[id] * 8 / @m.xbuf.xmd.msky130_fd_pr__nfet_01v8[id]
print drop_mv ibias_na itail_ua ilad_ua share_pct gm1_us gm2_us tail_gain start_gain
meas dc drop_cold_mv    find drop_mv     at=0
meas dc drop_hot_mv     find drop_mv     at=70
meas dc ibias_cold_na   find ibias_na    at=0
meas dc ibias_hot_na    find ibias_na    at=70
meas dc itail_cold_ua   find itail_ua    at=0
meas dc itail_hot_ua    find itail_ua    at=70
meas dc ilad_cold_ua    find ilad_ua     at=0
meas dc ilad_hot_ua     find ilad_ua     at=70
meas dc gm1_cold_us     find gm1_us      at=0
meas dc gm1_hot_us      find gm1_us      at=70
meas dc gm2_cold_us     find gm2_us      at=0
meas dc gm2_hot_us      find gm2_us      at=70
meas dc start_cold      find start_gain  at=0
meas dc start_hot       find start_gain  at=70

* ---- Supply sweep at the corner's temperature ----
dc vsup 1.62 1.98 0.06
let drop_mv     = (v(vref) - v(vtop)) * 1e3
let itail_ua    = (@m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i4_ua       = @m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let gds4_ns     = @m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e9
let gds1_ns     = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e9
let vds1        = v(xbuf.d1) - v(xbuf.tail)
let vds2        = v(xbuf.d2) - v(xbuf.tail)
let vdsc1       = v(xbuf.x) - v(xbuf.d1)
let vx          = v(xbuf.x)
print drop_mv itail_ua i4_ua gds4_ns gds1_ns vds1 vds2 vdsc1 vx
meas dc drop_low_mv     find drop_mv     at=1.62
meas dc drop_high_mv    find drop_mv     at=1.98
meas dc itail_low_ua    find itail_ua    at=1.62
meas dc itail_high_ua   find itail_ua    at=1.98
meas dc i4_low_ua       find i4_ua       at=1.62
meas dc i4_high_ua      find i4_ua       at=1.98
meas dc vds1_low        find vds1        at=1.62
meas dc vdsc1_low       find vdsc1       at=1.62
meas dc vx_low          find vx          at=1.62
.endc

.end
