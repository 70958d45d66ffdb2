# MAARC design notes

These notes keep each failure met while designing, with its cause and fix, the gm/ID choices of each block and the time
each bench takes. A figure names the run that made it and says whether it comes from the schematic or an extracted
layout. Figures before the layout sections are from the schematic.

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
  +0.08 mV with a 2 ns edge (comparator alone with the channel's ramp slopes, tt). For a while the az_out line was driven
  through 100 kOhm (rppd) into its 1.5 pF without the dummy, but that 150 ns edge let the switch conduct again under a
  full-scale pixel step, so the line went back to 1.5 kOhm and the dummy came back at 0.38u once the core was drawn
  (Comparator layout, below). Both were replaced by the two-half stage 2 with its own slow gate drive (Comparator
  redesign, below), and the line driver resistor is gone.
- When the flat field of row 1 tripped at code 50, 59 stage-2 loads kicked VBP by 1.9 mV through their gate-drain
  capacitance, and column 0 at 50.9 LSB tripped half a clock early. The VBP filter capacitor grew from 2 pF to 20 pF.

- With the ramp core extracted and the stage-2 switch at 1.2 um, column 0 of row 1 (50.9 LSB) and column 1 of row 2
  (4.9 LSB) read 0.9 of a step low at ff_hot (`signoff run signoff/maarc.toml`, 03:27 UTC). Both trip 26 to 27 ns
  earlier than at tt, against 7 to 8 ns earlier for the columns higher up the ramp, and a level at 0.9 of a step has
  0.4 of a clock of margin. Both sit where a step is one LSB and lasts one clock (6.1 uV/ns), so 0.1 mV of offset moves a
  trip by 16 ns. The comparator has a systematic offset of +0.13 mV at ff_hot and dv 0.05 V (every one of 30 samples
  between +0.065 and +0.21 mV, `signoff sim signoff/maarc.toml comparator_offset --corner ff_hot --samples 30`), about
  20 ns at that slope, from the stage-2 switch and its dummy, whose charge balance follows the corner. The figure meets
  channel_corners (2 steps) and is left open with the extracted delay below. The comparator redesign (below) closed
  it: both levels read 51 and 5 at every corner with 0.38 to 0.43 clocks of margin (`.ci/run` of commit 5b12f3b).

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

### Comparator redesign

The drawn comparator met its rows only on benches that did not measure what the rows name. Its delay deck stepped the
ramp side one LSB about the auto-zero level, but the extracted core tripped 0.147 mV away from that level, so the step
held about 390 uV of overdrive; stepped 244 uV about its own trip point the same core took 23.85 ns at ss_cold and 85 C.
Its +0.13 mV of offset at tt also moved the 1-LSB columns of the channel 24 to 28 ns early, so a level 0.05 LSB above a
code read one step low. Both came from the single-ended stage-2 switch and a 0.38u dummy whose size followed the drawn
wiring and the az_out edge. The benches were rewritten first and the comparator after them.

- The delay deck now finds the trip point in the same run: a first transient falls across it at 0.1 mV/us, a second
  repeats the auto-zero and steps from 244 uV above to 244 uV below that point. The search slope was chosen from the
  old schematic core at ss_cold and 85 C, which tripped 117 uV late at 6.1 uV/ns, 11 uV late at 1 uV/ns and 12 uV early
  at 0.25 uV/ns against about +25 uV found by extrapolating the three, so 0.1 uV/ns leaves a few uV. That core took
  15.94 ns at the true overdrive on its schematic.
- The offset and delay decks drive the ramp side through 3.2 kOhm and 3.3 pF. An AC run of ramp_gen with five
  comparators and column_load at tt (scratch deck, schematic) showed the ramp line as 3.16 kOhm (1/gm of the OTA) in
  parallel with 3.3 to 3.6 pF from 100 kHz to 100 MHz. A step through that line would take 10 ns, so the delay deck's
  source leads the line by its time constant and the line itself falls in 1 ns.
- The offset deck crosses at the conversion's slowest slope, one LSB a clock, and repeats the auto-zero for a slow
  search about that crossing. It prints both: offset_mv, the locked row's figure, holds the comparator's late response
  at that slope (about 0.06 mV, or 10 ns), and static_offset_mv is the trip point itself.
- A second stage-2 half makes the switch charge common mode. The first try coupled the second half from XB and
  opened both switches with the 2 ns az_out edge: the halves kept 2.4 mV of difference on G2 and G2R, 104 uV at the
  input (scratch deck, schematic, ss_cold, 85 C), because X is a slow node and XB a fast one while the switches close.
  Smaller coupling capacitors made it worse (6 mV at 25 fF), and an RC model of X in place of XB only halved it. With a
  local gate drive that turns both switches off over about 40 ns, each loop takes back its switch's charge while the
  channel closes and the halves differ by 0.01 to 0.03 mV at G2. The static offset then moved by 3 uV for az_out line
  drivers from 50 Ohm to 100 kOhm (ss_cold and ff_hot, schematic), so the line's edge no longer matters.
- The delay was set by the back end, not the preamp. With stage 3 as a common-source replica of stage 2, D3 had to fall
  1.4 V from its clamp to the inverter threshold on 5 uA. A differential stage 3, a stage 4 that copies stage 3's
  mirror on VDDD and a thin-oxide output inverter took the true-overdrive delay from 12.5 to 6.8 ns at ss_cold and
  85 C on the schematic; lowering the gains of stages 2 and 3 with diode shares made it slower, not faster, because
  stage 4 then got too little drive.
- That 6.8 ns design (three diode fingers in the preamp load, a 1u stage 3 pair) had 0.50 mV of offset sigma at tt.
  With two fingers and a 2u pair the sigma was 0.27 mV and the noise 117 uV at ff_hot. The noise that the chain passes
  falls only as 1/(gain x C) of the preamp, so a faster preamp is noisier whatever its current: 36 uA in place of 31 uA
  later raised it from 112 to 120 uV. One finger (gain 23) and a 2u pair gave 0.16 mV, 106 uV and 8.7 ns (scratch
  mismatch decks of 30 seeds and the noise bench, schematic).
- The ramp's load moved by 0.70 pF while 59 columns crossed at 3900 LSB, against the 0.5 pF allowed, and the old
  comparator moved it by 0.79 pF (ramp_load at tt). It is not a Miller term: the input pair's gate capacitance changes as
  the tail follows the lower gate. An 18u x 0.4u pair takes it to 0.45 pF and the delay to 8.05 ns, and the noise rises
  to 112 uV at ff_hot; 16u x 0.4u read 116 uV and 12u x 0.6u 138 uV.
- A 150 ns az_out edge had let the old stage-2 switch conduct again under a full-scale pixel step. The local drive
  opens the switches within about 40 ns, six clocks before the pixel transfer starts.
- The redesign costs column power: 167 uW at tt against 131 uW before (`.ci/run` of commit 2046a3d against that of
  3955ba0), and 187 uW at ff_hot, for the second stage-2 half (3.2 uA), the differential stage 3 (10.4 uA) and stage 4
  (3.2 uA on VDDD). The specification allows 200 uW.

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

- After the comparator redesign, the clean-clone `.ci/run` on a slower 8-core machine (AMD EPYC) stopped both ss_cold
  ramp runs at their 10-minute limit, while 12 jobs shared the 8 cores. Alone on a core the maarc ramp deck took 320 s
  at tt and 600 s at ss_cold (scratch copies of the CI decks, 22:08 UTC): 64 and 196 s of DC operating points, which
  restart with gmin stepping at every code with five comparators and column_load in the circuit, and a transient whose
  sparse solver cost most at ss_cold. ngspice's KLU solver gave the same ramp (within 0.03 uV at every clock edge and
  2 uV anywhere) in 231 and 242 s, and a DC deck without the columns, which draw no DC current from the DAC, gives the
  trim within 3.3 ppm in 30 s. The bench now runs a trim deck and then the transient, both with KLU: 219 s at tt and at
  ss_cold (`signoff sim signoff/maarc.toml ramp --corner ss_cold,tt`, 22:24 UTC, beside five other runs), with
  ramp_error 0.2457 and 0.2306 mV against 0.2452 and 0.2302 mV before. reltol 1e-3 was tried as well and moved the ramp
  by 27.5 uV in the conversion, over the 25 uV allowed, so reltol stays 1e-4. The model bench's block runs use the same
  trim deck, and its transistor ramp takes their trim.

- The channel bench took 26.5 minutes at tt alone on a core of the same machine (a copy of the CI deck, 22:19 UTC),
  past its 20-minute budget. KLU gave every code and every trip time of both rows unchanged (within
  0.1 ps) and the ramp within 0.8 uV over both rows, in 1,390 s in place of 1,587 s at tt. The trim copy of ramp_dac,
  whose 127 static transistors the transient evaluated at every step, cost about a fifth of the run (324 s against
  267 s for the first 12 us at tt): the channel is now a command bench, benches/channel.py, which runs the copy's
  operating point alone in a DC deck, takes the trim from it and runs benches/channel.sp with IREF in place. The
  trim read 0.871285 at ff_hot in the DC deck against 0.871262 read 40 ns into the transient before (26 ppm, 0.1 LSB
  at the top of the ramp), which moved the smallest margin from 0.171 to 0.164 clocks and left every code the same;
  the run took 1,071 s beside five other runs (`signoff sim signoff/maarc.toml channel --corner ff_hot`, 22:41 UTC).

### Ramp core layout

- The NWell ended 0.3 um past the ties at the top edge, under the 0.62 um of NW.e1 in thick oxide. It now extends 0.7 um.
- The drain and source pads of the 0.3 um steering switches were under the Metal1 area minimum (M1.d). The pads are
  0.48 um long and reach away from the gate strap, because reaching towards it broke M1.b.
- Parts of the PMOS P+ lay more than 20 um from an NWell tie (LU.a). A column of ties runs between the array columns,
  every cascode and switch slot has a tie, and the reference stack is drawn as four parallel parts with ties between.
- Two Metal3 tracks packed on one row ended 0.2 um apart once their end extensions were drawn (M3.b). The packing gap is
  0.8 um.
- Stubs of one net that came close without meeting broke V2.a, V2.b and M2.b, and stubs of vbc and VDDA met in the switch
  row. The script now stops on such near misses, the slots are 7 um wide and the cascode-row ties route upwards.
- The first extracted ramp failed ramp_error, losing about 0.45 mV at every code change. The Metal3 track of B3B ran beside
  OUT and coupled 10 fF onto it against 0.76 fF from B3, so every code change left charge on the integrator. OUT now has
  its own track with full-width VDDA and VSSA tracks between it, dump and the bit lines, and the switch drains route down
  under the switch row. Each bit line now couples at most 0.1 fF onto OUT, and the extracted ramp reads 0.21 mV at tt
  (`signoff run signoff/ramp_core.toml`).
- In kind analog a row fails as met only on the schematic when its bench lists a cell that has no layout. The ramp bench
  of the ramp core configuration lists only the drawn cells and the kit's gates, and the other blocks enter from their
  schematics through the configuration's SPICE includes.
- The single-finger OTA devices (the 20 um tail most of all) stretched the input stubs. They are folded into 2 or 4
  fingers, which took the OTA from 3476 to 2562 um2.

### Whole ramp generator

C_int, its reset switch and a held ramp reference are drawn as one cell, ramp_integrator (layout/ramp_core.py), beside
the OTA, and every configuration simulates it extracted. The figures below are from `signoff sim` runs of the named bench
at one corner (`--out build/try/NAME`), with ramp_dac, ramp_ota and ramp_integrator extracted, and from scratch copies of
their decks where a variant is named.

- The kit allows at most 5,625 um2 a MIM capacitor (MIM.g), and the first drawing of the 81.6 x 81.6 um C_int failed
  DRC. C_int is drawn as two 57.7 um squares on one Metal5 bottom plate with their top plates joined; LVS adds the areas
  of parallel MIMs, so the schematic keeps one device. The cell is 156.7 x 58.9 um (9,230 um2). Its top plates are on
  VG and its bottom plate on RAMP, which the OTA drives: VG carries 25.4 fF of wiring, 10.9 fF of it to RAMP in
  parallel with C_int, and RAMP 60.2 fF to VSSA. bias_gen's VBP capacitor had its bottom plate on VBP as well and now
  has it on VDDA.
- VTOP follows 18/33 of VDDA, so the ramp followed VDDA during a conversion. VREF now tracks VTOP through a transmission
  gate of 0.6u/0.45u while AZ_IN is high and is held on 2 pF from the inputs' release at clock 112; the OTA's input and
  the DAC's dump follower take VREF. At the hold VREF steps by -379 uV at tt (-306 and -465 uV at ss_cold and ff_hot),
  a pedestal that the preamps' outputs store at the stage 2 release ten clocks later. From clock 116 to the end of the
  conversion VREF moves by -168 uV at tt, and it falls with the ramp, not with time: the RAMP to VREF wiring (0.24 fF)
  and the OTA's input wires to its folding nodes carry about that much of the 1 V fall, a gain error that the trim takes
  up (supply_step runs). A 164 us linear row falls by the same 1 V, so it moves VREF by about as much; junction leakage
  over 164 us was not simulated.
- The channel with the drawn integrator and the held reference read codes one step high at levels above 2,000 LSB
  (2464 for 2454.1, 4069 for 4056.4 and 4013 for 3999.28) and missed channel_typical with 1.111 steps (run chan_hold,
  tt). Its trim came from the DC current of a ramp_dac copy and C_int from the kit's formula for one 81.6 um square,
  which the drawn halves (135 um more edge) and 10.9 fF of VG to RAMP wiring no longer matched. The channel now reads its
  trim as the ramp bench does, from the fall to code 4083 of an untrimmed ramp run, and reads every code as before with
  0.843 steps and a least margin of 0.157 clocks (run chan_m, tt).
- The ramp bench printed VDS - VDSAT of the OTA's devices for the first time: the mirror devices xn7 and xn8 kept 10 to
  12 mV at ss_cold, 39 mV at tt and 63 to 66 mV at ff_hot, and the folding sources xp3 and xp4 69 to 98 mV. Narrower or
  more heavily fed 1u/1u cascode diodes move the mirror's drains about 1.25 times as far at ff_hot as at ss_cold, so
  none cleared both xn7 at ss_cold and xn9 at ff_hot. Both diodes are now 3.5u/4.5u, in strong inversion with half the
  overdrive spread over the corners, and every device keeps at least 0.12 V (ramp bench runs ota_ramp_ss, ota_ramp_tt
  and ota_ramp_ff: least 0.121, 0.127 and 0.127 V). The integrator loop's phase margin stayed 83.6 and 94.2 deg at tt.
- The model bench's AC run of the integrator found no operating point at ff_hot with the planted ota_bias_width fault,
  so the fault was not counted as caught. The DC feedback is a 1e15 H inductor, which leaves the loop open in ngspice's
  transient start-up once gmin and source stepping fail. The run now first finds the operating point with the feedback
  as 1 Ohm, and the AC run starts from every node of it as a nodeset; the faulted ff_hot run then gives a lag of 205 ns
  and model_added_noise 1.85 dB, and the nominal one is unchanged at 0.117 dB (runs model_ff and the fault's copy).

- In the first `.ci/run` with these changes (commit 22a82b2) the integrator loop deck found no operating point at ff_hot
  with the conversion load: like the model bench's AC run, its DC feedback is a 1e15 H inductor, and the transient
  start-up that ngspice falls back on leaves the loop open. The deck now starts from nodesets at the loop's levels for
  nominal VDDA, and gives 83.1 to 94.6 deg at the three corners with the same loop gain at ff_hot as a run started
  from the exact levels (86.674 dB; scratch copy of the CI deck, and `signoff sim ... integrator_loop`, run il3).
- The same run missed ramp_error_mismatch in one sample of 20: sample 20 read 1.105 mV and sample 8 0.920 mV, the
  others 0.132 to 0.457 mV. Both samples have DAC units 3.2 % high, so the trim scales IREF by 0.939, and their trimmed
  ramps fall 4087.2 and 4086.5 LSB where the trim set 4083: the ramp's fall is not proportional to IREF. Over the CI run
  the fall after the trim lies 0.6 LSB past 4083 at tt (trim 0.968), 1.3 LSB short at ss_cold (1.064) and 3.0 LSB past
  at ff_hot (0.873), and the measured trim lies 33 to 1,341 ppm above the one computed from the DC currents and C_int,
  more the further the trim moves IREF. At their best delays samples 20 and 8 read 0.229 mV and less. The cause of the
  non-proportional fall is not found yet, and signoff/pending lists the row with this as its first attempt.

The ramp row is now judged as the specification writes it. The ramp bench runs the ramp at the design IREF, reads the
fall from the first step to code 4083 one fixed delay after each edge, scales IREF once so that fall is 4083 LSB, and
judges the trimmed run at the same delay. The delay is 51 ns, the best fit of a tt run with its trim read at 54 ns; the
trim read at a delay takes up part of it, so with the trim read at 51 ns the best fit at tt is 48.6 ns. The bench
releases the ramp, the inputs and stage 2 at the sequencer's clocks 80, 112 and 122 through the kit buffers and level
shifters, and loads the line with column_load for all 64 columns: five at 50.1 LSB and a flat field of 59 at 3,900 LSB,
which crosses near the end of the ramp. The DC trim of the bench's earlier form is still computed and printed beside the
measured one. One measured trim leaves the fall 0.6 LSB past 4083 at tt and 3 LSB past at ff_hot, where the untrimmed
ramp falls 4,676 LSB, because the DAC reference is not linear in IREF; at ff_hot the lag is also 8 ns shorter than the
fixed delay, and ramp_error reads 0.79 mV there against 0.23 mV at the best delay.

A new bench steps VDDA by 10 mV with a 10 ns edge where the ideal ramp reaches 0, 1,247 and 3,817 LSB (+10, -10 and
+10 mV, so VDDA returns) and compares the ramp with a run without the steps, with column_load for all 64 columns on the
line. The project's own limit of 0.25 LSB is missed at every corner (3.21, 3.00 and 3.47 LSB at tt, ss_cold and
ff_hot): the ramp follows the edge by about 7.5 % and recovers within two clocks, and from three clocks after each step
the deviation is 0.15, 0.14 and 0.17 LSB. Variants at tt, each a scratch copy of the deck with one block on a supply of
its own or one change to the netlist:

| Variant | Steps 1, 2, 3 (LSB) | From 3 clocks on (LSB) |
|---|---|---|
| Every block on the stepped VDDA | +3.01, -3.25, +3.23 | +0.15, -0.08, +0.04 |
| Column load on a constant supply | -0.81, +1.17, -1.26 | |
| Column load and bias_gen constant (the generator alone) | +0.28, -0.36, +0.43 | +0.15, -0.08, +0.05 |
| OTA constant | 2.99, 3.24, 3.22 | -0.25, +0.26, -0.27 |
| DAC constant | 2.78, 2.93, 2.84 | +0.30, -0.29, +0.29 |
| 10 pF from the DAC's gate node and 2 pF from its cascode bias to VDDA | 3.01, 3.25, 3.23 | unchanged |
| Hold capacitor 10 pF | 2.96, 3.20, 3.17 | -0.26, +0.27, -0.29 |
| 50 pF from RAMP to VSSA | 0.44, 0.46, 0.45 | 0.30, 0.27, 0.24 |
| Input pair's wells on TAIL in every column | 0.72, 1.00, 1.56 | |
| Wells on TAIL, 50 pF on RAMP, 10 pF hold, DAC's VG wire moved from VDDA to VSSA | 0.12, 0.13, 0.20 | 0.12, 0.13, 0.14 |

The kick comes from the columns: the input pair's wells sit on VDDA, so the edge moves TAIL and GM, and 64 input
capacitors of 2 pF pass it onto the ramp line faster than the loop answers. Decoupling the DAC's bias nodes does
nothing, since they already follow VDDA through 25 to 38 pF of channel. Only the pair's wells on TAIL, which needs the
strip redrawn, together with 50 pF on RAMP met the row, at tt and in a scratch run; signoff/pending lists it.

### Comparator layout

- The stage-2 dummy was 0.16 um wide, under the kit's minimum of 0.30 um for sg13_hv_nmos, so it could not be drawn. The
  stage-2 switch is now a device of its own at 1.2u/0.45u, twice the input switches, with the dummy first at 0.34u
  (0.38u once the layout was settled, below). On the schematic at tt 0.34u gave -0.010 mV of offset at dv 0.05 V and -0.045 mV at 0.95 V, a delay of 11.65, 12.13 and
  12.52 ns at -20, 27 and 85 C, 75.1 uV of noise and 102.2 deg of auto-zero phase margin (`signoff sim
  signoff/maarc.toml`, before: -0.006 and -0.041 mV, 10.46 to 12.21 ns, 75.5 uV, 101.5 deg). column_load's 59 stage-2
  switches grew the same way.
- The output inverter's NMOS had its body on VSSD. A second substrate tap would short VSSD to VSSA, so its body is VSSA.
  Every bench ties both grounds to 0 V.
- The three PMOS wells (VDDA, the D3 clamp and VDDD) were too close (NW.b1, NBL.b to NBL.d), because an ntap1's nBuLay
  needs 3.2 um to another net's. The wells are 7 um apart.
- Pads of one net 0.15 um apart left Metal2 and Metal3 notches (M2.b, M3.b), and via centres off the 5 nm grid gave
  0.185 or 0.195 um cuts (V2.a). Stubs are kept 0.75 um apart, Metal3 tracks are 0.4 um wide and via centres snap to the
  grid.
- The D3 and VDDD taps had no free place for their connections, so LVS saw floating wells. The taps extend 2 um and the
  script stops when a tap gets no connection. The diode finger of the mirror sat on a pair with an XB drain and moved to
  one with an X drain.
- The first extracted core had OUT stuck high. Wiring from D3 to G2 (4.3 fF), GM to D3 (0.77 fF) and GM to OUT (1.6 fF)
  closed a positive loop, and AZ_IN coupled 0.29 fF to GM against 0.03 fF to GP. GP and GM stay in the top channel and G2
  in the bottom one, and the AZ_IN gate is contacted at both ends (0.263 and 0.262 fF).
- After the release G2 stepped by -5 to -6 mV on the extracted core against -0.8 mV on the schematic, because the wiring on
  X and G2 sends more of the switch's charge into G2 (about -0.1 mV at G2 per fF). The X wiring fell from 54 to 36.5 fF
  and the dummy went to 0.34u, but the extracted delay at 244 uV still missed the specification's 15 ns away from tt.
  The attempts on the extracted core, each a whole `signoff run signoff/comparator.toml`:

| Attempt | tt, -20/27/85 C (ns) | ss_cold (ns) | ff_hot (ns) |
|---|---|---|---|
| Dummy 0.30u, then 0.36u, X at 54 fF | trips early at 27 and 85 C with 0.30u | | 19 at -20 C with 0.36u |
| Dummy 0.34u, X cut to 36.5 fF | 14.02 / 13.95 / 12.15 | 15.46 / 16.25 / 16.82 | 17.58 / 17.54 / 17.32 |
| Coupling capacitor 0.4 pF, dummy 0.34u, then 0.30u (reverted) | 18.4 to 21.3, then 17.3 to 20.0 | 20.5 to 24.1, then 19.7 to 23.2 | 19.2 to 21.4, then 17.6 to 19.7 |
| Capacitor under the mirror beside stage 2, rows 0 and 1 reversed, pair in two halves | 21.04 / 21.94 / 23.12 | 20.78 / 22.02 / 23.29 | 32.54 / 32.60 / 33.28 |
| Static nets between switching tracks, D2 a track apart, dummy 0.38u | 13.14 / 13.53 / 13.88 | 14.15 / 15.09 / 16.10 | 13.15 / 12.83 / 12.10 |
| Stage 3 under its load, load strips flipped, D2 and D3 a track apart (kept) | 11.65 / 11.81 / 11.63 | 12.94 / 13.72 / 14.48 | 11.38 / 10.79 / 7.21 |

- The cause was not X. A negative G2 step at the release biases stage 2 towards its trip, and removing the X wiring from
  the netlist took that step to zero and made the delay longer. The wiring on D2 and D3 slowed the core: at tt and 27 C
  the first reordered layout took 19.8 ns, 8.1 ns without its D2 wiring and 10.0 ns without its D3 wiring, because
  stage 3 multiplies the D2 to D3 coupling onto D2. That coupling fell from 0.97 to 0.045 fF, and D3 to OUT from 1.95 to
  1.28 fF. GP and GM now see 1.31 and 1.26 fF to TAIL (0.84 and 1.38 fF before).
- The dummy's window is narrow, and it follows the AZOB wiring and edge: at 0.36u the core trips early at ff_hot and
  85 C, and at 0.40u ss_cold at 85 C takes 15.2 ns (final netlist with only the dummy edited). With 0.38u the worst point,
  ss_cold at 85 C, has 0.5 ns of margin, so the dummy must be retuned after every change near row 0. On the schematic
  0.38u gives 12.3 to 14.5 ns at tt and ss_cold and -0.059 and -0.098 mV of offset at tt.
- With the layout key on comparator_core in signoff/maarc.toml (`signoff sim signoff/maarc.toml ... -j 7`, 04:10 UTC),
  the extracted core gave an offset sigma of 0.038 and 0.263 mV at dv 0.05 and 0.95 V over 30 samples at tt (means
  +0.12 and -0.34 mV, worst sample -0.95 mV at dv 0.95 V), 67.3, 62.7 and 76.4 uV of noise and 98.8, 98.6 and
  98.8 deg of auto-zero phase margin at tt, ss_cold and ff_hot. The channel bench with five extracted comparators was
  still running after 24 minutes of CPU a corner on a lightly loaded machine and was stopped: the flat core has 59 more
  devices than the schematic (every finger is its own device) and 92 coupling capacitors a copy.
- Magic writes every finger as a transistor of its own, so the flat core held 78 PSP instances against the schematic's
  19. layout/merge_fingers.py joins fingers with the same gate, body, length, finger width and pair of drain and source
  nets into one multi-finger device with the summed width, areas and perimeters, and leaves every capacitor in place.
  It runs in `make layout` on the netlists that `signoff extract` writes, and all three configurations simulate its
  output through their `extracted` keys (comparator_core 75 fingers as 19 transistors, ramp_dac 188 as 127, ramp_ota 54
  as 18). DAC units keep their own devices, because each has its own inner nodes. On a quiet machine (`signoff sim
  channel --corner tt`, two runs side by side, 05:59 UTC) the channel with five Magic comparators and the Magic ramp
  core took 20.1 minutes and with the merged netlists 10.8 minutes. The ten codes were the same and every trip time
  agreed within 1.1 ns. The extracted ramp bench went from 198 to 443 s a corner in CI to 98 to 202 s beside other jobs.
- With the extracted comparator in the channel, the two columns at 0.9 of a 1-LSB step (50.9 and 4.9 LSB) read one step
  low at tt and ff_hot (0.9 steps, within the rows), where the schematic read them 0.1 step high at tt. The extracted
  core's offset at tt without mismatch is +0.128 mV at dv 0.05 V and -0.287 mV at 0.95 V against -0.059 and -0.098 mV
  on the schematic (`signoff sim ... comparator_offset --samples 0 --at dv=0.05,0.95`), and +0.13 mV is half a clock
  early where a step is 1 LSB a clock. Removing each of the 91 capacitors in turn from the extracted core (ngspice on
  the bench's deck, outside signoff) showed where it comes from at dv 0.05 V: about +0.15 mV from the wiring on X, and
  +0.11 mV from AZ_OUT onto D2, D2S and G2. GP and GM each carry about 22 fF of static wiring, GM 1.5 fF more than GP,
  which costs 0.4 mV of the difference at dv 0.95 V and little at 0.05 V. A dummy of 0.5u would take the offset at
  dv 0.05 V to +0.015 mV and 0.6u to -0.079 mV, but the dummy is held at 0.38u by comparator_delay at ss_cold and 85 C
  (above), so the low columns keep less than the half-clock margin that the latency was chosen for. A copy of the
  channel deck with those two columns at 0.1 of their step (50.1 and 4.1 LSB, `signoff sim` with a scratch
  configuration at tt, 08:05 UTC) read 50 and 4, 0.1 step low, so where a step lasts one clock d - LATENCY sits near
  -1.0 clock, at the early edge of the window, while the wider steps keep their margin. The dummy also sets the
  delay: with the extracted core's deck at 0.45u and 0.50u in place of 0.38u, comparator_delay took 15.06 and 17.56 ns
  at tt and 27 C and 17.05 and 18.93 ns at ss_cold and 85 C. The comparator meets its 15 ns partly through the positive
  offset that adds to the 244 uV of overdrive, so centring the low columns needs a faster comparator, not another dummy.
- The 0.4 pF capacitor ran at 11.5 to 13.2 ns at tt and 8.4 to 9.5 ns at ff_hot on the schematic, so its layout, not its
  capacitance, cost the time there.
- Probe decks with a 0.5 ns time step read the delay 1.3 ns short at ss_cold and 85 C. Only the bench's own `.tran` is
  used for the delay.

- The redesigned core (two-half stage 2, differential stage 3, stage 4 on VDDD, thin-oxide inverter) is drawn with the
  preamp, both stage-2 halves, the input capacitors and the coupling capacitors as mirror images about one axis, so
  GP and GM extract to 25.985 fF each and G2 and G2R to 5.735 and 5.746 fF (`make layout`). X and XB differ by 40 fF,
  because all 31 mirror gates and both gate bars sit on XB. The thin devices share the bottom row with the SG drive,
  and ThickGateOx is drawn per tap group so that they lie outside it.
- Thin-oxide fingers (0.13 um) are narrower than a contact, so the gate bar left contacts bare (Cnt.g, Cnt.h, M1.c,
  M1.c1); the poly and Metal1 bars now enclose each contact. Their strips are 0.51 um apart, so Via1 pads on Metal2 are
  0.3 um and neighbouring strips leave in opposite directions.
- Mirrored tap connections just off the axis put two cuts 0.06 um apart (V1.a, V2.a); a mirrored pair is now one cut on
  the axis or two at least 1 um apart. The SG capacitor's column sat 0.59 um from SG's own column (M4.b) and is now
  centred on it, and its TopMetal1 strip first missed its via, which LVS saw as SG open.
- The 18u x 0.4u input pair is drawn as ten 1.8u fingers a side, so the schematic gives ng=10 as well.
- The first extracted core took 14.9 ns at ss_cold and 85 C against 5.6 ns with every wiring capacitor removed.
  Removing them net by net showed D3 (4.2 fF, 3.5 ns, because stage 3's NMOS sat far from its PMOS beside the SG track),
  X to TAIL (7.5 fF from the pair's parallel drain and source stubs), D4 to OUT (1.15 fF across the inverter) and D2S
  to G2 (0.37 fF across stage 2). Stage 3's and stage 4's NMOS under their PMOS, the SG drive in the bottom row, D2S
  turned down and the mirror gate bars on the far sides took it to 12.1 ns, and row 6's taps above the row to 11.79 ns
  (`signoff sim signoff/comparator.toml comparator_delay`). A tap above row 2 took 0.3 fF off D3 but put 1.8 fF onto
  D2 and was reverted.

### Comparator strip

The comparator is redrawn as a column strip 5.8 um wide (layout/comparator.py, with the layer table and drawing helpers
that ramp_core.py shares in layout/draw.py). Every device is turned a quarter so that its fingers run across the strip,
and one device, or a pair of mirror-image twins, fills a row; nets run along the strip in Metal2, the shared lines across
it in Metal3, and the lines of one net drawn in separate wells are joined in Metal4 along the strip's edges. The
figures below come from `make layout` (`layout/wiring.py`, `layout/line_loads.py`) and, where a delay is given, from
ngspice on the comparator_delay deck of signoff/comparator.toml with the extracted core of that layout (scratch runs
outside signoff, ss_cold at 85 C unless said otherwise).

- The first strip kept the input capacitors' top plates on the pixel line and the ramp. Extracting one strip between
  two half neighbours showed each 2 pF bottom plate (GP, GM) coupled 52 fF to the next column's, 0.3 um away over
  307 um, which would carry about 2.5 % of a neighbour's pixel into the column. VSSA shields in Metal5 along both edges
  stopped it but gave GP and GM 238 fF of wiring each; the ramp's start load for 59 columns rose from about 3.3 to
  14.0 pF (ramp_load at tt), the ramp bench's lag left its 80 ns delay scan, and comparator_delay took 20.3 ns. The
  gates are now the top plates, reached by three vias at the lower end of each MIM, so that no TopMetal1 runs beside
  the next column's, and the pixel line and the ramp are the bottom plates, which take the coupling to the neighbour
  and to the substrate. GP and GM carry 68.4 and 68.2 fF, and the ramp's bottom plate runs across the strip into the
  next columns' as one Metal5 line.
- With GP's spine running under the ramp's plate and GM's stopping at its own, GP carried 1.9 fF more than GM. Both
  spines now run under both plates, so each passes the other's input for as long as its own, and the joins that
  cross the preamp are mirror images (VBP on one edge, VDDA on the other); the taps' ties are taken in mirrored
  pairs, and the pair's two dummies tie on opposite sides. GP and GM differ by 0.17 fF, over the 0.1 fF aimed for; the
  rest comes from the two plates' surroundings, the top plate's tab of cap_p facing the ramp's plate and that of cap_m
  facing the preamp.
- The coupling capacitors' bottom plates are X and XB, 2.5 um wide so that each keeps 2.1 um from the next column's; a
  neighbour's trip swings its X by about 1 V.
- The twins' right halves first reached the left halves' spines, because the mirror image kept the left half's via
  positions; their vias are now mirrored too. The edge vias of two abutted strips were 0.21 um apart (V3.b, V4.b,
  M4.b in the three-strip array that signoff/comparator.toml checks) and moved in.
- comparator_delay at the true overdrive missed the specification's 15 ns at ss_cold and 85 C. Removing the wiring of
  one net at a time from the extracted core showed where: X 4.5 ns (24 fF, about 0.18 ns a femtofarad), G2 2.2 ns
  (12.6 fF), D3 1.9 ns (1.6 fF, 1.1 ns a femtofarad), D2 1.4 ns; G2R, XB and GP/GM cost little. The attempts:

| Layout | ss_cold, 85 C (ns) | tt, 27 C (ns) |
|---|---|---|
| Input plates shielded at the edges | 20.3 | |
| Gates on the top plates, no shields (`signoff run signoff/comparator.toml`) | 18.7 | 15.1 |
| Preamp tail above the pair, stage 3's pair at the bottom of its well next to its NMOS | 16.8 | 13.4 |
| X and XB 1.4 um apart, the mirror's VSSA between them, no tap between stages 3 and 4 | 16.1 | 12.9 |
| D2 clear of the stage-2 loads' VDDA, joins at the edges | 15.46 | 12.37 |
| D3 the pair's first strip and stage 4's input above stage 3's NMOS | 14.67 | 11.75 |
| MB moved off stage 4's input (below) | 15.20 | |
| D3 0.57 um from MB, AZ_OUT's image beside G2 (kept) | 14.64 | |

  Moving the gate drive of the stage-2 switches into stage 3's well, which would shorten G2 by about 12 um, crossed D2
  and D2R with its vias and was not kept. The project's own 12 ns target stays missed (signoff/pending).
- The first strip's mirror took its X side as four 1.4u fingers, as wide as the XB side, beside the 0.35u X diode, so
  the mirror alone sank the pair's current and the diode carried none: the static offset moved from -0.1 to -1.2 mV
  between dv 0.05 and 0.95 V and the noise read 168 to 280 uV (`signoff sim signoff/maarc.toml comparator_offset` and
  `comparator_noise`, extracted). The XB side now has a 0.35u diode of its own, the X diode's mirror image, so the two
  sides match and the X diode takes 1/17 of the current.
- With stage 4's input above stage 3's NMOS, MB crossed D4's strip and they coupled 1.07 fF; the comparison noise
  doubled (199 uV at tt), and removing the stage-3 or the stage-4 wiring alone from the netlist brought it back to
  92 to 95 uV. MB now runs 0.6 um to the side of stage 4's input (0.29 fF), and the noise reads 94.7, 88.9 and 102.9 uV at
  tt, ss_cold and ff_hot.
- column_load first scaled its capacitors with m = n. That put n copies of the kit's 55 mOhm plate resistor in parallel,
  and the operating point failed in every bench with column_load (integrator_loop, ramp, model, the channel at tt and
  ff_hot) in the `.ci/run` of commit 2e6f5c6. Its capacitors are scaled by area again, which loses 1.3 pF of perimeter
  capacitance of 118 pF at n = 59.
- AZ_OUT's spine ran beside G2R only, 1.3 fF against 0.03 fF on G2, and the stage-2 halves kept different pedestals:
  the static offset was -0.09 to -0.14 mV at every corner. Without those two capacitors it read -0.012 mV. An image of
  AZ_OUT's spine now runs beside G2 (2.61 and 2.63 fF), and the offset reads -0.045 to -0.013 mV.
- Two NMOS rows had parts beyond the kit's 20 um from any substrate tie (latch-up rule LU.b): the middle of
  sg_pulldown's 20 um gate, from 64.11 to 66.67 um up the strip, and of the preamp's 34 um mirror, from 234.48 to 237.71
  um, in the core and in each strip of the three-strip array. The kit's DRC deck (section 7.2, Latch-up) flags an N+
  Activ shape only when no part of it comes within 20 um of a tie, and each of these shapes does at its ends, so
  signoff's drc passed them; a scratch KLayout script, not part of the project, took N+ Activ outside the N-wells less
  the ties grown by 20 um and found these two places. A VSSA tie column now runs beside each row: under VSSA's spine
  beside sg_pulldown, and on the mirror's left from the tap band below it to the one above (a second column on its
  right, facing XB's gate bar, put 0.7 fF on XB and was dropped). No net's wiring moved. Extracted, X gains 0.12 fF, XB
  0.21 fF and AZOB 0.33 fF, and comparator_delay at ss_cold and 85 C reads 14.662 ns against 14.639 ns before (`signoff
  sim signoff/comparator.toml comparator_delay --corner ss_cold --at temp=85`, scratch runs on both layouts). The same
  script leaves nothing in the core, the array and the three ramp cells.

### Model and logic

- The model's first linear-mode run (`signoff sim signoff/maarc.toml model --corner tt`, 08:27 UTC) gave a DNL of
  +2.39 LSB at code 4094, with every other code within 0.06 LSB. The tail stepped 14 LSB in both modes, and the last
  capture of a linear row closes about 0.6 of a clock (LATENCY - d) into the tail, where the lagged ramp already falls
  faster, so code 4094 was 3.4 LSB wide. The tail now keeps the mode's last width, 1 LSB in linear mode and 14 LSB at
  -6 dB, so the last codes lie on a steady slope as the tail is meant to give. The rerun (08:34 UTC) gave 0.141 LSB,
  at code 1, where the ramp starts behind its lag.
- A circuit fault for a model row took four tries, each a patched copy with the model bench at tt. The level
  shifter's OUT buffer PMOS at L = 4u in place of 0.4u moved only the ramp bench's fitted latency (44.7 to 36.9 ns) and
  its error (0.20 to 0.23 mV). Its pull-downs at W = 2u in place of 8u moved model_ramp_agreement from 0.23 to 0.58 mV,
  under the 1.0 mV limit, since the block runs hold the bits at fixed levels and see the same static currents. At
  W = 0.8u the DAC's DC run through the level shifters had not finished after 7 minutes and was stopped. The OTA bias
  copy at W = 0.4u in place of 4u gave a lag of 169 ns against 44 ns, a delay to capture of 6.5 clocks against
  LATENCY 4, model_added_noise 1.41 dB, model_ramp_agreement 0.92 mV and a linear DNL of 0.60 LSB, so it is the
  planted fault, caught by model_added_noise.

### Earlier first cuts

- Stage-2 switch charge moved the stage-2 gate by -6 mV, so the comparator read as tripped right after auto-zero. A
  half-size dummy over-corrected by +5 mV (comparator_offset deck at tt). The dummy stayed in some form until the
  comparator redesign (below) made the charge common mode.
- With three inverting stages the comparator output fell when the ramp crossed. The preamp output is taken from the
  pixel-side drain.
- The output inverter's threshold sat 0.2 V from the stage-2 auto-zero level, about 1 mV of systematic offset at the input.
  A replica stage 3 between stage 2 and the VDDD inverter switches at stage 2's own auto-zero level.
- `.meas ... find ... at=<measured value>` is refused by ngspice inside a netlist, so the offset deck uses `find ... when`.
- The level shifter core stuck below a pull-down width of 2.5 um at ss, -20 C, VDDA 3.63 V, VDDD 1.08 V, and took 6 ns at
  4 um. The pull-downs are 8 um.

## Crossing corners

The locked corners move process, supply, temperature and passives together. The specification's ranges also let them
cross, so each block's shortest bench runs once at six crossings, outside CI. You run them with `make crossings`
(benches/crossings.py with the configuration benches/crossings.toml, which includes signoff/maarc.toml and adds the
crossings and a level_up bench; it lives outside signoff/ because CI runs every configuration there). The script runs two
benches at a time, writes build/crossings/summary.md with every printed figure, the netlist of each run and the state of
the tree, and exits non-zero when a run prints no figures. `make crossings CROSSINGS=--channel` adds the channel at
ss_cold_high and ff_hot_low. split_supply runs only level_up, because it sets the weakest pull-downs against the strongest
PMOS.

| Crossing | Process | VDDA (V) | Temperature (C) | Passives (res, cap, hbt) | VDDD (V) |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.63 | -20 | wcs | 1.32 |
| ss_hot | ss | 2.97 | 85 | wcs | 1.08 |
| ff_hot_low | ff | 2.97 | 85 | bcs | 1.08 |
| ss_passives_bcs | ss | 2.97 | -20 | bcs | 1.08 |
| ff_passives_wcs | ff | 3.63 | 85 | wcs | 1.32 |
| split_supply | ss | 3.63 | -20 | wcs | 1.08 |

The table comes from `make crossings` started at 22:49 UTC on the day of the comparator redesign (41 runs, 15.1 minutes
of wall time and 27.7 minutes of CPU, commit ce4185a), with ramp_dac, ramp_ota and the redesigned comparator_core
simulated from their extracted layouts and every other block from its schematic, without mismatch. No figure misses
its row. For comparator_offset the figure is the nominal trip error at the conversion's slowest slope (offset_mv), not
the sigma of 30 samples that the row bounds, with the static trip point beside it; comparator_delay runs at the
crossing's own temperature.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ss_passives_bcs | ff_passives_wcs | split_supply |
|---|---|---|---|---|---|---|---|
| level_up delay, rise and fall (ns) | no row | 1.30, 1.53 | 2.02, 2.31 | 1.24, 1.54 | 1.61, 1.84 | 1.07, 1.37 | 1.75, 1.94 |
| integrator_loop phase margin, az 0 and 1 (deg) | 60 | 78.0, 94.5 | 79.1, 95.1 | 77.6, 94.6 | 77.2, 94.7 | 78.4, 94.3 | |
| ramp error (mV) | 1.0 | 0.229 | 0.264 | 0.265 | 0.139 | 0.217 | |
| comparator_az_loop phase margin (deg) | 60 | 106.1 | 109.2 | 107.0 | 106.0 | 108.0 | |
| comparator offset at the slowest slope, dv 0.05 and 0.95 V (mV) | 1.0 sigma | -0.066, -0.068 | -0.083, -0.083 | -0.080, -0.083 | -0.067, -0.069 | -0.081, -0.083 | |
| comparator static trip point, dv 0.05 and 0.95 V (mV) | own row, 0.05 | 0.000, -0.003 | 0.001, -0.002 | -0.001, -0.007 | 0.003, 0.000 | -0.004, -0.008 | |
| comparator_delay (ns) | 15, own target 12 | 9.21 | 11.81 | 9.81 | 8.62 | 10.63 | |
| comparator_noise (uV) | 120 | 92.5 | 104.1 | 103.9 | 93.3 | 102.7 | |
| ramp load change, 59 columns crossing at 50 and 3900 LSB (pF) | own row, 0.5 | 0.386, 0.403 | 0.382, 0.459 | 0.394, 0.494 | 0.320, 0.443 | 0.265, 0.457 | |

Two figures have less margin at a crossing than at any locked corner. The ramp's load changes by 0.494 pF at ff_hot_low
(fast devices at 2.97 V and 85 C) while the flat field crosses at 3900 LSB, against the project's 0.5 pF and 0.457 pF at
ff_hot. The comparator's delay is longest at ss_hot, 11.81 ns, the same as at ss_cold and 85 C, against its 12 ns target.
The integrator's phase margin fell by about 2 degrees from the last crossings (79.4 to 80.8 deg at az 0) once
column_load carried every stage of the comparator; it stays 17 degrees above its row.

The channel ran at ss_cold_high and ff_hot_low in an earlier `make crossings CROSSINGS=--channel` (01:41 UTC, before the
comparator redesign), on the schematic of every block and on the comparator before its stage-2 switch
became 1.2 um wide. Both gave a code error of 0.1 steps with the ten codes of the locked corners, 0.512 and 0.410 mW of
ramp power, and 145 and 117 uW a column. It has not been run at the crossings since.

The ramp error at the crossings stays within 0.139 to 0.265 mV. The ramp lags most at ss_hot and ff_passives_wcs, 53.5 and
50.8 ns against 43 to 44 ns at the locked corners, the only runs that pair the wcs MIM capacitance (C_int 11.0 pF) with
85 C, because the lag follows (C_int + C_L)/gm. The level shifter is slowest at ss_hot. A scratch bench that also timed
the core nodes showed the core switching in 0.71 and 0.78 ns there, so the extra time is the VDDA output buffer driving
5 pF at 2.97 V and 85 C. No row bounds the level shifter, and its delay reaches the channel only through the DAC edges,
which the ramp bench includes.

The first run with the channel reported both channel runs as failed. They had run, but signoff shortens a long figure
line, so the script now reads the rest of the figures from the run's own logs.

## gm/ID choices

The tables come from `make tables` (build/tables/gmid_hv.csv). The comparator's figures are from an operating point of
its schematic with bias_gen at tt and 27 C, in auto-zero with each stage-2 switch closed (a scratch ngspice deck
outside CI).

| Block | Device | Choice |
|---|---|---|
| comparator | input pair, sg13_hv_pmos 18u/0.4u in ten fingers | 15.5 uA a side at gm/ID 11.7 (gm 182 uS); 18u x 0.4u keeps the ramp's load change under 0.5 pF |
| comparator | mirror load, sg13_hv_nmos in 0.35u fingers, L = 3u | gm/ID 5.0, so its thermal noise power is 0.43 of the pair's and its flicker noise small; one diode finger of 31 sets the gain near 23 |
| comparator | stage-2 halves, sg13_hv_nmos 1.4u/0.45u with a 0.35u/1u diode | 2.9 uA at gm/ID 14.4 in the input device, 0.27 uA in the diode, which sets the gain near 9 |
| comparator | stage-3 pair, sg13_hv_pmos 2u/0.45u, mirror sg13_hv_nmos 0.75u/0.5u | 5.2 uA a side at gm/ID 7.0, the mirror at 8.2; a small pair keeps the Miller load on D2 and D2R small |
| comparator | stage 4, sg13_hv_nmos 0.5u/0.5u with sg13_lv_pmos 0.5u/0.13u | 3.2 uA at gm/ID 8.4, the same density as stage 3's mirror, so it switches where D3 crosses MB |
| comparator | tails and loads, sg13_hv_pmos L = 2u | copies of the column bias unit at gm/ID 3.3: 31 uA in the preamp, 10.4 uA in stage 3, 3.2 uA in each stage-2 half |
| level_up | pull-downs, sg13_hv_nmos 8u/0.45u | sized at the split-supply crossing, about 22 uA/um at VGS 1.08 V |

## Bench times

Each bench runs on one thread (the flow on two). The times below are from the `.ci/run` of commit abd06ed from a clean
clone on 8 cores of an AMD EPYC machine (05:49 to 06:34 UTC), where the three configurations ran side by side
(signoff/maarc.toml at `-j 8`, the two drawn blocks' at `-j 1` each), so the machine carried up to 10 jobs and one run
was slower than on a quiet machine. For the command benches the time is ngspice's own, as the bench prints it (the
model bench's whole run); for the others it is that of the run's folder, from its first file to its last. ramp_dac,
ramp_ota and the comparator strip are extracted, with merged fingers, in every bench.

| Configuration | Bench or check | Runs in CI | Time of one run | Sum of the runs' times |
|---|---|---|---|---|
| maarc | channel (DC trim, then two rows) | 3 corners | 1,531 to 1,586 s (25.5 to 26.4 min) | 78 min |
| maarc | ramp (DC trim, then the row) | 3 corners and 20 samples | 227 to 383 s | 119 min |
| maarc | integrator_loop | 3 corners, 2 loads | 12 to 13 s | 1 min |
| maarc | comparator_offset | 30 samples at 2 levels at tt, and both levels at each corner | 7 to 13 s | 11 min |
| maarc | comparator_noise | 3 corners | 6 to 10 s | under 1 min |
| maarc | comparator_delay | 3 corners, 3 temperatures | 42 to 57 s | 7 min |
| maarc | comparator_az_loop | 3 corners | 1 s | under 1 min |
| maarc | ramp_load | 3 corners, 2 levels | 6 to 10 s | 1 min |
| maarc | model (block runs, transistor ramp, model) | 3 corners | 336 to 345 s | 17 min |
| maarc | logic_bench | 1 | 99 s | 2 min |
| maarc | logic_flow (two threads) | 1 | 313 s | 5 min |
| maarc | fault column_bias_length | comparator_delay again | 241 s for the fault's runs | 4 min |
| maarc | fault latency_short | logic_bench again | 128 s | 2 min |
| maarc | fault ota_bias_width | model at 3 corners again | 437 s for the fault's runs | 7 min |
| ramp_core | ramp (extracted) | 3 corners | 372 to 720 s | 29 min |
| comparator | DRC, LVS and extraction of the strip and the three-strip array, and comparator_delay (extracted) at 3 corners and 3 temperatures | 1 | 76 to 186 s a delay run | 23 min for the rows |
| Total | | | | about 305 min |

`.ci/run` took 45 minutes 6 seconds of wall time (2,706 s), over the 30 minutes that CI is given on 8 cores, and its runs sum to
about 305 minutes, over the 200 CPU-minutes of the plan; signoff/pending lists it. The column strip made the channel
slower: its three corners took 25.5 to 26.4 minutes against 20.6 to 20.9 with the compact comparator (`.ci/run` of
commit 2046a3d), past the bench's 20-minute budget; the extracted strip (138 wiring capacitors a copy) and column_load's
line wiring make the deck heavier, and the run was not profiled further. The drawn blocks' configurations at `-j 1` ran their
rows beside the channel and took longer than before (the comparator's delay runs 76 to 186 s against 38 to 43 s).

The `.ci/run` of commit d08866e (19:06 to 20:15 UTC) failed: the channel ran past its 30-minute time-out at all three
corners, and its trim took 217 s there against 166 s with two runs alone on the same machine. Those two runs, the
channel at tt with the comparator strip before and after its substrate tie columns (`signoff sim signoff/maarc.toml
channel --corner tt`), took 26 min 15 s and 26 min 19 s, so the strip's change did not slow it; in the run of commit
abd06ed, under CI load, a corner took 25.5 to 26.4 minutes. The channel's time-out is now 40 minutes; its 20-minute
budget stays missed (signoff/pending). The `.ci/run` of commit 3f324f2 (20:46 to 21:39 UTC) then passed in 52 minutes 44
seconds, with the channel at 30.3 to 30.8 minutes a corner.

Earlier runs, with the compact comparator: the `.ci/run` of commit 2046a3d (00:00 to 00:38 UTC) took 37 minutes
42 seconds and about 245 CPU-minutes, with the channel at 20.6 to 20.9 minutes a corner; that of commit 5b12f3b took
42 minutes 38 seconds and that of commit 99ffd8e 40 minutes 55 seconds.

Earlier, on a faster 8-core machine with the old comparator, the `.ci/run` of commit 6c95231 (08:48 to 09:14 UTC) took
25 minutes 41 seconds and about 161 CPU-minutes, with the channel at 13.9 to 14.2 minutes a corner and ramp runs of 143
to 292 s, and that of commit 3955ba0 (09:28 to 09:50 UTC) 22 minutes 21 seconds. With Magic's fingers unmerged, the
channel with five extracted comparators was still running after 24 minutes of CPU a corner and was stopped; with merged
fingers it took 14 minutes there. The crossings (`make crossings`, outside CI) took 15.1 minutes of wall time and 27.7 of
CPU on two cores at 22:49 UTC.

The channel deck steps at most 5 ns with reltol 1e-4. It was compared at tt with the same deck at 1 ns (plain ngspice runs
of the signoff deck with the ramp and the five comparator outputs written out, outside CI; 15 and 24 minutes). Every trip
time of both rows agreed within 0.1 ns, and the codes were the same. During both conversions the ramp agreed within 5 uV at
every clock edge (5.8 uV at the 99.9th percentile of a 0.5 ns grid). In the release window of row 2, from clock 112 to 157,
it agreed within 23.4 uV at the clock edges and 25.4 uV at worst, at the limit of 25 uV. The two runs differ by up to
13 mV for about a nanosecond inside the fast switching kicks of the auto-zero edges (clocks 30, 89 and 112) and by 174 uV
at one DAC edge of row 1, where the steps fall at different instants of the same edge; the settled ramp is the same. The ramp bench steps at most 3 ns, because at 5 ns its ramp moved
25.5 uV from a run at 0.5 ns, at the limit of 25 uV, and at 3 ns 18.2 uV.

