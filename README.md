# MAARC

MAARC is a 12-bit column-parallel single-slope ADC for a 1080p30 image sensor on IHP SG13G2. One ramp generator serves 64
column comparators. The ramp steps by a width that follows photon shot noise, at -6 dB below it, so a row converts in 607
clocks of 25 MHz (24.28 us) instead of 4,095. The analog blocks run on VDDA (3.3 V ±10%) with sg13_hv devices, and the
sequencer runs on VDDD (1.2 V ±10%) with sg13g2 standard cells, from -20 to 85 C.

```
             IREF  IBIAS                                           PIX0..PIX4 (and 59 more columns)
               |     |                                                  |
               |  +--------+  VTOP, VCM, VBP                        +---v--------+   TRIP0..4   +----------------------+
               |  |bias_gen|-------------------------------+------->| comparator |------------->| maarc_column_latch x5|--> CODE0..4
               |  +--------+           IB_OTA              |        |  (x5, AZ)  |   kit inv    +----------------------+
               v                         |                 |        +---^--------+                     ^ code bus
        +-------------+   +----------+   |   +--------+    |  RAMP      |                              |
        |  ramp_dac   |-->| ramp_ota |<--+---|C_int   |----+------------+----> column_load (59)        |
        | 4-bit units |   | folded   |       |10 pF   |                                                |
        +-------------+   | cascode  |       |+reset  |                                       +-----------------+
               ^          +----------+       +--------+                                       | maarc_sequencer |
               |  B0..B3, RST, AZ_IN, AZ_OUT (3.3 V)                                          |  -6 dB / linear |
               +------------------------------ level_up x7 <--- sg13g2 buffers <---------------+-----------------+
```

## Results

The figures below come from `signoff run signoff/maarc.toml` and, for the extracted comparator delay, `signoff run
signoff/comparator.toml`, as `.ci/run` runs them from a clean clone of the commit that adds the layouts. ramp_dac and ramp_ota are simulated
from their extracted layouts (capacitance only), and every other block from its schematic, with junction areas and
estimated wire loads. The sign-off judges power and comparator_offset at tt only, so their ss_cold and ff_hot figures come
from `signoff sim signoff/maarc.toml BENCH --corner ss_cold,ff_hot` (with `--samples 30` for the offset), which runs the
same decks. The corners are tt (3.3 V, 27 C), ss_cold (2.97 V, -20 C, passives wcs) and ff_hot (3.63 V, 85 C, passives
bcs), with VDDD at 1.2, 1.08 and 1.32 V.

| Row | Limit | Views | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| channel_typical, channel_corners (code error) | 1 step at tt, 2 at every corner | extracted ramp core | 0.1 steps | 0.1 steps | 0.9 steps |
| ramp_power | 2 mW at tt | extracted ramp core | 0.460 mW | 0.402 mW | 0.524 mW |
| column_power | 200 uW at tt | schematic | 131 uW | 116 uW | 146 uW |
| ramp_error | 1.0 mV | extracted ramp core | 0.21 mV | 0.20 mV | 0.22 mV |
| ramp_error_mismatch | 1.0 mV, every one of 20 samples at tt | extracted ramp core | 0.48 mV worst (sample 12), mean 0.29 mV, sigma 0.076 mV | | |
| integrator_phase_margin (az 0, az 1) | 60 deg | extracted ramp core | 79.8, 94.5 deg | 80.2, 94.9 deg | 79.2, 94.2 deg |
| comparator_offset (dv 0.05, 0.95 V) | 1.0 mV sigma of 30 samples | schematic | 0.022, 0.215 mV | 0.023, 0.255 mV | 0.038, 0.198 mV |
| comparator_noise (estimate from .noise) | 120 uV | schematic | 75.1 uV | 70.0 uV | 84.3 uV |
| comparator_delay (worst of -20, 27, 85 C) | 15 ns | schematic | 14.5 ns | 14.1 ns | 8.0 ns |
| comparator_delay, extracted core | 15 ns | extracted comparator | 11.8 ns | 14.5 ns | 11.4 ns |
| comparator_az_phase_margin | 60 deg | schematic | 102.2 deg | 102.1 deg | 101.8 deg |

The worst comparator_offset sample is -0.48 mV at tt (dv 0.95 V, sample 3, mean -0.09 mV), -0.51 mV at ss_cold and
+0.53 mV at ff_hot. At ff_hot and dv 0.05 V every sample lies between +0.065 and +0.21 mV (mean +0.13 mV). The comparator's
extracted delay, from `signoff run signoff/comparator.toml`, is 11.6 to 11.8 ns at tt, 12.9 to 14.5 ns at ss_cold and
7.2 to 11.4 ns at ff_hot over -20, 27 and 85 C.

The channel's ten codes at tt and ss_cold:

| Row | Column 0 | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|---|
| 1, ideal level (LSB) | 50.9 | 398.4 | 1232.3 | 2454.1 | 3899.6 |
| 1, code | 51 | 398 | 1233 | 2453 | 3901 |
| 2, ideal level (LSB) | 0 | 4.9 | 4056.4 | 4095.5 | 4200 |
| 2, code | 0 | 5 | 4055 | 4095 | 4095 |

At ff_hot, column 0 of row 1 reads 50 and column 1 of row 2 reads 4, each 0.9 of a step low. The other 59 columns sit at
a flat field, 50 LSB in row 1 and 3900 LSB in row 2. The columns trip about 1.5 clocks after the ideal crossing at tt and
ss_cold (ramp lag, comparator and output inverter), so with the synchroniser the delay is 3.5 clocks and the default
LATENCY of 4 leaves 0.4 of a clock on each side for a level at 0.1 or 0.9 of a step. At ff_hot the two columns near the
bottom of the ramp, where a step lasts one clock and one LSB is 244 uV, trip 26 to 27 ns earlier than at tt, against 7
to 8 ns for the others, so they cross that margin. A step there rises 6.1 uV a nanosecond, and the comparator's
systematic offset at ff_hot (+0.13 mV at dv 0.05 V) accounts for about 20 ns of it. The schematic comparator's delay at
tt and 85 C is 14.5 ns, 0.5 ns under the limit.

ramp_power is the average over row 2 of the VDDA and VDDD supplies of ramp_gen, bias_gen and the seven level shifters, plus
the power delivered into the IBIAS and IREF pins. column_power is the average over row 2 of one column's VDDA and VDDD
supplies (the comparator and its output inverter), the mean of the five columns. The bias lines' share of bias_gen is in
ramp_power, and the 59 columns of column_load have a supply of their own that neither figure counts.

The rows of the real-number model and of the logic flow are not built yet. `signoff/pending` lists each of these with its
reason.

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
| 764 to 770 | Tail: seven steps of 14 LSB; the counter saturates at 4095 |

A column captures the code bus on the first synchronised sample that reads tripped inside the capture window, which opens
with the capture edge that ends clock 156 + LATENCY and closes at the end of the tail. The codes are copied to CODE0 to
CODE4 at the end of the tail. A column tripped before the window reads 0, and one that never trips reads 4095. In linear
mode (MODE 1) the conversion lasts 4,095 clocks.

## Layout

layout/ramp_core.py draws ramp_dac and ramp_ota, and layout/comparator.py draws comparator_core, from the kit's PCells
placed and wired with gdstk. `make layout` writes the GDS into build/layout/, and `make images` renews the PNGs below.
The 16 DAC unit sources sit in a 4 x 4 common-centroid array inside a ring of 44 off dummies, with each binary group's
centroid at the array centre (B2 on the corners, B3 on the edges, B1 and B0 with the always-dumping unit 15 on the centre
diagonals). Their cascodes and steering switches lie in two rows beside the array, so each switch source sits straight
above its cascode drain. OUT has its own Metal3 track between full-width supply tracks, because a bit line that couples
more onto OUT than its complement leaves charge on the integrator at every code change. The OTA's input pair and mirrors
are interdigitated. The comparator's two 2 pF input capacitors lie side by side above the core, and its input pair is
interdigitated.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Configuration |
|---|---|---|---|---|
| ramp_dac | 168.1 x 228.6 | 38,426 | 2,668 | signoff/ramp_core.toml |
| ramp_ota | 61.4 x 41.7 | 2,562 | 239 | signoff/ramp_core.toml |
| comparator_core | 77.4 x 95.1 | 7,361 | 228 | signoff/comparator.toml |

Each drawn block has a configuration of kind analog, which runs the kit's KLayout DRC deck, LVS and capacitance
extraction, and holds one row of the block on its extracted netlist. No locked limits exist for these two configurations,
so each row repeats the specification's limit: ramp_error for the ramp core and comparator_delay for the comparator. The
blocks that a bench needs and that are not drawn enter those runs from their schematics through the configuration's
SPICE includes. signoff/maarc.toml simulates ramp_dac and ramp_ota from their extracted netlists in every bench. The
comparator is still simulated there from its schematic, because the channel bench with five extracted comparators ran
past 24 minutes a corner, over its budget of 20. On its extracted netlist the comparator meets comparator_delay in
signoff/comparator.toml, and `signoff sim` with the layout key on comparator_core gave these figures (tt, ss_cold,
ff_hot): offset sigma 0.038 and 0.263 mV at dv 0.05 and 0.95 V over 30 samples at tt, noise 67.3, 62.7 and 76.4 uV, and
auto-zero phase margin 98.8, 98.6 and 98.8 deg.

![ramp_dac](doc/img/ramp_dac.png)
![ramp_ota](doc/img/ramp_ota.png)
![comparator_core](doc/img/comparator.png)

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its row must fail on the copy.

| Patch | Slip | Configuration | Caught by |
|---|---|---|---|
| column_bias_length.patch | bias_gen's column bias copy at L = 8u instead of 2u | signoff/maarc.toml | the comparator_delay row |
| unit_array_slot.patch | the unit array's placement table names unit 14 twice and drops unit 15 | signoff/ramp_core.toml | the LVS of ramp_dac |

## Tools

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (with libvvp),
KLayout 0.30 with the kit's PCells, Magic and netgen (for `signoff`'s extraction and LVS), Python 3.11 with pytest, NumPy
and gdstk, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` prints a verdict as its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`, which CI prints.

## Getting started

On a fresh machine two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | Builds the Icarus image of the logic and the layouts, and runs the channel bench at typical, printing the ten columns' codes, their ideal codes and the code error in steps |
| `make test` | Runs the tests: the pattern, the measurements, the sizing scripts' parsing and the logic in Icarus |

`make signoff` runs `signoff run` on every configuration in `signoff/`, `make layout` writes the GDS into `build/layout/`,
`make crossings` runs each block's shortest bench at the crossing corners outside CI (`CROSSINGS=--channel` adds the
channel), and `make tables` writes the gm/ID and delay tables into `build/tables/`. `.ci/run` installs what the tests use,
then runs `make test`, `make signoff` and prints the pending list.
