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

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| comparator_offset | 1.0 mV sigma | 0.58 mV sigma (worst of dv 0.05 and 0.95 V, 30 samples at tt) | schematic | `signoff run signoff/maarc.toml` |
| comparator_delay | 15 ns | 12.6 ns (worst of -20, 27, 85 C, three corners) | schematic | `signoff run signoff/maarc.toml` |
| comparator_az_phase_margin | 60 deg | 98.6 deg (worst corner) | schematic | `signoff run signoff/maarc.toml` |

Every other row is open and listed with its reason in `signoff/pending`. The channel bench waits for the sequencer RTL.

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
| `make test` | Runs the tests: the pattern, the measurements and the sizing scripts' parsing |

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `make tables` writes the gm/ID and delay tables into
`build/tables/`. `.ci/run` installs what the tests use, then runs `make test`, `make signoff` and prints the pending list.
