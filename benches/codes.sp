codes converter held awake, input at the 16 centres of each range
* ----------------------------------------------------------------------------
* codes.sp   code centres of both ranges, converter held awake
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice
.include cells/backuprailgauge.spice
.include build/logic/ctrl_routed.spice

* The rail follows vtop as the converter makes it, so every centre is placed
* from the measured vtop at the corner and under the sample's mismatch. Each
* centre is held 1 us, stepped 0.1 us after a rising clock edge so that it has
* 0.9 us to settle before its strobe. Its code is read 2.3 us after the step,
* before the next capture. range rises at 26.5 us and passes two flops, so the
* control strobes once more at 29 us, restarts at 30 us and strobes the fine
* range from 34 us, which starts at 33.1 us.
*
* Each range opens with 1.2 vtop (code 15) ahead of centre 0, and has 0 V
* (code 0) between centres 14 and 15, so that each input outside the range is
* followed by the centre farthest from it.

* KLU is twice as fast here. Keep reltol at 1e-4: at 1e-3 the steps across
* clock edges grow to 0.5 ns and the kit flops capture wrongly.
.options klu

* ---- Supplies ----------------------------------------------------------------
vdd     vdd     0   {vdd}
vbench  vdrv    0   {vdd}

* ---- Clock, 1 MHz, rising edges on whole microseconds ------------------------
vclk    clk_src 0   pulse(0 {vdd} 0 2n 2n 498n 1u)
xclk    clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* ---- Digital inputs through kit buffers ---------------------------------------
vrst    rst_src   0 pwl(0 0 1.3u 0 1.302u {vdd})
xrst    rst_src   0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
ven     en_src    0 pwl(0 0 2.02u 0 2.022u {vdd})
xen     en_src    0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vrange  range_src 0 pwl(0 0 26.5u 0 26.502u {vdd})
xrange  range_src 0 0 vdrv vdrv range sky130_fd_sc_hd__buf_2
vcont   cont_src  0 {vdd}
xcont   cont_src  0 0 vdrv vdrv cont sky130_fd_sc_hd__buf_2

* ---- Rail divider, a 100 kOhm source -----------------------------------------
* frac is the rail as a fraction of vtop. vtop is read through a 1 us low-pass,
* so that the strobes' kick on vtop does not reach the input.
vfrac   frac    0   pwl(0 1.2
+   11.1u 1.2  11.11u {0.5/16}
+   12.1u {0.5/16}  12.11u {1.5/16}
+   13.1u {1.5/16}  13.11u {2.5/16}
+   14.1u {2.5/16}  14.11u {3.5/16}
+   15.1u {3.5/16}  15.11u {4.5/16}
+   16.1u {4.5/16}  16.11u {5.5/16}
+   17.1u {5.5/16}  17.11u {6.5/16}
+   18.1u {6.5/16}  18.11u {7.5/16}
+   19.1u {7.5/16}  19.11u {8.5/16}
+   20.1u {8.5/16}  20.11u {9.5/16}
+   21.1u {9.5/16}  21.11u {10.5/16}
+   22.1u {10.5/16}  22.11u {11.5/16}
+   23.1u {11.5/16}  23.11u {12.5/16}
+   24.1u {12.5/16}  24.11u {13.5/16}
+   25.1u {13.5/16}  25.11u {14.5/16}
+   26.1u {14.5/16}  26.11u 0
+   27.1u 0  27.11u {15.5/16}
+   33.1u {15.5/16}  33.11u 1.2
+   34.1u 1.2  34.11u {0.5+0.5/32}
+   35.1u {0.5+0.5/32}  35.11u {0.5+1.5/32}
+   36.1u {0.5+1.5/32}  36.11u {0.5+2.5/32}
+   37.1u {0.5+2.5/32}  37.11u {0.5+3.5/32}
+   38.1u {0.5+3.5/32}  38.11u {0.5+4.5/32}
+   39.1u {0.5+4.5/32}  39.11u {0.5+5.5/32}
+   40.1u {0.5+5.5/32}  40.11u {0.5+6.5/32}
+   41.1u {0.5+6.5/32}  41.11u {0.5+7.5/32}
+   42.1u {0.5+7.5/32}  42.11u {0.5+8.5/32}
+   43.1u {0.5+8.5/32}  43.11u {0.5+9.5/32}
+   44.1u {0.5+9.5/32}  44.11u {0.5+10.5/32}
+   45.1u {0.5+10.5/32}  45.11u {0.5+11.5/32}
+   46.1u {0.5+11.5/32}  46.11u {0.5+12.5/32}
+   47.1u {0.5+12.5/32}  47.11u {0.5+13.5/32}
+   48.1u {0.5+13.5/32}  48.11u {0.5+14.5/32}
+   49.1u {0.5+14.5/32}  49.11u 0
+   50.1u 0  50.11u {0.5+15.5/32}
+   )
bvtop   vtops   0   v = v(xdut.vtop)
rvtop   vtops   vtopf 1meg
cvtop   vtopf   0   1p
brail   rail    0   v = v(frac) * v(vtopf)
rsource rail    vin 100k

* ---- Converter ---------------------------------------------------------------
xdut    vdd 0 vin clk rst_n en range cont code0 code1 code2 code3 range_q valid busy backuprailgauge

* ---- Output loads, one kit inverter each -------------------------------------
xl0     code0   0 0 vdrv vdrv nc0 sky130_fd_sc_hd__inv_1
xl1     code1   0 0 vdrv vdrv nc1 sky130_fd_sc_hd__inv_1
xl2     code2   0 0 vdrv vdrv nc2 sky130_fd_sc_hd__inv_1
xl3     code3   0 0 vdrv vdrv nc3 sky130_fd_sc_hd__inv_1
xl4     range_q 0 0 vdrv vdrv nc4 sky130_fd_sc_hd__inv_1
xl5     valid   0 0 vdrv vdrv nc5 sky130_fd_sc_hd__inv_1
xl6     busy    0 0 vdrv vdrv nc6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vtop) v(valid) v(range_q) v(code0) v(code1) v(code2) v(code3)

* ---- Centres -------------------------------------------------------------------
tran 20n 53u
meas tran vtop_awake avg v(xdut.vtop) from=9u to=11u
let vtop_mv = vtop_awake * 1000
echo "vtop_mv = $&vtop_mv"
echo "vtop $&vtop_awake" > codes_plan.txt
echo "outside 12.4e-6 0 15" >> codes_plan.txt
let k = 0
repeat 15
  let when = 13.4e-6 + 1e-6 * k
  echo "step $&when 0 $&k" >> codes_plan.txt
  let k = k + 1
end
echo "outside 28.4e-6 0 0" >> codes_plan.txt
echo "step 29.4e-6 0 15" >> codes_plan.txt
echo "outside 35.4e-6 1 15" >> codes_plan.txt
let k = 0
repeat 15
  let when = 36.4e-6 + 1e-6 * k
  echo "step $&when 1 $&k" >> codes_plan.txt
  let k = k + 1
end
echo "outside 51.4e-6 1 0" >> codes_plan.txt
echo "step 52.4e-6 1 15" >> codes_plan.txt
wrdata codes_wave.txt v(valid) v(range_q) v(code0) v(code1) v(code2) v(code3)
.endc

.end
