# MAARC design notes

These notes keep each failure met while designing, with its cause and fix, the gm/ID choices of each block and the time
each bench takes. A figure names the run that made it. Every figure here is from the schematic; nothing is drawn yet.

## Design failures

### Channel and its logic

- The trim first ran as DC operating points of a trim copy of ramp_dac before the transient. ngspice can start the Icarus
  image of d_cosim only once a process, so any analysis before the transient left the logic dead ("This VVP simulation has
  already run").
- The trim was then read at a stop 50 ns into the transient and applied with `alter` before resuming. `.meas` lines in the
  netlist ran at that stop and printed zeros and failed measures, so every measure moved into the control section. Worse,
  after a step of IREF the DAC reference settles with a time constant of about 5 us (ramp_dac alone, code 15, a -13% step
  at ff_hot), so row 1 ran up to 0.35% fast at ff_hot and read 13 LSB low at code 1232 (2.1 steps). IREF is now a bench
  source that takes its trim from the operating point itself: the unit current of the trim copy at code 15, and C_int from
  the kit's MIM parameters for the 81.6 um square, which the ramp bench's AC run confirms (10.0009 pF at tt). The
  capacitor's temperature coefficient is left out, 0.02% at 85 C.
- The adc_bridge in front of d_cosim had an unknown band between 0.3 and 0.7 of VDDD. Each clock edge passed 0, X and 1, and
  Icarus counted two posedges, so the row ran at twice the rate (ramp_rst opened at clock 40). The bridge has one threshold
  at half of VDDD.
- The operating point sees the logic before its reset, so the integrator started open loop at 3.3 V and the comparator gates
  at 0 V. The first auto-zero then drew about 190 pC through the 80 kOhm VCM line, and VCM and VTOP fell to 0.5 V. The ramp
  left the OTA's input range and every column tripped together. The deck now starts the ramp and its virtual ground at VTOP
  and the released gates at VCM, as a previous row leaves them, and the sequencer parks the comparators in auto-zero while
  it is idle. A chip that powers up still needs several rows before the VCM line has charged the column gates.
- The pixel reset step (20 mV on about 128 pF of pixel-side input capacitors) pulled the VCM line by 13 mV during
  auto-zero. VTOP came from the same rppd string, so it fell 10 mV and recovered after the release, and the ramp rose
  8.5 mV under every column. Each column read 9 to 15 mV late (36 steps at code 51). VTOP and VCM now have a string each,
  and the ramp drifts by 11 uV from the stage 2 release to the first step (channel bench, tt).
- With stage 2 released two clocks after the inputs, the preamp output was still recovering from the input release, whose
  switch charge kicks the ramp line by 14 mV. X moved 20 mV after stage 2 had stored it, about 0.6 mV at the input, and
  column 0 read 2.4 steps late at code 51. az_out now opens at clock 122, ten clocks after az_in, and the pixel transfer
  moves to clocks 128 to 143. The column line still has 13 clocks to settle before the first step.
- The stage-2 switch's charge and its dummy left an offset that followed the az_out edge: -0.17 mV with a sub-ns edge,
  +0.08 mV with a 2 ns edge (comparator alone with the channel's ramp slopes, tt). The az_out line is now driven through
  100 kOhm (rppd) into its 1.5 pF, so the switch turns off over tens of ns and its charge returns to D2. The dummy is
  removed. The comparator benches drive az_out the same way. With the slow edge the comparator alone trips within 15 uV of
  the ideal point at widths 1, 4 and 14.
- When the flat field of row 1 tripped at code 50, 59 stage-2 loads kicked VBP by 1.9 mV through their gate-drain
  capacitance, and column 0 at 50.9 LSB tripped half a clock early. The VBP filter capacitor grew from 2 pF to 20 pF.

### Comparator

- The noise bench stopped before a figure: its cell list lacked the kit inverter and it looked for a per-device summary
  that ngspice prints only when asked. It was rewritten as a command bench that reads the per-device spectra.
- Taken as planned, the old circuit gave 143 uV (99.8 uV stored, 103 uV in comparison). The 3u/0.45u mirror load had
  52 uV of windowed flicker noise per device and the gm of the input pair. The load is now long (L = 3 um) at gm/ID 5.
- A long load alone gives a preamp gain of 80 to 100, so the amplified offset leaves the linear range and auto-zero settles
  slowly. One finger of the X side is a diode, which sets the gain near 23.
- The offset sigma was 0.575 mV at dv 0.95 V. One sample drove X to 0.15 V during auto-zero, where the small mirror's
  mismatch times a gain of 28 put the load in triode. A 1/11 diode share in strong inversion and the larger preamp fixed it.
- X sat 39 mV below XB because a narrow diode finger behaves unlike the wide ones. Every load device is now built from
  0.35 um fingers.
- Most of the delay was D3 slewing from VDDA to the inverter threshold. A PMOS clamp holds D3 about 0.8 V above VDDD, which
  cut the delay from 13.3 to 11.2 ns (tt, 85 C).
- After the dummy was tuned, the delay rose to 14.3 ns at ss_cold and 85 C, from the Miller load of the 2 um stage-2 and
  stage-3 NMOS. They are 1.4 um wide, and the preamp tail rose from 20 to 31 uA to keep the noise at 83 uV.
- Rejected: a preamp gain of 33 (delay 14.9 ns), a doubled stage 3 (18 ns), a gain of 13 (noise 95 uV).

### Ramp generator

- Every integrator_loop run stopped, because the deck printed v(VG) without saving it. It saves what it prints, and
  column_load's pixel line has its own source there.
- The first ramp transient ran untrimmed (a fall of 4222.7 LSB instead of 4083): the trim factor was created in an analysis
  plot that the later plots cannot read, so IREF was never scaled. It now lives in the constant plot.
- C_int read 0.22% high (10.0234 pF), and the trimmed ramp overshot by 1.6 mV at the tail. With auto-zero on, the AC
  current reached the virtual ground through the columns, VCM, the shared resistor string and VTOP. The AC run holds VTOP
  and reads 10.0008 pF, as the capacitor model gives.
- Two mismatch samples stopped with a last trim correction of 1.03e-5, because the DAC reference is not linear in IREF. A
  third refinement brings the correction to about 1e-8.
- The delay fit ran into its limit, since the lag is 46 to 51 ns and not the 13 ns of the first loop estimate. The loop
  crosses over at 12.4 MHz, but the DAC current passes straight into C_int and the released columns load the ramp with only
  about 3 pF, so the lag is set by (C_int + C_L)/gm. The fit window is two clocks.
- When the 59 columns of the flat field cross together, the ramp dipped by 0.5 to 0.6 mV for about 1.5 clocks through the
  preamps' kickback into C_in, and this set ramp_error in most mismatch samples (ramp bench, before the VBP filter grew to
  20 pF). It stays inside the row.

### Earlier first cuts

- Stage-2 switch charge moved the stage-2 gate by -6 mV, so the comparator read as tripped right after auto-zero. A
  half-size dummy over-corrected by +5 mV (comparator_offset deck at tt). The dummy has since been removed (see above).
- With three inverting stages the comparator output fell when the ramp crossed. The preamp output is taken from the
  pixel-side drain.
- The output inverter's threshold sat 0.2 V from the stage-2 auto-zero level, about 1 mV of systematic offset at the input.
  A replica stage 3 between stage 2 and the VDDD inverter switches at stage 2's own auto-zero level.
- `.meas ... find ... at=<measured value>` is refused by ngspice inside a netlist, so the offset deck uses `find ... when`.
- The level shifter core stuck below a pull-down width of 2.5 um at ss, -20 C, VDDA 3.63 V, VDDD 1.08 V, and took 6 ns at
  4 um. The pull-downs are 8 um.

## Level shifter at split supplies

benches/level_up.sp was run once with plain ngspice at ss, -20 C, passives wcs, VDDA 3.63 V and VDDD 1.08 V, on the present
sizes. Into 5 pF the outputs rise 1.75 ns and fall 1.95 ns after the input edge (schematic). The core switches in every
edge. This is outside CI.

## gm/ID choices

The tables come from `make tables` (build/tables/gmid_hv.csv).

| Block | Device | Choice |
|---|---|---|
| comparator | input pair, sg13_hv_pmos 24u/0.5u | 15.5 uA a side, gm 180 uS, gm/ID 11.6 |
| comparator | mirror load, sg13_hv_nmos in 0.35u fingers, L = 3u | gm/ID 5, so its thermal noise power is 0.43 of the pair's and its flicker noise small |
| comparator | stages 2 and 3, sg13_hv_nmos 1.4u/0.45u | gm/ID 11.6 at 5 uA, narrow for a small Miller load |
| comparator | tail, sg13_hv_pmos 12u/2u | six copies of the column bias unit, 31 uA |
| level_up | pull-downs, sg13_hv_nmos 8u/0.45u | sized at the split-supply crossing, about 22 uA/um at VGS 1.08 V |

## Bench times

Each bench runs on one thread. The times below are from a `.ci/run` of commit 5faa36b from a clean
clone on 8 cores, where the benches ran side by side at `-j 8`, so one run is slower than on a quiet machine (the channel
at tt took 10.5 minutes alone).

| Bench | Runs in CI | Time of one run | CPU time in CI |
|---|---|---|---|
| channel | 3 corners | 13.8 to 14.1 min | 42 min |
| ramp | 3 corners and 20 samples | 117 to 182 s | 55 min |
| integrator_loop | 3 corners, 2 loads | 3 s | under 1 min |
| comparator_offset | 30 samples at 2 levels, tt | 4 s | 4 min |
| comparator_noise | 3 corners | 4 s | under 1 min |
| comparator_delay | 3 corners, 3 temperatures | 28 s | 4 min |
| comparator_az_loop | 3 corners | 1 s | under 1 min |
| Total | | | 103 min of CPU |

`.ci/run` took 14 minutes 16 seconds of wall time on 8 cores, of which the three channel corners, which run side by side,
set about 14 minutes. A second `.ci/run` from a clean clone, of commit 94d6b07, took 16 minutes 55 seconds and 120
CPU-minutes, while a 1 ns comparison run of the channel held one more core. On 2 cores the 103 CPU-minutes would take about 52 minutes, within the 120 minutes at which CI is
stopped.

The channel deck steps at most 5 ns with reltol 1e-4. It was compared at tt with the same deck at 1 ns (plain ngspice runs
of the signoff deck with the ramp and the five comparator outputs written out, outside CI; 15 and 24 minutes). Every trip
time of both rows agreed within 0.1 ns, and the codes were the same. During both conversions the ramp agreed within 5 uV at
every clock edge (5.8 uV at the 99.9th percentile of a 0.5 ns grid). In the release window of row 2, from clock 112 to 157,
it agreed within 23.4 uV at the clock edges and 25.4 uV at worst, at the limit of 25 uV. The two runs differ by up to
13 mV for about a nanosecond inside the fast switching kicks of the auto-zero edges (clocks 30, 89 and 112) and by 174 uV
at one DAC edge of row 1, where the steps fall at different instants of the same edge; the settled ramp is the same. The ramp bench steps at most 3 ns, because at 5 ns its ramp moved
25.5 uV from a run at 0.5 ns, at the limit of 25 uV, and at 3 ns 18.2 uV.

