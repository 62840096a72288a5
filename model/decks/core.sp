model core: bandgap core and start-up over temperature, bias current and noise
* ----------------------------------------------------------------------------
* core.sp   bandgap core and start-up for the model
* ----------------------------------------------------------------------------
* model/bench.py puts the header, the netlist and its parameters after the
* title line.

* ---- Supply, also the input that .noise asks for ------------------------------
vsup    vdd     0      dc {vdd} ac 1

* ---- Core and start-up -------------------------------------------------------
xcore   vdd     0      vref   pg     pg     ibias  bg_core
xstart  vdd     0      vref   pg     bg_startup

* ---- ibias into its own load -------------------------------------------------
* The leg sinks into the buffer's bias diode as in the converter, so that its
* drain sits where it does there. The buffer input is a gate and loads vref
* with no current.
vib     ibias   ibload 0
xbuf    vdd     0      vdd    vref   vbout  vbout  ibload vbn    vbp    ref_buf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- Noise at vref -----------------------------------------------------------
noise v(vref) vsup dec 20 1 1g
setplot noise1
wrdata core_noise.txt onoise_spectrum
setplot const

* ---- Corner point ------------------------------------------------------------
op
wrdata core_op.txt v(vref) i(vib)

* ---- Temperature sweep -------------------------------------------------------
* Last, because the sweep leaves the circuit at its final temperature
dc temp 0 70 5
wrdata core_temp.txt v(vref)
.endc
.end
