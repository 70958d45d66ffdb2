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
     - LATENCY input, 5 clocks by default, equal to lag, comparator delay, synchroniser and capture
     - Channel bench rows 1 and 2 (channel_typical, channel_corners); Icarus test of the bus delay in ``tests/test_rtl.py``.
       The logic bench case against the model's latency is not built yet (pending)
   * - Columns capture code 0 during auto-zero, and a dark column that is already tripped reads 4095
     - Serious
     - Capture window from the first conversion clock plus LATENCY to the end of the tail, capturing on the level
     - Channel bench row 2 (0 and 4 LSB); Icarus tests of the preset, the already-tripped column and outputs before the window
   * - An input at 4045 LSB reads 4095 because the row had no tail, and 772 clocks exceed the row time
     - Serious
     - 771-clock row with a 7-step tail at 14 LSB and a counter that saturates at 4095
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
     - ramp bench over 20 samples (ramp_error_mismatch). The model fed with mismatched units is not built yet (pending)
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
     - None yet: the model and its test with a known offset are not built (pending)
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
