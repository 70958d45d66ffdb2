# MAARC 12-bit column-parallel single-slope ADC

MAARC converts the column lines of an image sensor row in parallel. One ramp generator serves 64 column comparators, and a
1.2 V sequencer steps the ramp by a width that follows photon shot noise, 6 dB below it, so a 12-bit conversion takes
607 clocks of 25 MHz (24.28 us) instead of 4,095. A row of 771 clocks (30.84 us) fits 1,080 rows at 30 frames a second.
The IP is built on IHP SG13G2: the analog blocks use sg13_hv devices on VDDA and the logic uses sg13g2 standard cells on
VDDD. The deliverable is the channel: the ramp generator, the bias generator, seven level shifters, five comparator
columns with their latches and the sequencer, and a load that stands for the other 59 columns.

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

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 2.97 to 3.63 V | Analog blocks |
| VDDD, VSSD | supply | 1.08 to 1.32 V | Level shifter inputs, comparator output inverters, logic |
| IBIAS | in | 10 uA into the pin | Bias of the OTA, the comparators and the references |
| IREF | in | 0.98 uA into the pin before the trim, 0.85 to 1.04 uA after it | DAC reference, set once by the gain trim |
| PIX0 to PIX4 | in | reset level 2.0 V, signal 0 to 1.0 V below it | Column lines from the pixel source followers |
| CLK | in | VDDD, 25 MHz | Sequencer clock |
| RST_N | in | VDDD | Synchronous reset, active low |
| MODE[1:0] | in | VDDD | 0 is -6 dB, 1 is linear, 2 is kept for a 0 dB mode |
| START | in | VDDD | Starts a row when it is high while the sequencer is idle or in the last tail clock |
| LATENCY[2:0] | in | VDDD, default 4 | Code-bus delay in clocks |
| CODE0 to CODE4 [11:0] | out | VDDD | Captured codes, valid for the whole next row |
| RAMP | out | 1.8 V falling to 0.8 V | Ramp line, a probe point |

The IREF range after the trim is the spread of the trim factor over the three corners. The pixel reset level is the one
that every bench uses.

## Operating conditions

| Condition | Value |
|---|---|
| VDDA | 3.3 V ±10% |
| VDDD | 1.2 V ±10% |
| Temperature | -20 to 85 C |
| Clock | 25 MHz |
| Full scale | 1.0 V, 4,096 LSB of 244.14 uV |
| Full well assumed by the pattern | 20,000 e- |

The figures below are judged at three corners: tt (3.3 V, 27 C), ss_cold (2.97 V, -20 C, passives wcs) and ff_hot
(3.63 V, 85 C, passives bcs), with VDDD at 1.2, 1.08 and 1.32 V.

## Modes and row timing

In -6 dB mode (MODE 0) the width of step k is W = max(1, floor(M · 2^12 · sqrt(N_sig)/N_sat)) with M = 10^(-6/20),
N_sat = 20,000 e- and N_sig the signal at the present code, and steps are taken while the code plus W stays within
4,096. That gives 607 steps with widths from 1 to 14 LSB. In linear mode (MODE 1) the conversion is 4,095 steps of 1 LSB
and the row lasts 4,259 clocks. A mode change takes effect at the next row start.

| Width (LSB) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| First code at -6 dB | 0 | 78 | 176 | 314 | 486 | 701 | 953 | 1247 | 1575 | 1944 | 2354 | 2805 | 3297 | 3817 |

| Clocks | Phase |
|---|---|
| 0 to 29 | Ramp return at the light load, with ramp_rst on while the comparators still compare. The pixel reset starts |
| 30 to 79 | Auto-zero, with az_in and az_out on and ramp_rst still on |
| 80 | ramp_rst opens, 32 clocks before the inputs, so its pedestal settles under the auto-zero load |
| 89 | The pixel reset ends |
| 112 | az_in opens |
| 122 | az_out opens |
| 128 to 143 | The pixel transfer is on, and the column line settles until clock 156 |
| 157 to 763 | Conversion, 607 steps |
| 764 to 770 | Tail of seven 14-LSB steps, so every capture inside the latency completes |

START is a level. It is sampled while the sequencer is idle and in the last tail clock, so a START held high gives a row
every 771 clocks. A column captures the code bus on the first synchronised sample that reads tripped inside the capture
window, which opens at the first conversion clock plus LATENCY and closes at the end of the tail. A column that is
already tripped when the window opens reads 0, and one that never trips reads 4095. The codes are copied to CODE0 to
CODE4 at the end of the tail.

LATENCY must be the ceiling of the delay from the ideal crossing to the capture (ramp lag, comparator delay, the two-flop
synchroniser and the capture edge). A level at a fraction f of a step of width W reads W · ceil(f + d - LATENCY) past the
step's start, so every level stays within one step only while d - LATENCY lies between -1 and 0 clocks.
