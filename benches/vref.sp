vref bench, bandgap operating point and line regulation
* ----------------------------------------------------------------------------
* vref.sp   bandgap operating point and line regulation
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice

* ------------------------------ supply --------------------------------------
vsup    vdd    0      {vdd}
vicore  vdd    vddc   0
vistart vdd    vdds   0

* ------------------------------ bandgap -------------------------------------
xdut    vddc   0      vref   pg     pg     ibias  bg_core
xstart  vdds   0      vref   pgs    bg_startup
* injector current, positive out of pg
vinj    pg     pgs    0

* ------------------------------ loads ---------------------------------------
* ibias into the buffer's bias diode, vref into a buffer input gate
vibias  ibias  ibload 0
xmbias  ibload ibload ib1    0    sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbias1 ib1    ib1    0      0    sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmgate  0      vref   0      0    sky130_fd_pr__nfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------ operating point -----------------------------
op
let vref_mv    = v(vref) * 1000
let pg_v       = v(pg)
let inject_na  = i(vinj) * 1e9
let core_ua    = i(vicore) * 1e6
let startup_na = i(vistart) * 1e9
let ibias_na   = i(vibias) * 1e9
echo "vref_mv = $&vref_mv"
echo "pg_v = $&pg_v"
echo "inject_na = $&inject_na"
echo "core_ua = $&core_ua"
echo "startup_na = $&startup_na"
echo "ibias_na = $&ibias_na"

* ------------------------------ supply sweep --------------------------------
dc vsup 1.62 1.98 0.01
echo "line 1.62 1.98" > vref_plan.txt
wrdata vref_sweep.txt v(vref)
.endc

.end
