=====================================
backuprailgauge design review record
=====================================

1 Result
========

The plan was reviewed against the specification before any circuit was designed, by hand calculation and by
working concrete cases through it. The plan was fixed for every finding. The table below keeps each finding,
its fix and the test or run that now covers it. A case that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ibias leg on pg sat at Vds = 0 asleep and dumped channel charge onto pg at wake, moving vref by
       40 to 65 mV at the strobe.
     - Blocks conversion
     - ibias flows at all times. ref_buf sinks it in one diode, awake and asleep, and switches only the mirrors
       behind it, so the leg's drain never moves. A steered dummy diode was not used, because the mirror line
       would then start from 0 V at every wake. The buffer pair was later cut to 4 um2 a side and a 5 pF
       capacitor added on vref, because the pair's own gate charge pulled vref down 210 mV at wake.
     - whole bench prints ``vref_excursion_mv`` over each conversion (under 1 mV at every corner) and converts
       twice, 10 us apart, from sleep.
   * - R2
     - In cont a registered strobe stayed high, so the latches never reset and the code froze. range was latched
       only at cycle 0.
     - Blocks code centres
     - The strobe is the gated clock's high half. In cont, range is sampled at every edge and a change restarts
       the settle cycles, so no strobe falls on moving taps.
     - codes bench at every corner. logic bench, cont sequence with a range change.
   * - R3
     - A PMOS-input StrongARM resets its outputs low, so a NAND SR latch read 1 during reset.
     - Blocks conversion
     - comp_p has a NOR SR latch, comp_n a NAND one. ctrl captures q one half-cycle after the strobe falls.
     - whole and codes benches in CI. The latch bench checks q through the reset for both types at tt, ss_cold
       and ff_hot, run by hand, because no locked row reads it and CI skips it.
   * - R4
     - The buffer could not recharge the taps and a 4 MOhm ladder could not settle within three cycles at ss,
       1.62 V and 0 C.
     - Blocks wake time
     - Ladder about 2 MOhm, buffer tail about 2.5 uA, comparator inputs counted in the settling budget.
     - buffer bench prints ``settle_us`` of vtop and tap 19. whole bench at ss_cold converts from sleep.
   * - R5
     - Enable to valid was counted as 7 us. With en just after an edge it is 8 us.
     - Degrades margin
     - Budget 8 us, at most one more settle cycle.
     - whole bench raises en 20 ns after a clock edge at every corner. logic bench checks 8 us.
   * - R6
     - vtop sits about 20 mV below vref, so centres placed from vref read fine codes one high.
     - Blocks conversion
     - Every bench places its centres from the measured vtop.
     - whole bench measures vtop awake in a first run, codes follows the live vtop. The model bench sets the
       model's vtop against the transistors' (``ladder_top_error_mv``) at every corner.
   * - R7
     - An ungated ctrl spends 0.4 to 0.8 uA asleep on its clock.
     - Degrades asleep current
     - ctrl is clock-gated with sky130_fd_sc_hd__dlclkp. Asleep, only the three flops of the en synchroniser
       are clocked.
     - whole bench ``i_sleep_ua`` with the clock running and the gate netlist at transistor level.
   * - R8
     - Standard-threshold strong-inversion mirrors pushed pg below the OTA's output range at ss, 1.62 V, 0 C.
     - Blocks TC and every ss_cold row
     - Weak or moderate inversion mirrors with a threshold flavour chosen for the pg range.
     - vref bench prints the OTA output ``pg_v`` at every corner, tc bench at ss_cold and ff_hot.
   * - R9
     - The mirror term of the reference error was a third of its real size.
     - Degrades reference sigma
     - Mirrors of about 1000 um2 a device, pnp_05v5_W3p40L3p40, a 6 mV budget.
     - vref bench with 30 fixed-seed mismatch samples.
   * - R10
     - Start-up injector leakage into pg reaches vref at about 9 mV per nA.
     - Blocks TC at ff_hot
     - The injector may leak at most 50 pA at ff, 1.98 V, 70 C.
     - vref bench prints ``inject_na`` at every corner, tc bench at ff_hot.
   * - R11
     - A 10 um2 comp_p pair gives 5.5 mV of offset sigma and about 92 % fine DNL yield.
     - Blocks fine DNL
     - comp_p pair devices about 30 um2, comp_n about 10 um2.
     - latch bench with 30 mismatch samples at tt, run by hand (3.14 mV sigma for comp_p, 2.17 mV for comp_n,
       no wrong decision). offset bench in CI, and the model's fine DNL yield at every corner.
   * - R12
     - Two flops sampled range at one edge, so a code could be reported in the wrong range.
     - Silent wrong range
     - One flop drives both fine and range_q.
     - logic bench toggles range at the sampling edge and checks that every valid code matches range_q.
   * - R13
     - A whole run is as long as a codes run in CPU time.
     - Degrades CI time
     - 10 minutes are allowed for both.
     - CI time recorded with each landing.
   * - S1
     - valid had no defined fall. A controller that raised en with a new range could read the old code as new,
       and, with range_q already updated, in the wrong range.
     - Silent wrong code
     - valid falls at cycle 0, together with the range_q update, and rises only with the new code. The
       controller waits for the rising edge of valid after en.
     - logic bench checks valid low at cycle 0 in every conversion, and that no valid code disagrees with
       range_q. whole bench reads each code on the rising edge of valid.

2 Review of the first cut
=========================

The first cut was read as netlists, decks and waveforms and run once more from a clean clone, with the short
benches at six crossing corners. The findings and the tests or runs that now cover them are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - loop.sp and buffer.sp opened their loops by altering devices inside bg_core and ref_buf by name, which an
       extracted netlist renumbers.
     - Blocks both stability rows after layout
     - bg_core has an OTA output port ``amp`` that the level above joins to ``pg``, and ref_buf a feedback input
       ``fb`` that the top level ties to the ladder top as a Kelvin sense. The Tian probe sits between the two
       ports.
     - loop and buffer benches on the extracted cells at every corner (core loop 66.1 to 67.9 deg and buffer 86.0 to 88.8 deg at the crossing corners, buffer 86.6 to 88.1 deg extracted at the locked corners).
   * - R15
     - The ladder top drifted five times more than vref (43.5 to 53.1 ppm/C) and moved 12 mV/V with the supply,
       from the buffer's closed-loop output resistance against the ladder and from M1's drain following vdd.
     - Degrades full-scale accuracy
     - NMOS-input buffer with an LVT cascode that holds both pair drains at one voltage, a 5.1 uA tail of
       sixteen W=2 L=2 units, a W=30 L=10 LVT load, start mirror units equal to the bias diode with a
       cascode, and xcv grown to 8.2 pF for the pair's wake charge.
     - tc prints ``vtop_tc_ppm`` and ``vtop_line_mv_per_v`` at every corner as the project's stretch rows
       (vtop_tc_ppm 15.6 to 20.0 and vtop_line_mv_per_v 2.30 to 2.37 at the crossing corners, on the extracted core).
       The line stays above its 2 mV/V aim after four recorded attempts.
   * - R16
     - Every strobe kicks the shared input through the 100 kOhm source, and a comparator near its threshold
       decides while fourteen others kick.
     - Degrades transition accuracy
     - None needed. The threshold of one comparator of each type in the bank moved by 1 mV at most against the
       same comparator alone, below a tenth of a fine LSB (3.75 mV).
     - kick bench at tt, ss_cold and ff_hot, run by hand and in the crossing record. The model bench measures
       the shift again at every corner and adds it to each type's mean offset in the DNL yield.
   * - R17
     - The comparators' ``vref`` pin is a ladder tap and their ``en`` pin a bias line.
     - Degrades readability
     - Renamed ``vtap`` and ``vbias``.
     - netlist tests check every cell's ports.
   * - R18
     - No bench drove vin outside 0 to vtop, although the harvester's divider can exceed the range.
     - Leaves a normal input untested
     - The codes bench steps vin to 1.2 vtop and to 0 V in both ranges, each followed by a centre.
     - codes prints ``outside_errors`` and counts them in ``code_errors`` at every corner and under mismatch.

3 Review of the changed plan
============================

The port changes, the remedies for R15 and the plan for the drawn core, the model, the flow and the datasheet
were read against the first cut's decks and measured run times. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The added offset, mismatch, kickback, layout and model runs would bring CI to about 400 CPU-minutes,
       past the 120-minute limit on 2 cores.
     - Blocks CI on 2 cores
     - Offsets from one deck of 16 instances of each type, each threshold searched to 1 mV in six strobes, two mismatch samples of
       codes in CI and five outside it, the analog configurations side by side, codes and whole at 25 minutes.
     - wall and CPU minutes of each ``.ci/run``: 29.5 minutes and 165 CPU-minutes on 8 cores with the drawn
       core, and 34.8 minutes and 192 CPU-minutes with the model, its fault and the flow added (a second run of
       the same design took 37.6 minutes and 216 CPU-minutes). Both are over the aim, the second by about a
       quarter.
   * - R20
     - startup_sense_open patched only the schematic of bg_startup, which the benches no longer simulate once
       it is drawn.
     - Blocks the faults check
     - The fault patches layout/core.py as well, and its build remakes the GDS.
     - faults check of the converter's configuration, which must see spec:startup fail.
   * - R21
     - Decks instantiated project cells without including them, so a one-cell configuration stopped on unknown
       subcircuits.
     - Blocks the analog configurations
     - Every deck includes the schematic of every project cell it instantiates.
     - ``signoff run`` of signoff/bg_core.toml, bg_startup.toml and ref_buf.toml in CI.
   * - R22
     - The routes first given for R15 could not reach 20 ppm/C, because the tail already follows Vt/R3 and a
       cancelling mirror ratio works at one temperature only.
     - Degrades full-scale accuracy
     - The second-order terms were printed first (benches/buffer_terms.sp, ``make terms``) and mended at their
       cause, as for R15.
     - as R15, with whole's ``vref_excursion_mv`` and ``i_avg_ua``.
   * - R23
     - With comparator sigma near 4 mV, a model that fits only sigmas cannot see a systematic slip below about
       0.22 LSB.
     - Blocks the model's fault
     - The model will fit every tap fraction and each type's mean offset and sigma.
     - model bench fits all 30 tap fractions and each type's mean and sigma. Planted fault
       fine_selector_next_tap (spec:fine_dnl), and unit tests of a 0.3 and a 0.1 LSB slip.

4 Review of the drawn core, the model and the flow
===================================================

The landed design was read as netlists, layout, decks and waveforms, and the startup bench was run at 40 corners
inside the specification's ranges. The findings are given in the following table. R25 to R27 and R30 to R32 are
left open for the rework of the control and the model.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Start-up missed 1000 us at fs and ff, 1.62 V, 70 C, high R and C (1022.5 and 1004.2 us after a 1 us ramp,
       core extracted), and every high-R-and-C grid corner lay between 885 and 1022 us.
     - Fails a locked row inside the ranges
     - The injector's overshoot left vref at the rail while the OTA slewed 54 pF of pg, and 8.2 pF on vref with
       R2 left a 140 us tail. A diode-connected HVT pfet from vref to pg in bg_startup ends the first, and xcv is
       cut to 2.05 pF. The slowest grid corner is now 359.6 us (the 300 us aim is not met, four attempts in the
       bandgap notes, section 10).
     - startup at the 40 corners of ``make grid``, recorded in the crossing figures; signoff/bg_startup.toml lists
       bg_core and adds fs, 1.62 V, 70 C, high R and C, so core_startup is judged there with both cells
       extracted.
   * - R25
     - ``cont`` rising in cycle 2 of a single conversion leaves busy and wake high with no strobe and a stale
       code marked valid.
     - Leaves the converter awake
     - Open, for the rework of the control.
     - Open.
   * - R26
     - ``cont`` falling in cycle 2 of a continuous wake gives a strobe after wake has fallen.
     - Degrades
     - Open, for the rework of the control.
     - Open.
   * - R27
     - An ``en`` edge while busy, or an ``en`` pulse that straddles no rising clock edge, is dropped without a
       trace, and the datasheet states two rules.
     - Degrades
     - Open, for the rework of the control.
     - Open.
   * - R28
     - The buffer bench drove ref_buf from an ideal 1.2 V and 20 nA. With the core's real vref and ibias the
       buffer settled 4.02 us after wake at ss_cold, against the strobe at 4.00 us.
     - No wake margin at the slow corner
     - The buffer bench drives ref_buf from bg_core and bg_startup, loaded by the top level's bank, and prints
       strobe_us and strobe_margin_us. An LVT start mirror brings vtop up 0.45 us sooner. The margin is still
       0.17 us at ss_cold and -0.32 us at the worst grid corner, because the ladder's tap 19 alone needs 2.79 us
       with vtop held ideal (Reference buffer and ladder design notes, section 11).
     - project row buffer_strobe_margin (at least 1 us, every corner), unmet and listed in signoff/pending;
       buffer at the 40 grid corners in the crossing figures.
   * - R29
     - The latch and offset benches biased the tails from an ideal 300 nA and placed taps from a typed 1.18 V
       ladder top, as did the model bench.
     - Offsets measured off their operating point
     - Both benches take their taps from the ladder driven by ref_buf from the core and their tail lines from
       ref_buf, and place every input against its tap as measured in the same run. The latch bench prints
       errors_p and errors_n. The model's ladder decks take the measured vtop, and its buffer deck drives each
       buffer from its own core and loads it with a real ladder (R41).
     - latch, offset and model benches at every corner (comparator and model design notes).
   * - R30
     - The model has no reference spread and never uses its drift equation.
     - Misses the model's scope
     - Open, for the rework of the model.
     - Open.
   * - R31
     - The model's ladder-top agreement compares two solutions of one operating point.
     - Degrades (the check cannot fail)
     - Open, for the rework of the model. The model's ladder and buffer decks now take vtop, vin, ibias and the
       ladder load from the real chain (model design notes, sections 6 and 7), which R41 asked for.
     - Open.
   * - R32
     - Hold slack at the fast corner is 0.10 ns, the flow's repair margin.
     - Risk of a runt strobe
     - Open, for the rework of the control.
     - Open.
   * - R33
     - In ref_buf vin ran beside fb (7.4 fF, the largest coupling on vin), and fb swings 0 to 1.23 V at every
       wake.
     - Degrades (vref kick)
     - A vss bus between vin and fb in the channel and both pair rows, and a vss strap between their met3
       risers. vin to fb is 0.78 fF extracted. vref's kick at wake is now set by the 2.05 pF left on vref for
       R24 (2.82 mV at tt), which misses the 1 mV aim and at ss_cold recovers within 1 mV before vtop settles.
     - whole's vref_excursion_mv at every corner, extracted; extracted capacitance in the buffer notes,
       section 13.
   * - R34
     - bg_core's channel buses ran the full 358.6 um width, the OTA pair was ABBA rather than cross-coupled, and
       the resistor centroids sat 0.37 to 0.44 um off the array centre.
     - Minor
     - Every bus ends at its last strap (4657 um of bus down to 639 um), the pair quads are D a c b d D over
       D d b c a D, and equal channel pitches put R2, R2' and R3 exactly on the array centre. The load keeps its
       one row, for the reason in the layout notes.
     - loop bench, extracted: wiring on na, nb and amp from 188, 189 and 167 fF to 144, 118 and 110 fF, phase
       margin moved by under 0.2 degrees; DRC and LVS of signoff/bg_core.toml.
   * - R35
     - The layout fault was caught by LVS alone. The same slip made in both views passed every row.
     - Degrades (a matching slip goes unseen)
     - Two project rows in signoff/bg_core.toml, core_tc_design (at most 20 ppm/C, extracted) and core_vref
       (1227.5 to 1252.5 mV at tt, three sigma about the design value), and a second fault made in both views.
     - fault res_end_dummies_both_views (caught by spec:core_vref at 1274.7 mV), with the LVS fault kept.
   * - R36
     - The average current's window ended at busy's fall while the supply still drew about 1 uA.
     - Degrades (the margin shown is not the awake current)
     - The window ends where one clock period of supply current averages within 10 % of the asleep level. The
       whole bench prints the current while wake is high (i_awake_ua) and the energy of one conversion above
       the asleep draw (energy_pj).
     - whole bench at every corner; tests/test_post_whole.py.
   * - R37
     - ref_buf's start-mirror cascode xmac was in triode at ss, 1.62 V, 0 C (Vds 0.049 V, Vdsat 0.049 V).
     - Minor
     - The start mirror's diode and its copies are LVT. xmac now has 0.314 V of Vds. The copies follow the
       supply more and carry more current, so vtop's line regulation rose by about 1 mV/V (stretch row
       vtop_line, already unmet) and the current while awake to 12.31 uA at tt. A cascode bias at lower density
       with a standard-Vt mirror gave xmac 0.108 V but settled 0.5 us later, so it was not kept.
     - .op at ss_cold in the Reference buffer and ladder design notes, section 12.
