..
   --------------------------------------------------------------------------
   model.rst   design notes of the converter model
   --------------------------------------------------------------------------

Converter model
===============

The model in ``model/`` predicts the ladder top and the fine-range linearity from parameters that the command
bench ``model`` fits, at the corner it is run at, from block simulations made inside the same run. Nothing is
cached and no bench shares a result. ``model/equations.py`` holds one function an equation,
``model/converter.py`` checks a parameter set and draws converters from it, ``model/blocks.py`` reads and fits
the block runs, and ``model/bench.py`` runs them.

1 Equations
-----------

The model uses the following equations.

.. code-block:: text

    Vref(T)      = Vref(T0) + (dVref/dT) (T - T0)
    vtop         = (Vref + Vos_buf) / (1 + Rout / R_ladder)
    tap_k        = vtop fraction_k
    threshold_k  = tap_k + Vos_k
    DNL_c        = (threshold_(c+1) - threshold_c) / (vtop / 32) - 1,      c = 1 .. 14 (fine range)
    B            = (pi / 2) f_p
    v_noise      = sqrt(integral of S(f) df up to B)

The second line is vtop = Vref + Vos_buf - I_ladder Rout with I_ladder = vtop / R_ladder solved for vtop. The
comparator inputs are gates and draw no DC current, so they load the taps only in a transient.

2 Block runs
------------

Each parameter comes from its own deck, run by ngspice on the netlist that signoff gives the bench (bg_core,
bg_startup and ref_buf extracted, the ladder and comparators schematic). The runs are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit and analysis
     - Parameters
   * - model/decks/core.sp
     - bg_core and bg_startup, ``dc temp 0 70 5``, ``.op`` and ``.noise`` at vref
     - vref at the corner's temperature and its slope, ibias, vref noise
   * - model/decks/buffer.sp
     - ref_buf alone from an ideal vin at the fitted vref and an ideal ibias, loaded by 0 and by vref/R_ladder,
       ``.noise`` at vtop of core and buffer, ``.ac`` of the preamps
     - Vos_buf, Rout, vtop noise, preamp poles
   * - model/decks/ladder.sp
     - the ladder from an ideal 1.18 V top, fine low and high, read at the fifteen selector outputs
     - fraction of every tap in both ranges, R_ladder
   * - model/decks/ladder_mm.sp
     - eight ladders under mismatch, each its own draw (256 segments)
     - segment sigma
   * - benches/offset.sp
     - 16 comparators of each type on fine-range taps under mismatch, thresholds in six strobes
     - mean and sigma of each type's offset
   * - benches/kick.sp, cut to 3 strobes over 8 mV
     - comparator 4 and comparator 12 searched in the bank against one of each type alone
     - threshold shift of each type from the bank's kickback
   * - model/decks/vtop.sp
     - core, start-up, buffer, ladder and the comparator bank in reset, ``.op``, no mismatch
     - vtop of the transistors, read only for ``ladder_top_error_mv``

Mismatch is switched on by ``.param mc_mm_switch=1`` after the kit's corner section, with a line of spare
parameters as signoff pads its own decks. The draws use fixed seeds (7 for the ladders, 3 for the comparators),
and the bench prints every comparator's offset and the tap errors of the fine range, so that the draws can be
seen to differ. The yield is the share of 20,000 model draws (seed 1) in which every inner fine code has an
absolute DNL of at most 0.5 LSB. Each draw places the 32 segments from the segment sigma on top of the measured tap
fractions, and each comparator's threshold from its type's mean offset plus kickback shift and its sigma. Because
the measured fraction of every tap and each type's mean enter the draws, a systematic slip of a selector or a
segment moves the yield even where it is far smaller than the comparators' spread.

3 Results
---------

The figures of ``signoff sim signoff/backuprailgauge.toml model --corner tt,ss_cold,ff_hot`` (core extracted,
ladder and comparators schematic) are given in the following table.

================================= ========== ========== ========== =============
Figure                            tt         ss_cold    ff_hot     Limit
================================= ========== ========== ========== =============
fine_dnl_yield                    1          1          0.99995    at least 0.95
ladder_top_error_mv               0.0050     0.0019     0.0010     at most 2
vtop, model / transistors, mV     1227.70 /  1228.43 /  1225.24 /
                                  1227.71    1228.43    1225.24
vref, mV                          1240.17    1241.62    1237.27
vref slope, uV/C                  10.6       45.9       -42.0
ibias, nA                         18.19      15.14      23.14
Vos_buf, mV                       -0.094     -0.452     0.185
Rout, kOhm                        20.07      22.85      17.62
R_ladder, kOhm                    1991.2     2202.7     1766.2
segment sigma, %                  0.215      0.215      0.215
comp_p offset mean / sigma, mV    0.88/2.73  0.81/2.87  1.44/2.95
comp_n offset mean / sigma, mV    -0.94/2.34 -0.75/2.27 -1.00/2.56
kickback shift p / n, mV          -1 / 1     -1 / 1     -1 / 1
noise bandwidth, MHz              2.29       1.82       2.97
vref noise (estimate), uV rms     469        452        482
vtop noise (estimate), uV rms     505        479        535
================================= ========== ========== ========== =============

The vref slope is taken at the corner's own temperature, so it is near zero at 27 C and of either sign at the
ends of the sweep. The fixed seeds give the same mismatch draws at every corner, so the segment sigma and the
offsets move little between corners. The kickback search ends in 1 mV bins centred on the tap, so its shift reads
in whole millivolts. The kick bench of the layout issue, with six strobes, gave -0.25 and +0.75 mV at tt.

The noise figures are estimates. ngspice has no periodic noise analysis, so the output noise of ``.noise`` is
integrated from 1 Hz up to the noise bandwidth of the faster preamplifier. Most of it is flicker noise of the
core below 1 kHz (about 157 uV per root hertz at 1 Hz at tt), which a single conversion sees as a slow shift of
the full scale. Above 1 kHz vtop has about 264 uV rms at tt. A common shift of vtop changes no code width, so the
yield does not include it.

The planted fault ``fine_selector_next_tap`` wires comparator 5's fine selector to tap 22. The model bench then
measured a fine tap fraction one LSB high and gave a yield of 0 at tt (the same bench on a patched copy of the
project). The unit tests show the size of slip that the yield sees: with comparator sigma 4 mV and segment sigma
0.22 %, one tap moved by 0.3 LSB drops the yield to 0.84 and one moved by 0.1 LSB leaves it at 0.98.

4 Run time
----------

A run took 3.5 CPU-minutes at tt and ff_hot and 5.1 at ss_cold, with at most three ngspice runs at a time. The
offset deck takes 79 to 103 s and the kick deck 99 to 155 s of it. At ss_cold five of the kick deck's seven
operating points fail dynamic gmin stepping and need true gmin stepping, which is slow. Replacing the core by
ideal sources in the kick deck saved about a fifth at tt, but it would lose the kick that reaches vref through the
buffer, so the core stays.

5 Seeds placed after the kit's header
-------------------------------------

The first ladder mismatch deck placed ``.option seed=K`` after the corner section, as the kit's mismatch switch
must be. ngspice keeps the first seed it reads, and signoff's header already sets one, so seeds 1 and 7 gave
byte-identical ladders with only a warning in the log. The decks now put the seed ahead of the header and the
mismatch switch after it.
