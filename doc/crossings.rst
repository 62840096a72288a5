..
   --------------------------------------------------------------------------
   crossings.rst   block figures at the crossing corners
   --------------------------------------------------------------------------

Crossing corners of backuprailgauge
===================================

The locked corners pair slow devices with the cold end and low supply and fast devices with the hot end and high
supply. The corners below cross those pairings, so that a block that depends on one of them alone is seen at its
worst. They are defined in ``signoff/outside/crossings.toml``, which CI does not read, and run by ``make
crossings``, which calls ``signoff sim signoff/outside/crossings.toml BENCH --corner LIST --samples N`` for each
bench and writes the tables below with ``signoff/outside/table.py``.

1 Corners
---------

The crossing corners are given in the following table. The skewed corners (sf, fs) are run on the comparator and
bank benches alone, whose decisions depend on the balance between the two device types.

================= ======= ======== ====== ============
Corner            Process Supply   Temp   R and C
================= ======= ======== ====== ============
x_ss_cold_hv      ss      1.98 V   0 C    high
x_ff_hot_lv       ff      1.62 V   70 C   low
x_ss_cold_rclow   ss      1.62 V   0 C    low
x_ff_hot_rchigh   ff      1.98 V   70 C   high
x_sf_cold         sf      1.62 V   0 C    typical
x_sf_hot          sf      1.62 V   70 C   typical
x_fs_cold         fs      1.62 V   0 C    typical
x_fs_hot          fs      1.62 V   70 C   typical
================= ======= ======== ====== ============

2 Netlists
----------

bg_core, bg_startup and ref_buf are simulated as extracted from the layout of ``layout/core.py``, and the ladder,
the comparators and the control's gate netlist as their schematics. Every bench ran without mismatch, except offset,
which drew its two mismatch samples at each corner as in CI. The benches were run in three batches of the make
target on the 8 cores of the build machine, on the design of this record. The first codes batch, with the bench's
earlier calibration transient and more runs than cores, timed out at 25 minutes at every corner. It was run again
alone once the calibration run was dropped, and the table gives that run.

3 Figures
---------

The figures of each bench are given in the tables below, as ``signoff sim`` printed them. The offset rows give
the range over the two samples.

vref
~~~~

===============  =========  =======  =============  ==========
corner           condition  vref_mv  line_mv_per_v  inject_na
===============  =========  =======  =============  ==========
x_ss_cold_hv                1241.9   0.7886         0.00098497
x_ff_hot_lv                 1237     0.70672        0.0014309
x_ss_cold_rclow             1239.4   0.77326        0.00060758
x_ff_hot_rchigh             1239.5   0.71811        0.0018595
===============  =========  =======  =============  ==========

tc
~~

===============  =========  ======  ===========  ==================
corner           condition  tc_ppm  vtop_tc_ppm  vtop_line_mv_per_v
===============  =========  ======  ===========  ==================
x_ss_cold_hv     vdd=1.62   9.5662  18.766       2.3608
x_ss_cold_hv     vdd=1.8    9.4475  18.67        2.3608
x_ss_cold_hv     vdd=1.98   9.4086  18.463       2.3608
x_ff_hot_lv      vdd=1.62   9.0352  16.904       2.3599
x_ff_hot_lv      vdd=1.8    8.9122  17.125       2.3599
x_ff_hot_lv      vdd=1.98   8.8751  17.014       2.3599
x_ss_cold_rclow  vdd=1.62   10.418  19.979       2.3663
x_ss_cold_rclow  vdd=1.8    10.284  19.898       2.3663
x_ss_cold_rclow  vdd=1.98   10.247  19.728       2.3663
x_ff_hot_rchigh  vdd=1.62   8.6592  15.682       2.2954
x_ff_hot_rchigh  vdd=1.8    8.7429  15.755       2.2955
x_ff_hot_rchigh  vdd=1.98   8.7856  15.613       2.2955
x_ss_cold_hv                9.4086  18.463       2.3608
x_ff_hot_lv                 9.0352  16.904       2.3599
x_ss_cold_rclow             10.418  19.979       2.3663
x_ff_hot_rchigh             8.7856  15.613       2.2955
===============  =========  ======  ===========  ==================

loop
~~~~

===============  =========  ================
corner           condition  phase_margin_deg
===============  =========  ================
x_ss_cold_hv                67.853
x_ff_hot_lv                 66.623
x_ss_cold_rclow             66.108
x_ff_hot_rchigh             67.9
===============  =========  ================

buffer
~~~~~~

===============  =========  ================  =========  ==============
corner           condition  phase_margin_deg  settle_us  vtop_offset_mv
===============  =========  ================  =========  ==============
x_ss_cold_hv                86.006            3.5667     -9.5117
x_ff_hot_lv                 88.754            2.802      -13.925
x_ss_cold_rclow             86.332            2.9076     -13.239
x_ff_hot_rchigh             87.857            3.6295     -9.9655
===============  =========  ================  =========  ==============

startup
~~~~~~~

===============  =========  =========
corner           condition  settle_us
===============  =========  =========
x_ss_cold_hv     tramp=1u   856.15
x_ss_cold_hv     tramp=1m   550.87
x_ff_hot_lv      tramp=1u   644.84
x_ff_hot_lv      tramp=1m   448.29
x_ss_cold_rclow  tramp=1u   539.28
x_ss_cold_rclow  tramp=1m   361.76
x_ff_hot_rchigh  tramp=1u   973.33
x_ff_hot_rchigh  tramp=1m   664.31
===============  =========  =========

latch
~~~~~

===============  =========  ============  =============  =============
corner           condition  latch_errors  t_decide_p_ns  t_decide_n_ns
===============  =========  ============  =============  =============
x_ss_cold_hv                0             7.4193         3.9655
x_ff_hot_lv                 0             12.132         4.683
x_ss_cold_rclow             0             27.078         5.6557
x_ff_hot_rchigh             0             6.1666         3.5128
x_sf_cold                   0             23.09          5.396
x_sf_hot                    0             13.59          5.3908
x_fs_cold                   0             21.104         4.9887
x_fs_hot                    0             12.889         5.0995
===============  =========  ============  =============  =============

offset
~~~~~~

===============  =========  =================  =================
corner           condition  offset_p_sigma_mv  offset_n_sigma_mv
===============  =========  =================  =================
x_ss_cold_hv     mismatch   1.8074..2.8255     2.0494..2.2127
x_ff_hot_lv      mismatch   2.8954..3.8896     2.2472..2.3229
x_ss_cold_rclow  mismatch   2.909..3.497       2.136..2.1909
x_ff_hot_rchigh  mismatch   1.7877..2.8018     2.0494..2.2574
x_sf_cold        mismatch   2.1756..2.81       2.0494..2.1203
x_sf_hot         mismatch   1.9621..2.849      2.0494..2.2472
x_fs_cold        mismatch   2.9889..3.8161     2.0494..2.1203
x_fs_hot         mismatch   2.6458..3.4034     2.0494..2.2472
===============  =========  =================  =================

kick
~~~~

===============  =========  =========  =========
corner           condition  kick_p_mv  kick_n_mv
===============  =========  =========  =========
x_ss_cold_hv                -0.25      0.75
x_ff_hot_lv                 -0.25      0.75
x_ss_cold_rclow             -0.25      0.75
x_ff_hot_rchigh             -0.25      0.75
x_sf_cold                   -0.25      0.75
x_sf_hot                    -0.25      0.75
x_fs_cold                   -0.25      0.75
x_fs_hot                    -0.25      0.75
===============  =========  =========  =========

codes
~~~~~

===============  =========  ===========
corner           condition  code_errors
===============  =========  ===========
x_ss_cold_hv                0
x_ff_hot_lv                 0
x_ss_cold_rclow             0
x_ff_hot_rchigh             0
x_sf_cold                   0
x_sf_hot                    0
x_fs_cold                   0
x_fs_hot                    0
===============  =========  ===========

4 Findings
----------

Every row held at every crossing corner, and no block stopped working. The crossings closest to a limit are
the following.

* Start-up after a 1 us supply ramp took 973 us at x_ff_hot_rchigh, against the 1000 us limit, and 856 us at
  x_ss_cold_hv. The settling is set by the slow core loop (unity gain near 2.3 kHz there) and the 8.2 pF on vref.
  No case was added to the project's configuration, and the margin is recorded here.
* vtop_tc_ppm read 19.98 at x_ss_cold_rclow, just inside its 20 ppm/C aim, and vtop_line_mv_per_v read 2.30 to 2.37
  at every crossing corner, above its 2 mV/V aim (a stretch row, listed in signoff/pending).
* The comp_p offset sigma reached 3.89 mV at x_ff_hot_lv and 3.82 mV at x_fs_cold, against 4 mV.
* A codes run took 20 to 23 CPU-minutes at these corners, near the bench's 25-minute time-out when a run does not
  have a core of its own.

The kickback shift was -0.25 mV for comp_p and 0.75 mV for comp_n at every crossing corner, and the latch bench
decided every case, slowest in 27 ns (comp_p at x_ss_cold_rclow).
