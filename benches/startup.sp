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
xmbias  ibias  ibias  0      0    sky130_fd_pr__nfet_01v8 w=1  l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmgate  0      vref   0      0    sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58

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
