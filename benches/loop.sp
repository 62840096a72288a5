loop bench, bandgap core loop gain by Tian's method
* ----------------------------------------------------------------------------
* loop.sp   bandgap core loop gain by Tian's method
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice

* ------------------------------ supply --------------------------------------
vsup    vdd    0      {vdd}

* ------------------------------ bandgap -------------------------------------
xdut    vdd    0      vref   probe  pg     ibias  bg_core
xstart  vdd    0      vref   pg     bg_startup

* ------------------------------ loads ---------------------------------------
xmbias  ibias  ibias  ib1    0    sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbias1 ib1    ib1    0      0    sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmgate  0      vref   0      0    sky130_fd_pr__nfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------ Tian probe ----------------------------------
* The probe joins the OTA output (amp, here probe) to the gate line pg
vprobe  probe  pg     dc 0 ac 1
iprobe  0      pg     dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------ voltage injection ---------------------------
ac dec 20 0.1 1e7

* ------------------------------ current injection ---------------------------
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.1 1e7

* ------------------------------ return ratios -------------------------------
let re_probe    = real(ac1.v(probe))
let im_probe    = imag(ac1.v(probe))
let re_pg       = real(ac1.v(pg))
let im_pg       = imag(ac1.v(pg))
let re_iprobe   = real(i(vprobe))
let im_iprobe   = imag(i(vprobe))
wrdata loop_ac.txt re_probe im_probe re_pg im_pg re_iprobe im_iprobe
.endc

.end
