startup bench, bandgap settling after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   bandgap settling after a supply ramp
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice

.csparam ramp_s   = {tramp}

* ------------------------------ supply ramp ---------------------------------
vsup    vdd    0      pwl(0 0 {tramp} {vdd})

* ------------------------------ bandgap -------------------------------------
xdut    vdd    0      vref   pg     pg     ibias  bg_core
xstart  vdd    0      vref   pg     bg_startup

* ------------------------------ loads ---------------------------------------
xmbias  ibias  ibias  ib1    0    sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbias1 ib1    ib1    0      0    sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmgate  0      vref   0      0    sky130_fd_pr__nfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------ transient -----------------------------------
let window_s = 2m
let stop_s   = ramp_s + window_s
let step_s   = ramp_s / 50
if step_s > 1u
  let step_s = 1u
end
tran $&step_s $&stop_s 0 1u
echo "ramp $&ramp_s" > startup_plan.txt
echo "window $&window_s" >> startup_plan.txt
wrdata startup_wave.txt v(vref)
.endc

.end
