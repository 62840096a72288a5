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
     - ref_buf twice, each on its own bg_core and bg_startup, unloaded and loaded by a fine-range ladder through an
       ammeter, comparators 4 and 12 on that ladder's taps, ``.noise`` at vtop of the loaded chain, ``.ac`` of the
       preamps
     - Vos_buf, Rout, vtop noise, preamp poles
   * - model/decks/ladder.sp
     - the ladder from an ideal top at the vtop of model/decks/vtop.sp, fine low and high, read at the fifteen
       selector outputs
     - fraction of every tap in both ranges, R_ladder
   * - model/decks/ladder_mm.sp
     - eight ladders under mismatch from the same top, each its own draw (256 segments)
     - segment sigma
   * - benches/offset.sp
     - 16 comparators of each type on the fine-range taps of two ladders driven by core and buffer, under
       mismatch, thresholds in six strobes
     - mean and sigma of each type's offset
   * - benches/kick.sp, cut to 3 strobes over 8 mV
     - comparator 4 and comparator 12 searched in the bank against one of each type alone
     - threshold shift of each type from the bank's kickback
   * - model/decks/vtop.sp
     - core, start-up, buffer, ladder and the comparator bank in reset, ``.op``, no mismatch
     - vtop of the transistors, for ``ladder_top_error_mv`` and as the top of the ladder decks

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

6 Ladder top from the chain
---------------------------

The ladder decks took an ideal 1.18 V top, typed in the bench, while the chain gives about 1228 mV. They now take
the vtop that model/decks/vtop.sp measures at the corner (core, start-up and buffer extracted, ladder and bank
schematic), so the two ladder decks run after it. The tap fractions and the segment sigma are ratios and moved by
less than 0.0001 LSB and 0.0001 %. The offset deck is the offset testbench, which now drives its comparators from
the core, the buffer and two ladders (Comparator design notes, section 8), and gives other draws than before.

The figures before and after are given in the following table (``signoff sim signoff/backuprailgauge.toml model
--corner CORNER``). The run before ended at tt on 2026-12-23 at 21:53 UTC, and the figures of the other corners
before are those of section 3. The runs after ended on 2026-12-23 at 22:44 (tt), 23:01 (ss_cold) and 23:03 UTC
(ff_hot).

================================= ============ ============ ============
Figure, before / after            tt           ss_cold      ff_hot
================================= ============ ============ ============
fine_dnl_yield                    1 / 0.99985  1 / 0.99985  0.99995 /
                                                            0.9997
ladder_top_error_mv               0.0050 /     0.0019 /     0.0010 /
                                  0.0046       0.0015       0.0006
comp_p offset sigma, mV           2.73 / 1.46  2.87 / 1.67  2.95 / 1.36
comp_n offset sigma, mV           2.34 / 3.26  2.27 / 3.26  2.56 / 3.37
ngspice CPU-minutes               3.81 / 2.92  5.1 / 2.92   3.5 / 1.99
================================= ============ ============ ============

The CPU times were read on a machine shared with other runs and vary by half between runs of the same deck. Run
side by side at tt, the new offset deck took 94 CPU-seconds against 48 for the old one.

7 Buffer on its own core
------------------------

The buffer deck drove ref_buf from an ideal vin at the fitted vref and an ideal ibias, loaded it by an ideal
current of vref / R_ladder, and set the preamps' input and tap at typed fractions of the fitted vref. It now
holds two buffers, each on its own bg_core and bg_startup, with vin on that core's vref and ibias on that core's
ibias. Vos_buf is the output of the unloaded buffer less its own core's vref. The other buffer drives a ladder
in the fine range through a 0 V ammeter, and Rout is the difference of the two buffers' offsets, each taken
against its own core, over the ladder current that the ammeter reads in the same operating point. Comparator 4
(comp_p) and comparator 12 (comp_n) sit in reset on that ladder's taps, biased by its buffer, with the input on
the tap and the tap pin fed through a source of 0 V and ac 1. The loaded chain is also the one whose vtop noise
is taken, so the deck turns off the ac value of its supply for the preamp analysis and those of the preamp
sources for the noise analysis. The deck needs no fitted value and runs alongside the core deck.

The figures before and after are given in the following table (``signoff sim signoff/backuprailgauge.toml model
--corner CORNER``, bg_core, bg_startup and ref_buf extracted, ladder and comparators schematic). Both runs of a
corner had the same tree apart from the buffer deck and its fit. The runs before ended on 2026-12-23 at 23:16
(tt, ss_cold) and 23:18 UTC (ff_hot), and those after at 23:19 (tt) and 23:20 UTC (ss_cold, ff_hot).

================================= ================== ================== ==================
Figure, before / after            tt                 ss_cold            ff_hot
================================= ================== ================== ==================
fine_dnl_yield                    0.99985 / 0.99985  0.99985 / 0.99985  0.9997 / 0.9997
ladder_top_error_mv               0.0046 / 0.0036    0.0015 / 0.00007   0.0006 / 0.00009
Vos_buf, mV                       -0.1032 / -0.1032  -0.4559 / -0.4559  0.1648 / 0.1648
Rout, kOhm                        18.368 / 18.367    21.462 / 21.459    15.579 / 15.578
ladder current, nA                622.8 / 617.1      563.7 / 558.0      700.5 / 694.5
preamp pole p, MHz                1.461 / 1.462      1.159 / 1.159      1.900 / 1.900
preamp pole n, MHz                1.308 / 1.308      1.003 / 1.002      1.785 / 1.785
vtop noise (estimate), uV rms     562.8 / 562.7      532.1 / 532.1      599.7 / 599.3
buffer deck, CPU-seconds          3 / 6              4 / 4              4 / 4
ngspice CPU-minutes               1.97 / 2.22        2.03 / 2.35        2.16 / 1.72
================================= ================== ================== ==================

The ladder current before is the ideal load, which took vref rather than vtop over R_ladder and was about 1 % high.
Rout barely moves, because the buffer is linear over that step. The model's vtop now meets the transistors' within
4 uV at tt, where vref is interpolated between points of the temperature sweep, and within 0.1 uV at the other two
corners, which lie on sweep points. The CPU times were read on the shared machine, and the spread of the whole run
comes from the offset and kick decks.
