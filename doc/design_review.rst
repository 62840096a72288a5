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
     - whole bench prints ``vref_excursion_mv`` over each conversion and converts twice from sleep, 13 us
       apart. The excursion has been above 1 mV at every corner since vref's capacitor was cut to 2.05 pF for
       the start-up (datasheet, section 6, and R45).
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
       model's vtop against the transistors' (``ladder_top_error_mv``) at every corner, met as computed, but
       the comparison cannot fail yet (R31, open).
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
inside the specification's ranges. The findings are given in the following table. R30 and R31 are left open for
the rework of the model.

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
     - The next strobe is decided at the edge of each strobe from the synchronised cont and the range, and a
       cont seen only at the capture arms the strobe again, so the next code follows one or two edges later
       (control notes, section 7.1).
     - logic bench, groups cont rising and cont pulse in a single conversion, each cycle 0 to 7 at four
       phases, on the RTL and the gate netlist in CI and on the routed netlist by ``make logic-routed``.
   * - R26
     - ``cont`` falling in cycle 2 of a continuous wake gives a strobe after wake has fallen.
     - Degrades
     - The strobe of each high half is decided one edge ahead, and the capture ends the sequence only when no
       strobe was armed for its high half, so every strobe lies inside the wake (control notes, section 7.2).
       The same holds for the restart after a range change.
     - logic bench, groups cont falling and cont dip in a continuous wake and in a range restart, with wake
       judged 100 ns after each strobe edge and at its falling edge.
   * - R27
     - An ``en`` edge while busy, or an ``en`` pulse that straddles no rising clock edge, is dropped without a
       trace, and the datasheet states two rules.
     - Degrades
     - The rule is kept and stated once, in the datasheet's port table: en must be high for one clock period
       plus 10 ns and low as long between rises, a rise while busy may be dropped, and en held high gives one
       conversion (control notes, section 7.7).
     - logic bench, groups en pulse of half a period (20 phases), of one period (10 phases), en held high and
       en edge while busy.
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
     - The flow repairs hold with a 0.35 ns margin (``HOLD_SLACK_MARGIN``) and keeps the 5 % derate. The worst
       hold slack is 1.068 ns at the slow corner and 0.341 ns at the fast corner (control notes, section 9).
     - flow bench (rows of the logic's slack at slow and fast) in CI.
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

8 Review of the start-up repair and the wake
============================================

The landed repair of the start-up and the wake was read as netlists, decks and waveforms by two reviewers, one as
a circuit designer with short runs of their own and one as an integrator taking the macro into a chip. The next
work (the repairs, the drawn bank, the control and model work and the plan of the assembled macro) was then
reviewed before hand-over. The findings are given in the following table. R49, R53, R54 and R56 are left open for
the work named in their rows, and R55 is taken into the comparator repair.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - buffer_strobe_margin judged the 1 mV band against the last sample of a 12 us run, while vref was still
       recovering from the wake, and on tap 19 alone, with the strobe time typed in. It read 4.32 us at
       g_ff_lv_hot_rchigh where a 60 us run gave 3.18 us, and 3.83 us at ss_cold where tap 22 entered its band
       only at 4.19 us.
     - Row judged wrongly both ways
     - The buffer bench wakes the chain in each range and judges vtop and all fifteen selected taps of each
       range against an operating point of the awake chain, and takes the strobe's cycle from the control's
       RTL. It prints the slowest node and range.
     - buffer bench at every corner (row buffer_strobe_margin); tests/test_post_buffer.py; the grid of 40
       corners (crossing corners record, section 6; reference buffer and ladder design notes, section 14).
   * - R44
     - The margin had two causes. At slow corners with high R and C the 2 MOhm ladder charging about 1.1 pF of
       comparator inputs set it. At hot corners with high R and C taps 25 and 26 overshot by 1.1 mV 3.5 us
       after wake and vref's tail pulled them back.
     - Degrades margin
     - The ladder is 1.4 MOhm (0.26 uA more while awake). The overshoot came from comp_n's preamplifier
       in triode under overload, whose input then coupled its slowly recovering output to the tap. The
       preamplifier clamps of R46 keep it out of triode, and the ibias line, whose kick at wake moved every
       bias line for a microsecond, is no longer kicked (channel order, a vss shield and xmce). No settle
       cycle was added and wake is not raised earlier.
     - buffer bench margin at 40 grid corners, at least 1.09 us (crossing corners record, section 6; design
       notes, sections 16 to 18); whole bench energy at three corners.
   * - R45
     - vref dipped 2.2 to 2.3 mV at wake and recovered with a time constant of about 25 us, so it was 1.0 to
       1.2 mV low at the strobe. whole's vref_excursion_mv reported the dip, not what the thresholds see.
     - Degrades margin
     - The pair's charge is returned rather than absorbed. vcas is parked on the ibias diode stack asleep, so
       the drawn charge no longer depends on the supply, and an NMOS finger on vin with vout on both sides
       (xmk) returns it as vtop rises. xcv is unchanged. whole prints vref_strobe_error_mv beside the dip.
     - buffer bench vref_strobe_error_mv within 0.29 mV of the awake operating point at every CI and grid
       corner; whole bench at every corner (design notes, section 15).
   * - R46
     - At g_ff_lv_hot_rchigh the latch bench read errors_n = 2. Comparator 9 decided 1 for an input 10 mV under
       tap 18, 0.45 us after the input stepped down from 0.5 V over it. Its preamplifier outputs had collapsed
       (pre_vin 0.56 V on a 0.55 V tail, pre_ref 1.74 V) and came back with a time constant of about 0.19 us.
       The same overload comes at every wake, when the taps rise from 0 V past vin.
     - Wrong code inside the ranges
     - Both comparator types hold their preamplifier outputs within about 0.45 V of each other with an
       anti-parallel pair of diode-connected LVT devices (comp_n PMOS 0.42 by 1 um, comp_p NMOS 1 by 1 um), so
       the input pair stays saturated. comp_n's loads are 2.2 MOhm in three segments (were 2.9 MOhm in four), and
       comp_p's 1.8 MOhm (were 2.2 MOhm), whose pair had been in triode at its lowest tap at fs, 70 C
       (errors_p = 2 at g_fs_lv_hot_rchigh). The ports are unchanged and no equaliser was added (R55).
     - latch bench, errors_p and errors_n 0 at all 40 grid corners, decisions within 27.9 ns, and single
       conversions from sleep 0.2 fine-range LSB from a comp_p and a comp_n threshold at the worst latch corners,
       no error (crossing corners record, section 6); offset sigma 2.1 to 3.7 mV and kickback -0.25 and 0.5 to
       0.75 mV at those corners (comparator design notes, section 11); offset bench at every CI corner in CI;
       latch and kick benches at the CI corners, run by hand until the drawn comparators' rows take them.
   * - R47
     - ``cont`` takes effect only when it is high at an ``en`` edge or early in a single conversion. Raised
       while asleep, or from cycle 3 of a single conversion on, it is ignored and valid stays high over the old
       code, so a controller that raises cont to follow the rail reads a stale code as live. The datasheet
       says that cont holds the converter awake and registers a code at every edge.
     - Silent stale code
     - cont passes its own two-flop synchroniser on the free-running clock and requests a wake as a rise of
       en does, so it starts or continues continuous conversion at any time. After cont falls at most two more
       codes are registered and busy is low within 9 us. The port table gives both (control notes, section
       7.3).
     - logic bench, groups cont rising and cont pulse while asleep, cont rising, falling and dipping in each
       cycle of a single conversion, a continuous wake and a range restart.
   * - R48
     - In cont the binary code is rewritten at every clock edge while valid and busy stay high, and all four
       bits can change at once, so a controller on its own clock can read 0 or 15 during a change. No digital
       pin has a stated timing, range and cont are sampled unsynchronised at cycle 0 without a word on it, and
       en held high through the release of reset starts a conversion.
     - Silent wrong code
     - valid is a flop on the falling clock edge and is low for half a period before and after every change of
       code and range_q. In cont a code is still registered at every edge, valid stays high while successive
       strobes agree and low while every strobe changes the code, and a reader keeps a code sampled with valid
       high through synchronisers of equal length. The en synchroniser reads en high in reset, so en held high
       across the release starts nothing. cont is synchronised, and
       range carries a stated setup rule. The flow's STA gives the timing of every digital pin at slow and fast
       (control notes, sections 7.4, 7.5, 7.7 and 10; datasheet, section 4).
     - logic bench, six readers on their own clocks (0.37, 1.3 and 7 MHz) for 400 us of cont with vin and
       range moving, and the monitor that code and range_q change only with valid low; groups reset in a
       single conversion and in a continuous wake; the reset test with cont toggled; flow bench pin table.
   * - R49
     - The datasheet gives no electrical characteristics over the ranges (minimum, typical and maximum with
       their conditions), no untrimmed threshold accuracy, no vin range or input capacitance, no peak current
       while awake, no area of the whole macro and no list of views.
     - Blocks use
     - Open, for the model and datasheet issue: a characteristics table from the grid runs and the model, each
       figure naming its run.
     - Open. The datasheet.
   * - R50
     - Figures disagreed between documents. The README gave other areas for the three drawn cells than the
       datasheet and the GDS, the pending list another ladder-top line regulation than the datasheet, R1 a vref
       excursion under 1 mV at every corner where the CI run read more at each, and the model agreement stood
       as met although R31 says that it cannot fail.
     - Misleads
     - Each figure stands once, in the datasheet's tables, from the last CI run named in its introduction,
       or from the run that its table names. The README holds one table of the sign-off rows from the same run,
       and the pending list and the notes refer to the datasheet. The areas are those of the GDS, R1 is
       reworded, and the model agreement is shown as met as computed but unable to fail yet. Earlier runs and
       designs are kept in the layout notes, section 8.
     - Reading at each review. The areas were checked against the bounding boxes of the drawn cells' GDS.
   * - R51
     - ``make test`` failed on a fresh machine, which has no pytest, because CI installed it from Debian and
       put the system Python first on PATH for the post scripts. It is the whole sign-off, about 25 minutes on
       8 cores, and there was no shorter target for daily work. The README carried the history of earlier runs
       and designs.
     - Blocks a newcomer
     - ``make`` makes a venv from the system Python, installs pytest and gdstk into it, and numpy where the
       system has none, and puts it first on PATH for the unit tests, post scripts and command benches. CI runs
       ``make test`` alone and installs only what Debian must provide where it is missing. ``make quick`` runs
       the unit tests and the buffer bench at tt. The history moved to the layout notes, section 8.
     - A fresh clone with an empty HOME: ``make unit`` and ``make demo``. CI.
   * - R52
     - The routed control's clock tree balances latency across the three clock gates with ten delay buffers.
       With the tree's own, seventeen clkbuf_8 cells sit on the free-running clock and toggle asleep, about
       0.084 pJ each a cycle, which adds about 1 uA asleep. The asleep rows simulate the synthesised netlist,
       which has no tree, so the delivered view would miss the 0.8 uA stretch row unseen. The whole bench at tt
       on the routed netlist of e244348 read 1.066 uA asleep.
     - Silent miss of the main figure on the delivered view
     - The free-running clock has one root buffer and no tree, ``-no_insertion_delay`` keeps the gated trees
       unpadded, and hold is repaired on the data paths. Eight cells take the free-running clock (were 25).
       ``make`` runs the flow to its final GDS and DEF and writes the routed netlist as SPICE, which the whole
       and codes benches simulate. The whole bench reads 0.352, 0.298 and 0.458 uA asleep at tt, ss_cold and
       ff_hot (1.066, 1.197 and 1.364 uA on the routed control of d7acdc2). dlygate4sd3_1, whose kit models draw
       70 nA at ss and 0 C, is kept out of the hold repair (control notes, sections 8 and 9).
     - whole bench asleep rows on the routed netlist in CI; netlist_spice.py's count of the cells on the clock
       and a unit test that one buffer drives them; the macro's asleep row when the macro is built.
   * - R53
     - LVS of a macro against the top-level netlist cannot pass, because that netlist holds nine ideal
       wire-load capacitors and defines neither the leaf cells nor the control.
     - Blocks the macro
     - Open, for the drawing and macro work: the top level holds devices and instances only, the wire-load
       estimates move into a load subcircuit that the models configuration's decks include, and the macro's
       schematic is a list of files.
     - Open. The macro's LVS.
   * - R54
     - The macro cannot be assembled as planned. The flow writes no final GDS and runs only as a bench, the
       control's pins lie on all four sides, and no single row can place every comparator under both of its
       taps, because tap 18 feeds comparator 9 in the full range and comparator 2 in the fine range.
     - Blocks the macro
     - Open, for the drawing and macro work: ``make`` runs the flow to its final GDS and DEF, the flow places
       the bank's pins on one edge in bank order and the assembly reads their positions from the DEF, and the
       ladder cell presents r1 to r15 in comparator order.
     - Open. ``make`` from a clean clone, and the macro's DRC and LVS.
   * - R55
     - Equalising the preamplifier outputs while the clock is low cannot mend R46. The strobe is the
       comparators' only clock, so the equaliser would release at the decision edge. Against the
       preamplifier's time constant of about 0.19 us and 5 to 27 ns of decision time, the gain would fall from
       5.6 to about 0.3, so the StrongARM's offset would reach the input as 10 to 27 mV and break the offset
       rows and the DNL yield.
     - Would break locked rows
     - Taken into the comparator repair of R46, which clamps the outputs' swing instead and adds no clock phase.
     - The offset benches of R46 at the grid's worst latch corners and at every CI corner.
   * - R56
     - The drafts' CI shares added up to 200 CPU-minutes, about 112 to 115 minutes on 2 cores with the idle
       tails of running no more simulations than cores, against the 120-minute limit. A control simulated in
       every buffer run would alone add about 9 minutes.
     - Would block CI on 2 cores
     - Open, for the drawing and macro work: one budget in the plan with a share for each piece, the macro's
       rows at two corners, and the strobe's cycle read from the RTL by the buffer bench.
     - Open. Wall and CPU minutes of a measured two-core run in the closing notes of the drawing and the macro.

9 Faults found after landing
============================

A fault found in a landed design is kept here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R57
     - A 20 us supply dropout left vref near 0.5 V, the OTA starved, at ss_cold and seven grid corners.
     - Every code wrong
     - A core-current replica gates the release, and a supply-return kick drives a second injector.
     - core_dropout row, ``make grid``
   * - R58
     - With the control's cells as drawn and en 30 ns before its sampling edge, the average read 10.70 uA at tt.
     - Over a limit
     - wake falls as the last strobe ends; the gated trees use clkbuf_2.
     - average_current_late row
