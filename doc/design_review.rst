Design review
=============

The plan was reviewed before design by reviewers who read only the specification, its locked limits and the plan.
Each finding below was worked through with a concrete case and the plan was changed. No requirement was eased.
The last column names the test or run that covers the case today, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 30 9 30 31

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An input of 50.5 LSB reads 52 or 53 because the code bus was delayed only by the ramp lag
     - Serious
     - LATENCY input covering lag, comparator delay, synchroniser and capture; its default of 4 is the ceiling of the
       3.5 clocks that the channel run measures
     - Channel bench rows 1 and 2 (channel_typical, channel_corners); the Icarus test of the bus delay in ``tests/test_rtl.py``;
       the logic bench's crossings at 0.1 and 0.9 of a step, read with the default LATENCY and missed with LATENCY one
       off each way (logic_bench)
   * - Columns capture code 0 during auto-zero, and a dark column that is already tripped reads 4095
     - Serious
     - Capture window from the first conversion clock plus LATENCY to the end of the tail, capturing on the level
     - Channel bench row 2 (0 and 4 LSB); Icarus tests of the preset, the already-tripped column and outputs before the window
   * - An input at 4045 LSB reads 4095 because the row had no tail, and 772 clocks exceed the row time
     - Serious
     - 771-clock row with a 7-step tail at the mode's last width (14 LSB at -6 dB) and a counter that saturates at 4095
     - Channel bench row 2 (near 4060, 4095.5 and 4200 LSB); Icarus tests of the tail and the saturation
   * - The integrator cannot return under the 130 pF auto-zero load before the inputs are released
     - Serious
     - The ramp returns first for 30 clocks at the light load, auto-zero starts after
     - Channel bench, whose second row starts from a full-scale ramp
   * - Stage 2 released first, so the input switch charge and the ramp pedestal arrive after storage ends
     - Serious
     - Release the ramp, then the inputs, then stage 2
     - comparator_offset and comparator_noise, both run in that order
   * - The ramp stops at code 4083, so a first-order lag leaves 2.5 mV that a constant delay cannot remove
     - Serious
     - The tail keeps the slope through code 4083; trim and comparison use the steady slope
     - ramp bench (ramp_error)
   * - A 1% error in the 8-unit DAC group leaves 1.6 mV after the trim, and no row ran mismatch
     - Serious
     - Unit sources at 0.3% sigma or better; ramp_error_mismatch over 20 fixed-seed samples
     - ramp bench over 20 samples (ramp_error_mismatch). The model bench takes the nominal unit currents only, so no
       model run covers mismatched units
   * - The level shifter stays stuck at ss, -20 C, VDDA 3.63 V, VDDD 1.08 V
     - Serious
     - Pull-downs sized for that split supply, run once as a crossing
     - Crossing run of the level shifter bench, recorded in the design notes
   * - At width 1 the delay and the pedestal overdraw the 0.5 LSB budget
     - Serious
     - LATENCY takes up the mean delay, the release order stores the pedestal
     - channel_typical at 0, 4 and 50 LSB
   * - The added-noise figure counted a fixed mean error as noise
     - Serious
     - Standard deviation with the mean removed, mean reported beside it
     - model_added_noise in the model bench, with the mean error printed beside it; ``tests/test_model.py`` checks that
       a constant offset leaves the added noise unchanged and shows in the mean
   * - The offset was measured only near zero signal
     - Moderate
     - comparator_offset runs at a step of 0.05 V and 0.95 V
     - comparator_offset at both values of dv
   * - The pixel reset was sampled 80 ns after it ended, adding 1.3 mV
     - Moderate
     - The pixel reset ends 23 clocks before the inputs are released; the bench pixel has a 20 mV release step
     - Channel bench rows 1 and 2
   * - The noise total and the rounded step counts were misstated
     - Moderate
     - 108 uV total; 280, 579 and 1,199 rounded steps
     - comparator_noise; ``tests/test_pattern.py``
   * - The channel bench took about 80 minutes a corner, against 20 minutes and CI's 30
     - Serious
     - The trim is read from the operating point of a copy of ramp_dac in a DC deck of its own before the transient,
       so one transient of two rows remains and the copy's devices are not in it; the deck's 5 ns step was compared
       with a 1 ns step, and KLU with the default solver (design notes)
     - Bench times in the design notes and CI's wall time
   * - The noise estimate counted switch noise and flicker noise that auto-zero cancels
     - Serious
     - Stored term taken with the input switches open and weighted by the double-sampling window, coupling capacitor
       and preamp bandwidth sized from it
     - comparator_noise at every corner; ``tests/test_noise.py``
   * - A flat field was never simulated: the other 59 columns were passive capacitors
     - Serious
     - column_load is one comparator front end scaled by 59 on its own pixel line, dark in row 1 and bright in row 2
     - Channel bench rows 1 and 2
   * - Levels at mid-step read the same with LATENCY one clock off
     - Serious
     - Channel levels at 0.1 or 0.9 of the local step
     - Channel bench rows 1 and 2
   * - The ramp pedestal was released two clocks before the inputs under the 130 pF auto-zero load
     - Serious
     - ramp_rst opens at clock 80, 32 clocks before the inputs
     - Channel bench row 2 at 0 and 4.9 LSB, and its printed ramp drift from the stage 2 release to the first step
   * - START was undefined at the end of a row, so rows could be lost or the row period grow to 772 clocks
     - Serious
     - START is a level sampled while idle and in the last tail clock
     - Icarus test, whose rows run back to back with START held (771-clock period); the logic bench's cases of START
       held and of a START pulse in the last tail clock (logic_bench)
   * - LATENCY 5 fails every level at 0.9 of a step
     - Serious
     - LATENCY is the ceiling of the measured delay, set from the channel run
     - Channel bench rows 1 and 2; the logic bench's crossings at 0.1 and 0.9 of a step (logic_bench)
   * - The charge of 64 input switches lands on the ramp line just before stage 2 is released
     - Moderate
     - Each release settles before the next; stage 2 is released ten clocks after the inputs (see the next row)
     - Channel bench rows at 4.9 and 50.9 LSB
   * - The budgets of the benches' run times did not add up
     - Serious
     - Every bench's time is kept in one table with the total
     - Bench time table in ``doc/design_notes.md`` and CI's wall time
   * - The noise estimate with the inputs released counted the bench's own source resistors
     - Moderate
     - The bench's source resistors are noiseless in the estimate and the terms come from the per-device breakdown
     - comparator_noise
   * - A looser simulator setting can move trip times without moving a code
     - Moderate
     - A looser setting is judged on each column's trip time (4 ns) and on the ramp (25 uV)
     - The comparison run recorded in ``doc/design_notes.md``
   * - Found in the channel run: the preamp output was still recovering from the input release when stage 2 was
       released two clocks later, so every column carried about 0.6 mV of offset (2.4 steps at code 51)
     - Serious
     - az_out opens at clock 122, ten clocks after az_in, and the pixel transfer moves to clocks 128 to 143
     - Channel bench rows 1 and 2; Icarus test of the row phases
   * - Found in the channel run: the pixel reset step pulled the VCM line during auto-zero, and on a divider shared
       with VTOP it moved the ramp by 10 mV after the release
     - Serious
     - VTOP and VCM come from separate rppd strings
     - Channel bench, ramp drift printed for row 2
   * - Found in the comparator alone: the offset depended on the az_out edge, from -0.17 mV with a sub-ns edge to
       +0.08 mV with a 2 ns edge, through the stage-2 switch charge and its dummy
     - Moderate
     - First a 100 kOhm az_out driver without the dummy, then, after that 150 ns edge let the switch conduct under a
       pixel step, a 1.5 kOhm driver and a 0.38u dummy again; both are gone since stage 2 has two equal halves whose
       switches a local driver turns off over about 40 ns (see the tuned-dummy row below)
     - comparator_offset at three corners with static_offset_mv judged by comparator_mean_offset; the line edge was
       swept from 50 Ohm to 100 kOhm once outside CI (design notes)
   * - The delay row was measured about the auto-zero level, 0.147 mV from the drawn comparator's trip point, so its
       step held about 390 uV of overdrive; about the trip point it took 23.85 ns at ss_cold and 85 C
     - Serious
     - comparator_delay finds the trip point in the same run with a slow fall, prints it, and steps from 244 uV above
       to 244 uV below it; the ramp side sees the ramp line's 3.2 kOhm and 3.3 pF. The back end was redesigned (a
       differential stage 3, a stage 4 on VDDD and a thin-oxide inverter) until the extracted delay met 12 ns
     - comparator_delay at nine corner and temperature points in both configurations, extracted, and the project's
       own row comparator_delay_target (12 ns) in the comparator's configuration
   * - The channel judged two positions of each step only; at 1-LSB steps a level 0.05 LSB above a code read one step
       low at tt
     - Serious
     - The channel prints, from each column's trip time and the clock edges, the delay left after LATENCY and the
       worst error over every position of its step, with the margin in clocks; its figure is that worst error. Levels
       at 0.02 and 0.98 of 1-LSB and 14-LSB steps were added as two more columns
     - channel_typical and channel_corners at every corner, with position_margin_clocks printed;
       ``tests/test_code_error.py``
   * - The auto-zero residual rested on a 0.38u dummy tuned to the drawn X, AZOB and D2 wiring and to the az_out edge
     - Serious
     - Stage 2 is two equal common-source halves, the second coupled from XB and carrying no signal, each with its own
       gate-drain switch; stage 3 takes their difference, so the switch charge is common mode. A local driver turns
       both switches off over about 40 ns, so each loop takes its charge back whatever the line's edge. No device is
       sized to the wiring
     - comparator_mean_offset (static trip point within 0.05 mV without mismatch) at every corner and both ends of the
       window, extracted; comparator_az_phase_margin over both loops
   * - A stage 2 fed from both preamp outputs would raise the Miller load on GM and the ramp's load while a flat field
       crosses
     - Serious
     - XB stays the mirror diode and reaches only the reference half of stage 2 through a capacitor. The ramp's load
       still moved by 0.70 pF with the 24u x 0.5u input pair, from the pair's own gate capacitance, so the pair is
       18u x 0.4u
     - ramp_load (59 columns crossing at 50 and 3900 LSB) with the project's own row ramp_load_change (0.5 pF) at
       every corner; the channel column 14.72 LSB above row 2's flat field
   * - GP and GM were not mirror images: 34.18 against 35.04 fF extracted
     - Moderate
     - The preamp, both stage-2 halves and the input and coupling capacitors are drawn as mirror images; GP and GM
       extract to the same total, and G2 and G2R, D2 and D2R within 0.011 fF
     - ``make layout`` prints the totals (``layout/wiring.py``); comparator_mean_offset at dv 0.95
   * - column_load left out stage 3, the clamp and the inverter, so a flat field's kick on VBP was under-modelled
     - Moderate
     - column_load holds every stage of the comparator, scaled by its column count (57 in the seven-column channel,
       59 where five columns are drawn)
     - Channel rows at every corner, ramp and ramp_load benches
   * - The comparator was drawn 77.4 um wide, while a 1080p array of 2.9 um pixels has one comparator for each pair of
       columns, odd on one side and even on the other, so 5.8 um a comparator
     - Serious
     - The comparator is a strip 5.8 um wide that abuts its neighbours on both sides, with its capacitors stacked along
       it and the shared lines across it. The gates are the input capacitors' top plates, so the bottom plates (pixel
       line and ramp) take the coupling to the next column, and GP and GM are drawn alike
     - signoff/comparator.toml: DRC and LVS of the strip and of three strips abutted (comparator_array), and
       comparator_delay at every corner and three temperatures on the extracted strip; ``make layout`` prints GP and
       GM (``layout/wiring.py``)
   * - The other columns' loads on the ramp, VBP and auto-zero lines were guessed at 0.6 to 1 pF
     - Moderate
     - One strip is extracted between two half neighbours and each line's wiring a column is taken from it; column_load
       scales those figures by its column count, and the comparator benches' ramp line carries the 59 columns' start
       load from ramp_load
     - ``make layout`` (``layout/line_loads.py``, tested in ``tests/test_line_loads.py``); the channel at every corner,
       ramp, ramp_load and the comparator benches of signoff/maarc.toml, all on the extracted strip with those loads
   * - C_int (10 pF), its reset switch and the VG and RAMP wiring were schematic, and C_int's Metal5 plate sat on the
       virtual ground
     - Serious
     - ramp_integrator is a drawn cell beside the OTA with C_int's top plates on VG and its bottom plate on RAMP, drawn
       as two squares under the kit's MIM area limit; bias_gen's VBP capacitor has its bottom plate on VDDA
     - signoff/ramp_core.toml: DRC and LVS of ramp_integrator, whose extracted netlist every bench of both
       configurations simulates; ``tests/test_integrator_layout.py`` checks the plate order
   * - The ramp followed VDDA during a conversion (0.55 mV a mV, in all columns at once)
     - Serious
     - VREF tracks VTOP until the inputs' release and is held on 2 pF from there; the OTA and the DAC's dump follower
       take it
     - supply_step bench (own row supply_step, 0.25 LSB): missed at every corner by the columns' kick through their
       input capacitors, listed in signoff/pending with the variants in the design notes
   * - The ramp row used a trim computed from ideal copies and a fitted delay, two adjustments where one is allowed
     - Serious
     - The trim is read from an untrimmed ramp run at one point, the fall to code 4083, and applied once; the ramp is
       sampled 51 ns after each edge at every corner and sample, and the best delay is printed beside it
     - ramp bench (ramp_error, ramp_error_mismatch), which prints the computed trim and the best delay beside each
       run; ``tests/test_ramp_error.py``; the channel takes its trim the same way
   * - The ramp bench released the inputs at clocks 2 and 4, so their kick never landed while the integrator held
     - Moderate
     - The ramp bench releases the ramp, the inputs and stage 2 at clocks 80, 112 and 122 through the kit buffers and
       level shifters, with column_load for all 64 columns and a flat field of 59 at 3,900 LSB
     - ramp bench at every corner and over 20 samples
   * - The OTA's cascode comment gave the wrong diode ratio, and no bench showed saturation margins at the corners
     - Moderate
     - The ramp bench prints VDS - VDSAT of every OTA device, and a new bench that of the preamp's pair and tail at
       both ends of the window; the OTA's cascode diodes were thin (10 mV at ss_cold) and are now 3.5u/4.5u
     - Own rows ota_margin (ramp bench), preamp_pair_margin and preamp_tail_margin (comparator_margins bench), each
       at least 0.1 V at every corner
   * - The datasheet invited an IREF trim held from 27 C, showed ramp_error_mismatch met, kept the first row after
       power-up, and fixed RAMP at 1.8 V
     - Moderate
     - Datasheet and README say each as it stands
     - None; documents only
