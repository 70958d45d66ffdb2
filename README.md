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

Every figure below is from the schematic, with junction areas and estimated wire loads; nothing is drawn yet. The figures
come from `signoff run signoff/maarc.toml` as `.ci/run` runs it from a clean clone. The sign-off judges power and
comparator_offset at tt only, so their ss_cold and ff_hot figures come from `signoff sim signoff/maarc.toml BENCH --corner
ss_cold,ff_hot` (with `--samples 30` for the offset), which runs the same decks. The corners are tt (3.3 V, 27 C), ss_cold (2.97 V, -20 C, passives wcs) and ff_hot (3.63 V, 85 C, passives bcs), with VDDD at
1.2, 1.08 and 1.32 V.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| channel_typical, channel_corners (code error) | 1 step at tt, 2 at every corner | 0.1 steps | 0.1 steps | 0.1 steps |
| ramp_power | 2 mW at tt | 0.460 mW | 0.402 mW | 0.524 mW |
| column_power | 200 uW at tt | 131 uW | 116 uW | 146 uW |
| ramp_error | 1.0 mV | 0.19 mV | 0.22 mV | 0.20 mV |
| ramp_error_mismatch | 1.0 mV, every one of 20 samples at tt | 0.44 mV worst (sample 17), mean 0.22 mV, sigma 0.065 mV | | |
| integrator_phase_margin (az 0, az 1) | 60 deg | 81.3, 94.6 deg | 81.7, 94.9 deg | 80.8, 94.3 deg |
| comparator_offset (dv 0.05, 0.95 V) | 1.0 mV sigma of 30 samples | 0.021, 0.214 mV | 0.022, 0.255 mV | 0.026, 0.189 mV |
| comparator_noise (estimate from .noise) | 120 uV | 75.5 uV | 70.5 uV | 84.4 uV |
| comparator_delay (worst of -20, 27, 85 C) | 15 ns | 12.2 ns | 12.8 ns | 9.4 ns |
| comparator_az_phase_margin | 60 deg | 101.5 deg | 101.2 deg | 101.2 deg |

The channel's ten codes are the same at all three corners:

| Row | Column 0 | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|---|
| 1, ideal level (LSB) | 50.9 | 398.4 | 1232.3 | 2454.1 | 3899.6 |
| 1, code | 51 | 398 | 1233 | 2453 | 3901 |
| 2, ideal level (LSB) | 0 | 4.9 | 4056.4 | 4095.5 | 4200 |
| 2, code | 0 | 5 | 4055 | 4095 | 4095 |

The other 59 columns sit at a flat field, 50 LSB in row 1 and 3900 LSB in row 2. The columns trip 1.5 clocks after the ideal
crossing at every corner (ramp lag, comparator and output inverter), so with the synchroniser the delay is 3.5 clocks and the
default LATENCY of 4 leaves half a clock of margin on each side.

ramp_power is the average over row 2 of the VDDA and VDDD supplies of ramp_gen, bias_gen and the seven level shifters, plus
the power delivered into the IBIAS and IREF pins. column_power is the average over row 2 of one column's VDDA and VDDD
supplies (the comparator and its output inverter), the mean of the five columns. The bias lines' share of bias_gen is in
ramp_power, and the 59 columns of column_load have a supply of their own that neither figure counts.

The rows of the real-number model and of the logic flow are not built yet, and the specification judges ramp_error,
ramp_error_mismatch and comparator_delay on the extracted layout, which is not drawn yet. `signoff/pending` lists each of
these with its reason.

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

## Tools

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (with libvvp),
Python 3.11 with pytest and NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run`
prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | Builds the Icarus image of the logic and runs the channel bench at typical, printing the ten columns' codes, their ideal codes and the code error in steps |
| `make test` | Runs the tests: the pattern, the measurements, the sizing scripts' parsing and the logic in Icarus |

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `make tables` writes the gm/ID and delay tables into
`build/tables/`. `.ci/run` installs what the tests use, then runs `make test`, `make signoff` and prints the pending list.
