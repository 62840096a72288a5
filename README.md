# backuprailgauge

backuprailgauge is a 4-bit, two-range flash monitor for the storage rail of an energy-harvesting power-management
chip in SKY130. A sub-threshold bandgap runs at all times. The reference buffer, the 32-segment ladder and fifteen
preamplifier and StrongARM comparators are woken by `en`, take one sample and are put back to sleep by the
conversion control, so the converter draws well under 1.5 uA between samples. The full range spans 0 to the
buffered reference, and the fine range is its upper half. The rail arrives through a divider of about 100 kOhm.
Supply is 1.62 to 1.98 V and temperature 0 to 70 C. There is no trim.

```
 always on                                   awake only (wake from ctrl)

 bg_startup --pg--+                          +-- ladder: 32 segments from vss to vtop ------+
 bg_core ---------+--vref--> ref_buf --vtop->|   comparator k selects tap 2k (full range)   |
   pnp 1:8, 5T OTA          ibias -> (en)    |   or tap 16+k (fine range)                   |
                            vbn, vbp         +---------------------+------------------------+
                                                                   | r1 .. r15
 vin --[100 kOhm]--> comp_p x 8, comp_n x 7: preamp, StrongARM, SR latch
                                                                   | q1 .. q15
 clk rst_n en range cont --> ctrl (sky130_fd_sc_hd, clock-gated) --> code[3:0] range_q valid busy
```

## 1 Results

The figures below come from the clean-clone run of `.ci/run` on this design (`signoff run
signoff/backuprailgauge.toml` and the three cell configurations), with bg_core, bg_startup and ref_buf extracted
from their layout and the ladder, the comparators and the control's gate netlist as schematics. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The rows that
the specification sets at typical alone show only tt. tc gives the worst of its three supplies.

| Row (bench)                                   | Limit         | tt         | ss_cold    | ff_hot     |
|-----------------------------------------------|---------------|------------|------------|------------|
| Asleep current (whole), uA                    | 1.5 (0.8)     | 0.308      |            |            |
| Average current, en to sleep (whole), uA      | 10            | 7.36       |            |            |
| Enable to valid code (whole), us              | 10            | 7.98       | 7.98       | 7.98       |
| Wrong codes, two conversions (whole)          | 0             | 0          | 0          | 0          |
| Wrong codes, 32 centres and 4 outside (codes) | 0             | 0          | 0          | 0          |
| Same, two mismatch samples (codes)            | 0, own row    | 0, 0       |            |            |
| Reference sigma, 30 samples (vref), mV        | 10            | 3.50       |            |            |
| Reference TC (tc), ppm/C                      | 120           | 9.22       | 9.57       | 9.01       |
| Line regulation (vref), mV/V                  | 1, stretch    | 0.77       |            |            |
| Start-up, 1 us and 1 ms ramps (startup), us   | 1000          | 288, 77    | 360, 199   | 316, 63    |
| Core loop phase margin (loop), deg            | at least 45   | 64.3       | 65.5       | 63.1       |
| Buffer phase margin (buffer), deg             | at least 45   | 87.10      | 86.45      | 87.71      |
| Buffer settled before the strobe (buffer), us | 1, own row    | 0.86       | 0.17       | 1.39       |
| comp_p offset sigma, two samples (offset), mV | 4, own row    | 2.58, 1.90 | 3.05, 2.33 | 2.05, 1.46 |
| comp_n offset sigma, two samples (offset), mV | 4, own row    | 2.56, 1.73 | 2.58, 1.73 | 2.56, 1.73 |
| Ladder top TC (tc), ppm/C                     | 20, stretch   | 17.6       | 18.5       | 17.0       |
| Ladder top line (tc), mV/V                    | 2, stretch    | 3.25       | 3.54       | 3.18       |
| Fine-range DNL yield (model)                  | at least 0.95 | 1          | 1          | 1          |
| Model ladder top against transistors, mV      | 2             | 0.0036     | 0.0001     | 0.0001     |
| Route violations, control (flow)              | 0             | 0          |            |            |
| Setup slack, slow and fast (flow), ns         | at least 0    | 793.7, 798.0 |          |            |
| Hold slack, slow and fast (flow), ns          | at least 0    | 0.530, 0.102 |          |            |

The whole bench also gives an asleep current of 0.260 uA at ss_cold and 0.407 uA at ff_hot and an average
current of 5.67 and 9.88 uA there. The average runs from the rising edge of `en` until one clock period of supply
current comes within 10 % of the asleep level again (8.76 us later at tt). While wake is high the converter draws
12.31, 9.75 and 16.32 uA at tt, ss_cold and ff_hot, and one conversion costs 111.1, 79.5 and 161.3 pJ above the
asleep draw. The largest vref excursion during a conversion is 2.82, 2.18 and 3.59 mV, above the 1 mV aimed at,
because vref's capacitor was cut to 2.05 pF for the start-up (bandgap design notes, section 10). The buffer settles
within 3.14, 3.83 and 2.61 us of wake, which leaves less than the 1 us asked for before the strobe at tt and
ss_cold. That project row is listed in `signoff/pending`, because the ladder and the comparator inputs alone take
2.79 us at ss_cold (reference buffer and ladder design notes, section 11). The ladder top's line regulation is
above its 2 mV/V aim, a stretch row of the project's own, also listed there.

The start-up, the core loop and the buffer were also run, core extracted, at a grid of 40 corners inside the
ranges (`make grid`,
crossing corners record, section 5). The start-up settles within 360 us at every one of them, and the core loop keeps
at least 61.7 degrees. The buffer leaves less than 1 us before the strobe at 21 of them, at worst -0.32 us at ff,
1.62 V, 70 C with R and C high.

In the clean-clone run of `.ci/run` at 3f58de9 (25.0 minutes of wall time and 125.6 CPU-minutes, user plus system
time of its process tree, on 8 cores; 24.7 and 123.5 at 247e874, the same design before these figures were written)
the converter's configuration ends SIGNOFF OPEN, because its one failing row, buffer_strobe_margin, is on the
pending list. bg_core, bg_startup and ref_buf end SIGNOFF PASS, and every planted fault was caught: the converter's
three, bg_core's two (one by LVS and one by the core_vref row) and bg_startup's.

The paragraphs and the table below were made on the design at 49f615b, before the start-up repair and the
buffer's bench on the real core.

All four configurations ended SIGNOFF PASS in that run, and the converter's three planted faults were caught
(startup_sense_open, encoder_priority and fine_selector_next_tap, which the model's yield sees at 0 at every
corner). The run took 34.8 minutes of wall time and 192 CPU-minutes on 8 cores, over the 30 minutes and about
155 CPU-minutes aimed at. The five codes runs take about 90 of those CPU-minutes, and the two mismatch samples
start only once the locked rows' runs have taken their cores. A second clean-clone run, with the codes mismatch
row placed ahead of the offset rows, took 37.6 minutes and 216 CPU-minutes with every run about a tenth slower,
and its samples started only 15 s earlier, so the rows keep their first order.

The rows that moved when the core was drawn are set against the bare schematics of bg_core, bg_startup and
ref_buf in the following table (extracted from the CI run above, schematic from `signoff sim
signoff/backuprailgauge.toml BENCH --corner tt,ss_cold,ff_hot --schematic` for whole, tc, loop and startup, and from
the buffer runs of the layout notes). The schematics have lost their wire-load estimates, so the difference is the
drawn wiring. The asleep current, the TC of vref and the wake time did not move.

| Figure (bench)                          | Extracted, tt / ss_cold / ff_hot | Schematic, tt / ss_cold / ff_hot |
|-----------------------------------------|----------------------------------|----------------------------------|
| Average current (whole), uA             | 6.81 / 5.39 / 8.80               | 7.04 / 5.60 / 9.11               |
| vref excursion in a conversion, mV      | 0.88 / 0.69 / 1.17               | 0.63 / 0.49 / 0.81               |
| Start-up, 1 us ramp (startup), us       | 719 / 856 / 605                  | 679 / 814 / 567                  |
| Start-up, 1 ms ramp (startup), us       | 476 / 680 / 315                  | 433 / 621 / 274                  |
| Core loop phase margin (loop), deg      | 67.1 / 68.1 / 66.3               | 68.2 / 69.1 / 67.5               |
| Buffer phase margin (buffer), deg       | 86.97 / 86.57 / 88.12            | 80.88 / 79.57 / 83.27            |
| Ladder top TC, corner supply (tc), ppm/C | 18.0 / 18.8 / 17.0              | 17.0 / 17.7 / 16.1               |
| Ladder top line (tc), mV/V              | 2.27 / 2.36 / 2.36               | 2.28 / 2.38 / 2.38               |

The five-sample run of the codes bench (`make codes5`, tt, core extracted) gave no wrong code in any sample, with
the awake vtop of the samples between 1222.7 and 1235.8 mV (sigma 5.28 mV).

The areas of the drawn cells (`CELL.area_um2`) are 147 um2 for bg_startup, 72 784 um2 for bg_core and 6 881 um2
for ref_buf. The model's parameters at each corner are in the converter model notes (section 3), and the flow's
settings in the conversion control notes (section 5). The flow rows sit at one corner because the flow runs its
own slow and fast Liberty corners with a 5 % derate. The datasheet, doc/datasheet.rst, gives the ranges, timing,
currents and curves.

## 2 Ports

The top level `backuprailgauge` (cells/backuprailgauge.spice) has the ports listed in the following table.

| Port          | Direction | Function                                                                       |
|---------------|-----------|--------------------------------------------------------------------------------|
| vdd, vss      | supply    | 1.62 to 1.98 V                                                                 |
| vin           | input     | rail through a divider of about 100 kOhm                                       |
| clk           | input     | 1 MHz clock, free-running                                                      |
| rst_n         | input     | asynchronous reset, active low, released on the clock                          |
| en            | input     | a rising edge starts one conversion; edges while busy are ignored              |
| range         | input     | 0 for the full range (0 to vtop), 1 for the fine range (vtop/2 to vtop)        |
| cont          | input     | 1 holds the converter awake and registers a code at every clock edge           |
| code0 .. code3| output    | code, code0 the least significant bit                                          |
| range_q       | output    | range of the conversion under way or of the code shown                         |
| valid         | output    | falls at cycle 0 of a conversion, with range_q, and rises with the new code     |
| busy          | output    | high from cycle 0 until the code is registered                                 |

A conversion takes eight clock cycles from `en` (cycle 0 is the third rising edge after it). The controller must
wait for the rising edge of `valid` after raising `en`, because `valid` stays high from the previous conversion
until cycle 0. In `cont` a change of `range` drops `valid` for five cycles while the taps and the comparators settle.

## 3 Cells and configurations

Each leaf block is one SPICE subcircuit in `cells/`. bg_core, bg_startup and ref_buf are drawn by
`layout/core.py` (gdstk), and their sizes in the schematic follow the drawing. The other cells keep an estimate of
their wiring as small capacitors. The cell ports are given in the following table.

| Cell       | Ports                                     | Drawn |
|------------|-------------------------------------------|-------|
| bg_core    | vdd vss vref amp pg ibias                 | yes   |
| bg_startup | vdd vss vref pg                           | yes   |
| ref_buf    | vdd vss en vin vout fb ibias vbn vbp      | yes   |
| ladder     | vdd vss vtop fine r1 .. r15               | no    |
| comp_p     | vdd vss vin vtap vbias clk q              | no    |
| comp_n     | vdd vss vin vtap vbias clk q              | no    |

The top level joins bg_core's OTA output `amp` to `pg`, and ties ref_buf's feedback input `fb` to the ladder top
as a Kelvin sense. The loop and buffer benches break those two joins with a Tian probe, so they run unchanged on
the schematic and on the extracted netlist.

The sign-off configurations are given in the following table.

| Configuration                  | Kind   | Judges                                                                      |
|--------------------------------|--------|-----------------------------------------------------------------------------|
| signoff/backuprailgauge.toml   | models | every row of the converter, with the three drawn cells extracted            |
| signoff/bg_core.toml           | analog | bg_core's DRC, LVS, TC and reference value, and two planted layout faults   |
| signoff/bg_startup.toml        | analog | bg_startup's and bg_core's DRC and LVS, and start-up with both extracted    |
| signoff/ref_buf.toml           | analog | ref_buf's DRC, LVS and phase margin                                         |

In a one-cell configuration only the cell it names is extracted. The other drawn cells then run as bare
schematics, without wiring capacitance, because drawing them removed their wire-load estimates.
signoff/bg_startup.toml lists bg_core as well, so that its start-up row runs with both cells extracted, and adds
the corner fs, 1.62 V, 70 C with R and C high, where the start-up was slowest before its repair.
`signoff/outside/` holds three configurations that CI does not read: the crossing corners and the grid of 40
corners inside the ranges (`make crossings` and `make grid`, recorded in doc/crossings.rst), and the drift terms of
the ladder top on the schematic.

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the build machine, together with ngspice,
Yosys (with `read_slang`), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`
(with OpenROAD and OpenSTA), numpy and the sky130A kit under `$PDK_ROOT`. gdstk is installed from PyPI into
`build/venv` by `make`, and matplotlib into `build/plotenv` by `make curves`. `signoff run` ends with one verdict
line, and only SIGNOFF PASS is signed off. Rows not met yet stand in `signoff/pending` with their reasons, and make the verdict SIGNOFF OPEN.

## 5 Commands

`make` synthesises the conversion control, writes its gate netlist as SPICE for the benches, and draws the core
into `build/gds`.

`make test` runs the unit tests, then `signoff run` on every configuration in `signoff/` side by side, then prints
`signoff/pending`. It is what CI runs.

`make demo` runs the whole-converter bench at the typical corner and prints its codes, times and currents.

`make flow` places and routes the conversion control with the stock OpenROAD flow into `build/flow`, as the
bench `flow` does in CI.

`make plots` writes the layout views in doc/plots. `make -j5 datasheet-runs` makes the runs that the datasheet's
curves come from, and `make curves` then writes those curves into doc/plots and prints the figures that the
datasheet quotes from the same runs. `make crossings` runs the crossing corners, `make grid` the start-up, loop,
buffer and tc benches at the 40 grid corners, `make codes5` the
code centres with five mismatch samples, and `make terms` the drift terms of the ladder top. None of them is run
by CI.
