# MAARC

MAARC is a 12-bit column-parallel single-slope ADC for a 1080p30 image sensor on IHP SG13G2. One ramp generator serves 64
column comparators. The ramp steps by a width that follows photon shot noise, at -6 dB below it, so a row converts in 607
clocks of 25 MHz (24.28 us) instead of 4,095. The analog blocks run on VDDA (3.3 V ±10%) with sg13_hv devices, and the
sequencer runs on VDDD (1.2 V ±10%) with sg13g2 standard cells, from -20 to 85 C.

```
             IREF  IBIAS                                           PIX0..PIX6 (and 57 more columns)
               |     |                                                  |
               |  +--------+  VTOP, VCM, VBP                        +---v--------+   TRIP0..6   +----------------------+
               |  |bias_gen|-------------------------------+------->| comparator |------------->| maarc_column_latch x7|--> CODE0..6
               |  +--------+           IB_OTA              |        |  (x7, AZ)  |   kit inv    +----------------------+
               v                         |                 |        +---^--------+                     ^ code bus
        +-------------+   +----------+   |   +--------+    |  RAMP      |                              |
        |  ramp_dac   |-->| ramp_ota |<--+---|C_int   |----+------------+----> column_load (57)        |
        | 4-bit units |   | folded   |       |10 pF   |                                                |
        +-------------+   | cascode  |       |+reset  |                                       +-----------------+
               ^          +----------+       +--------+                                       | maarc_sequencer |
               |  B0..B3, RST, AZ_IN, AZ_OUT (3.3 V)                                          |  -6 dB / linear |
               +------------------------------ level_up x7 <--- sg13g2 buffers <---------------+-----------------+
```
## Results

The table below gives every row of the specification at each corner, from `signoff run` on signoff/maarc.toml and, for the
drawn blocks alone, on signoff/ramp_core.toml and signoff/comparator.toml, as `.ci/run` runs them from a clean clone.
ramp_dac, ramp_ota, ramp_integrator and comparator_core are simulated from their extracted layouts (capacitance only, with Magic's parallel
fingers merged by layout/merge_fingers.py), and bias_gen, level_up, column_load and the kit cells from their schematics,
with junction areas; column_load carries each line's wiring a column from the extracted strip (Layout, below). The model's rows come from the real-number model, whose parameters the model
bench takes from block simulations of the same netlists at the same corner. The logic rows come from Icarus and from the
stock OpenROAD flow, which time their own corners, so they are judged once. The corners are tt (3.3 V, 27 C), ss_cold
(2.97 V, -20 C, passives wcs) and ff_hot (3.63 V, 85 C, passives bcs), with VDDD at 1.2, 1.08 and 1.32 V. The sign-off
judges power and comparator_offset at tt only. doc/datasheet.md gives the same rows with the worst mismatch sample.

<!-- corners begin -->
| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| channel_typical | at most 1 steps | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 0.877 steps | not judged | not judged |
| channel_corners | at most 2 steps | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 0.877 steps | 0.894 steps | 0.913 steps |
| ramp_power | at most 2 mW | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 0.460 mW | not judged | not judged |
| column_power | at most 200 uW | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 165 uW | not judged | not judged |
| ramp_error | at most 1 mV | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 0.174 mV | 0.193 mV | 0.174 mV |
| ramp_error_mismatch | at most 1 mV | ramp_dac, ramp_integrator, ramp_ota extracted, the rest schematic | 0.132 to 1.105 mV, missed | not judged | not judged |
| integrator_phase_margin | at least 60 deg | comparator_core, ramp_dac, ramp_ota extracted, the rest schematic | 84.0 (az=0), 94.1 (az=1) deg | 84.4 (az=0), 94.5 (az=1) deg | 83.4 (az=0), 93.8 (az=1) deg |
| comparator_offset | at most 1 mV | comparator_core extracted, the rest schematic | 0.194 (dv=0.05), 0.535 (dv=0.95) mV | not judged | not judged |
| comparator_noise | at most 120 uV | comparator_core extracted, the rest schematic | 94.7 uV | 88.9 uV | 103 uV |
| comparator_delay | at most 15 ns | comparator_core extracted, the rest schematic | 10.3 (temp=-20), 11.5 (temp=27), 12.9 (temp=85) ns | 11.6 (temp=-20), 13.2 (temp=27), 14.7 (temp=85) ns | 9.22 (temp=-20), 10.3 (temp=27), 11.7 (temp=85) ns |
| comparator_az_phase_margin | at least 60 deg | comparator_core extracted, the rest schematic | 106 deg | 107 deg | 107 deg |
| model_added_noise | at most 0.5 dB | model, from block runs with comparator_core, ramp_dac, ramp_ota extracted | 0.121 dB | 0.099 dB | 0.117 dB |
| model_ramp_agreement | at most 1 mV | model, from block runs with comparator_core, ramp_dac, ramp_ota extracted | 0.239 mV | 0.190 mV | 0.340 mV |
| model_linear_dnl | at most 0.5 LSB | model, from block runs with comparator_core, ramp_dac, ramp_ota extracted | 0.198 LSB | 0.209 LSB | 0.193 LSB |
| logic_bench | at most 0 | RTL and model in Icarus, the model from block runs with comparator_core, ramp_dac, ramp_ota extracted | 0 | not judged | not judged |
| logic_reset | at most 0 | RTL and model in Icarus, the model from block runs with comparator_core, ramp_dac, ramp_ota extracted | 0 | not judged | not judged |
| logic_route | at most 0 | routed sequencer and latches, stock OpenROAD flow | 0 | not judged | not judged |
| logic_setup_slow | at least 0 ns | routed sequencer and latches, stock OpenROAD flow | 1.52 ns | not judged | not judged |
| logic_hold_slow | at least 0 ns | routed sequencer and latches, stock OpenROAD flow | 0.536 ns | not judged | not judged |
| logic_setup_fast | at least 0 ns | routed sequencer and latches, stock OpenROAD flow | 1.81 ns | not judged | not judged |
| logic_hold_fast | at least 0 ns | routed sequencer and latches, stock OpenROAD flow | 0.196 ns | not judged | not judged |
| comparator_mean_offset (own) | -0.05 to 0.05 mV | comparator_core extracted, the rest schematic | -0.042 (dv=0.05), -0.014 (dv=0.95) mV | -0.039 (dv=0.05), -0.013 (dv=0.95) mV | -0.045 (dv=0.05), -0.013 (dv=0.95) mV |
| ramp_load_change (own) | at most 0.5 pF | schematic | 0.382 (level=50), 0.431 (level=3900) pF | 0.418 (level=50), 0.431 (level=3900) pF | 0.320 (level=50), 0.433 (level=3900) pF |
| ramp_error (ramp_core alone) (own) | at most 1 mV | ramp_dac, ramp_ota extracted, the rest schematic | 0.173 mV | 0.193 mV | 0.173 mV |
| comparator_delay (comparator alone) (own) | at most 15 ns | comparator_core extracted, the rest schematic | 10.3 (temp=-20), 11.5 (temp=27), 12.9 (temp=85) ns | 11.5 (temp=-20), 13.2 (temp=27), 14.6 (temp=85) ns | 9.21 (temp=-20), 10.3 (temp=27), 11.6 (temp=85) ns |
| comparator_delay_target (comparator alone) (own) | at most 12 ns | comparator_core extracted, the rest schematic | 10.3 (temp=-20), 11.5 (temp=27), 12.9 (temp=85) ns | 11.5 (temp=-20), 13.2 (temp=27), 14.6 (temp=85) ns | 9.21 (temp=-20), 10.3 (temp=27), 11.6 (temp=85) ns |

Generated by doc/rows.py from .ci/run of commit abd06ed from a clean clone (05:49 to 06:34 UTC), except the
ramp_error_mismatch row, written in by hand from the pending list's figure (.ci/run of commit 22a82b2).
<!-- corners end -->

The channel's fourteen codes in that run (extracted ramp core and comparators), with each column's capture margin: the
distance in clocks from its trip to the nearest capture boundary that would move some position of its step more than one
step, so that the margin covers every input position within the tested step.

<!-- codes begin -->
| Row, column | Level (LSB) | Code at tt | Code at ss_cold | Code at ff_hot | Margin at tt (clocks) | Margin at ss_cold (clocks) | Margin at ff_hot (clocks) |
|---|---|---|---|---|---|---|---|
| 1, 0 | 50.9 | 51 | 51 | 51 | 0.129 | 0.107 | 0.106 |
| 1, 1 | 398.4 | 398 | 398 | 398 | 0.269 | 0.225 | 0.299 |
| 1, 2 | 1232.3 | 1233 | 1233 | 1233 | 0.303 | 0.235 | 0.375 |
| 1, 3 | 2454.1 | 2453 | 2453 | 2453 | 0.338 | 0.249 | 0.440 |
| 1, 4 | 3899.6 | 3901 | 3901 | 3901 | 0.348 | 0.239 | 0.480 |
| 1, 5 | 30.02 | 30 | 30 | 30 | 0.124 | 0.109 | 0.087 |
| 1, 6 | 3999.28 | 3999 | 3999 | 3999 | 0.350 | 0.242 | 0.485 |
| 2, 0 | 0 | 0 | 0 | 0 | 0.246 | 0.231 | 0.206 |
| 2, 1 | 4.9 | 5 | 5 | 5 | 0.134 | 0.123 | 0.089 |
| 2, 2 | 4056.4 | 4055 | 4055 | 4055 | 0.318 | 0.209 | 0.449 |
| 2, 3 | 4095.5 | 4095 | 4095 | 4095 | 0.686 | 0.794 | 0.551 |
| 2, 4 | 4200 | 4095 | 4095 | 4095 | past the last step | past the last step | past the last step |
| 2, 5 | 60.98 | 61 | 61 | 61 | 0.153 | 0.132 | 0.136 |
| 2, 6 | 3914.72 | 3915 | 3915 | 3915 | 0.328 | 0.222 | 0.459 |

Generated by doc/rows.py from .ci/run of commit abd06ed from a clean clone (05:49 to 06:34 UTC).
<!-- codes end -->

The other 57 columns are column_load, at a flat field of 50 LSB in row 1 and 3900 LSB in row 2. Row 1 holds one level in
each width region at 0.1 or 0.9 of its step and two at 0.02 of a step (30.02 LSB, width 1, and 3999.28 LSB, width 14);
row 2 holds the bottom, the top and past full scale, and two at 0.98 of a step (60.98 LSB, width 1, and 3914.72 LSB,
width 14, 14.72 LSB above the flat field). Over every position of each tested step, the worst code error is 0.877 steps
at tt, 0.894 at ss_cold and 0.913 at ff_hot, and every column keeps at least 0.087 clocks of margin. The least is on the
1-LSB steps (4.9, 30.02, 50.9 and 60.98 LSB, 0.087 to 0.153 clocks): the drawn strip's static trip point lies 0.039 to
0.045 mV below its auto-zero level at dv 0.05 V, and where a step lasts one clock that moves the trip by about a fifth of
a clock towards the early edge of the window. The other columns keep 0.21 to 0.79 clocks.

The worst ramp_error_mismatch sample is 1.105 mV, over the 1 mV limit (sample 20 of 20 at tt; sample 8 0.920 mV, the
other 18 0.132 to 0.457 mV; .ci/run of commit 22a82b2, ramp_dac, ramp_integrator and ramp_ota extracted, as the pending
list gives it), and the worst comparator_offset sample is -1.49 mV (dv 0.95 V, sample 7 of 30 at tt), against a sigma of
0.535 mV and a mean of -0.246 mV; at dv 0.05 V the sigma is 0.194 mV.

ramp_power is the average over row 2 of the VDDA and VDDD supplies of ramp_gen, bias_gen and the seven level shifters,
plus the power delivered into the IBIAS and IREF pins. column_power is the average over row 2 of one column's VDDA and
VDDD supplies (the comparator on VDDA, its fourth stage and output inverter on VDDD), the mean of the seven columns. The
57 columns of column_load have supplies of their own that neither figure counts.

## Row timing

The sequencer counts 771 clocks of 25 MHz a row in -6 dB mode. START is a level, sampled while the sequencer is idle and in
the last tail clock, so a START held high gives back-to-back rows. While idle, the integrator is held in reset and the
comparators in auto-zero.

| Clocks | Phase |
|---|---|
| 0 to 29 | Ramp return at the light load: ramp_rst on, the comparators still compare; pix_rst on |
| 30 to 79 | Auto-zero: az_in and az_out on, ramp_rst still on |
| 80 | ramp_rst opens, 32 clocks before the inputs, so the pedestal settles under the auto-zero load |
| 89 | pix_rst ends, 23 clocks before the inputs are released |
| 112 | az_in opens |
| 122 | az_out opens, after the preamp output has recovered from the input release |
| 128 to 143 | pix_tx on; the column line settles until clock 156 |
| 157 to 763 | Conversion: 607 steps of the -6 dB pattern |
| 764 to 770 | Tail: seven more steps at the mode's last width (14 LSB here, 1 LSB in linear mode); the counter saturates at 4095 |

A column captures the code bus on the first synchronised sample that reads tripped inside the capture window, which opens
with the capture edge that ends clock 156 + LATENCY and closes at the end of the tail. The codes are copied to CODE0 to
CODE6 at the end of the tail. A column tripped before the window reads 0, and one that never trips reads 4095. In linear
mode (MODE 1) the conversion lasts 4,095 clocks and the row 4,259.

## Layout

layout/ramp_core.py draws ramp_dac, ramp_ota and ramp_integrator, and layout/comparator.py draws comparator_core, from the kit's PCells
placed and wired with gdstk. `make layout` writes the GDS into build/layout/, and `make images` renews the PNGs below.
The 16 DAC unit sources sit in a 4 x 4 common-centroid array inside a ring of 44 off dummies, with each binary group's
centroid at the array centre (B2 on the corners, B3 on the edges, B1 and B0 with the always-dumping unit 15 on the centre
diagonals). Their cascodes and steering switches lie in two rows beside the array, so each switch source sits straight
above its cascode drain. OUT has its own Metal3 track between full-width supply tracks, because a bit line that couples
more onto OUT than its complement leaves charge on the integrator at every code change. The OTA's input pair and mirrors
are interdigitated. ramp_integrator holds C_int, its reset gate, and the track gate and 2 pF hold capacitor of the ramp
reference VREF, which follows VTOP until the inputs' release and is held from there through the conversion. The kit
allows at most 5,625 um2 a MIM capacitor, so C_int is drawn as two 57.7 um squares on one bottom plate; their top
plates are the virtual ground, and the bottom plate, with its capacitance to the substrate, is RAMP.

The comparator is drawn as a column strip 5.8 um wide and 929.3 um tall (5,390 um2; signoff's area figure, 5,836 um2,
counts the N-wells that reach 0.24 um into each neighbour), so that one comparator fits each
pair of 2.9 um pixel columns with odd columns on one side of the array and even on the other; strips abut on both sides,
and the lines that every column shares (the ramp, VBP, VCM, AZ_IN, AZ_OUT and the supplies) run across the strip and
join the neighbours'. Its devices are turned so that their fingers run across the strip, its capacitors are stacked
along it, the input pair (twenty fingers in the pattern AABBBBAAAABBBBAAAABB) and its mirror load are interdigitated
with dummies, and VSSA tap bands separate the thin-oxide output stage from the preamp. VSSA tie columns run beside the
two longest NMOS rows (the mirror and sg_pulldown), so that every part of N+ Activ lies within the kit's 20 um of a
substrate tie (latch-up rule LU.b). The gates are the input capacitors' top plates, so the pixel line and the ramp, on
the bottom plates, take the coupling to the next column, and GP and GM carry 68.4 and 68.2 fF of wiring (`make layout`
prints both). signoff/comparator.toml checks the strip alone and three strips abutted (comparator_array) with the kit's
DRC deck and LVS.

Each line's load a column comes from one strip extracted between two half neighbours (`layout/line_loads.py` in
`make layout`, which writes the figures into build/layout/line_loads.spice for column_load). From the extracted layout,
in the `make layout` of the commit that the tables above name:

| Line | Wiring a column (fF) | Main part |
|---|---|---|
| INM (ramp) | 30.6 | 20.3 to ground; 5.8 of it couples to the column's own GM, in parallel with the input capacitor |
| VBP | 66.4 | 47.7 to VDDA, mostly between VBP's and the neighbour's VDDA joins along the shared edge |
| AZ_IN | 2.8 | 1.2 to VCM |
| AZ_OUT | 11.4 | 2.6 to the stage-2 gates G2 and G2R, alike, and 5.5 to the next columns' nets |
| VCM | 2.4 | 1.2 to AZ_IN |

| Cell | Size (um) | Area (um2) | Wiring (fF) | Configuration |
|---|---|---|---|---|
| ramp_dac | 168.1 x 228.6 | 38,426 | 2,668 | signoff/ramp_core.toml |
| ramp_ota | 65.0 x 41.7 | 2,708 | 252 | signoff/ramp_core.toml |
| ramp_integrator | 156.7 x 58.9 | 9,230 | 103 (25.4 on VG) | signoff/ramp_core.toml |
| comparator_core | 5.8 x 929.3 | 5,390 | 387 | signoff/comparator.toml |

Each drawn block has a configuration of kind analog, which runs the kit's KLayout DRC deck, LVS and capacitance
extraction, and holds one row of the block on its extracted netlist. No locked limits exist for these two configurations,
so each row repeats the specification's limit: ramp_error for the ramp core and comparator_delay for the comparator. The
blocks that a bench needs and that are not drawn enter those runs from their schematics through the configuration's
SPICE includes. signoff/maarc.toml simulates ramp_dac, ramp_ota, ramp_integrator and comparator_core from their
extracted netlists in every bench. Magic writes each finger of a device as a device of its own, which made the channel bench with five
extracted comparators run past its 20 minutes a corner; layout/merge_fingers.py joins parallel fingers of the same size
into one multi-finger device and keeps every wiring capacitor, and `make layout` feeds the merged netlists to the
benches (doc/design_notes.md, Bench times, gives the channel's time with and without the merge).

![ramp_dac](doc/img/ramp_dac.png)
![ramp_ota](doc/img/ramp_ota.png)
![ramp_integrator](doc/img/ramp_integrator.png)
![comparator_core](doc/img/comparator.png)

## Real-number model

model/maarc_channel.sv models the channel as its equations: the ramp is the sum of the selected DAC group currents over
C_int, scaled by the integrator's gain and followed by its first-order lag; each comparator trips when the ramp's fall
since auto-zero passes its level less a systematic offset (linear in the level between the two points where it was
taken) plus one Gaussian draw a row, and its output rises one comparator delay later; the column latches and the
sequencer are the project's own RTL. It runs in Icarus. benches/model_blocks.py takes every parameter from block
simulations at the bench's corner through the sign-off's header and netlist (the ramp bench's trim deck, a DC run of
ramp_dac at every code with the trim; AC of the integrator at the conversion load; the comparator's offset, delay and
noise decks), and benches/model.py runs them, the transistor ramp of the ramp bench at their trim, then the model, and
prints model_ramp_agreement, model_added_noise (with the mean error beside it) and the stretch row model_linear_dnl.

## Logic

benches/logic_bench.sv is a self-checking bench around the model in Icarus: both modes, their step counts and first codes
against the pattern script's tables, crossings at 0.1 and 0.9 of a step at widths 3, 5, 8, 11 and 14 that the default
LATENCY reads within one step and LATENCY one off either way does not, the capture window and an already-tripped column,
the tail and saturation, a mode change at row start, START held high (771-clock rows) and a START pulse in the last tail
clock. It drives RST_N from unknown inputs and counts any X or Z on an output after reset. Widths 1 and 2 are left out of
the crossing cases. They were left out when the comparator's systematic offset was +0.13 mV at dv 0.05 V, half an LSB,
which put a level at 0.1 of such a step at the edge of the latency window; the comparator has been redesigned since and
those cases have not been run again. The channel bench covers those widths on transistors, at 0.02 and 0.98 of a step.
flow/run.sh runs the kit's stock OpenROAD flow under $FLOW_HOME on rtl/maarc_logic.sv (the sequencer with five column
latches, two fewer than the channel's seven) at
25 MHz with a 5% derate, and benches/logic_flow.py reads the routing violations and the setup and hold slack at the slow
and fast corners. The flow's own `make lvs` is not called.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its row must fail on the copy.

| Patch | Slip | Configuration | Caught by |
|---|---|---|---|
| column_bias_length.patch | bias_gen's column bias copy at L = 8u instead of 2u | signoff/maarc.toml | the comparator_delay row |
| unit_array_slot.patch | the unit array's placement table names unit 14 twice and drops unit 15 | signoff/ramp_core.toml | the LVS of ramp_dac |
| latency_short.patch | the code bus taps the latency delay line one stage early | signoff/maarc.toml | the logic_bench row |
| ota_bias_width.patch | bias_gen's OTA bias copy at W = 0.4u instead of 4u | signoff/maarc.toml | the model_added_noise row |

## Tools

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (with libvvp),
KLayout 0.30 with the kit's PCells, Magic and netgen (for `signoff`'s extraction and LVS), Python 3.11 with pytest, NumPy
and gdstk (matplotlib and Pillow for `make datasheet` and `make images`), OpenROAD, Yosys and OpenSTA with the kit's stock
OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` prints a verdict as its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`, which CI prints.

## Getting started

On a fresh machine two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | Builds the Icarus image of the logic and the layouts, and runs the channel bench at typical, printing the fourteen codes, their ideal levels, each column's error at every position of its step and its margin in clocks |
| `make test` | Runs the tests: the pattern, the measurements, the sizing scripts' parsing and the logic in Icarus |

`make signoff` runs `signoff run` on every configuration in `signoff/`, `make layout` writes the GDS into `build/layout/`,
`make flow` runs the logic through the stock OpenROAD flow into `build/flow/`, `make datasheet` runs the benches behind
the datasheet's plots and redraws them,
`make crossings` runs each block's shortest bench at the crossing corners outside CI (`CROSSINGS=--channel` adds the
channel), and `make tables` writes the gm/ID and delay tables into `build/tables/`. `.ci/run` installs what the tests use,
then runs `make test`, `make signoff` and prints the pending list.
