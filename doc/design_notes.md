# MAARC design notes

These notes keep each failure met while designing, with its cause and fix, and the gm/ID choices of each block.
Figures name the run that made them and say whether they come from the schematic, the model or an extracted layout.

## Design failures

- Comparator stage-2 switch charge moved the stage-2 gate by -6 mV, so the comparator read as tripped right after auto-zero.
  A half-size dummy over-corrected by +5 mV. A W=0.16u dummy leaves about -2 mV at the gate, about 0.07 mV at the input
  (comparator_offset deck at tt, schematic).
- With three inverting stages the comparator output fell when the ramp crossed. The preamp output is now taken from the
  pixel-side drain.
- The output inverter's threshold (about 0.55 V) sat 0.2 V from the stage-2 auto-zero level (about 0.71 V), about 1 mV of
  systematic offset at the input. A replica common-source stage 3 now sits between stage 2 and the VDDD inverter, so it
  switches at stage 2's own auto-zero level. This stage is not in the plan's block list.
- `.meas ... find ... at=<measured value>` is refused by ngspice inside a deck, so the offset deck uses `find ... when`.
- The level shifter core stuck below a pull-down width of 2.5 um at ss, -20 C, VDDA 3.63 V, VDDD 1.08 V, and took 6 ns at
  4 um. The pull-downs are 8 um (level_up deck, split-supply crossing, schematic).

## gm/ID choices

The tables come from `python3 -m maarc.sizing.gmid` (build/tables/gmid_hv.csv).

| Block | Device | Choice |
|---|---|---|
| comparator | input pair, sg13_hv_pmos 16u/0.5u | gm/ID about 13 at 10 uA each, for noise with a small gate capacitance |
| comparator | mirror load, sg13_hv_nmos 3u/0.45u | gm/ID about 9; the short length keeps the preamp gain near 28 and its time constant short for delay |
| comparator | stages 2 and 3, sg13_hv_nmos 2u/0.45u | gm/ID about 9, each loaded by one 5 uA copy of the column bias |
| comparator | tail, sg13_hv_pmos 8u/2u | four copies of the column bias unit, 20 uA |
| level_up | pull-downs, sg13_hv_nmos 8u/0.45u | sized at the split-supply crossing, about 22 uA/um at VGS 1.08 V |

## Level shifter at split supplies

The level_up deck was run outside CI at ss, -20 C, VDDA 3.63 V and VDDD 1.08 V while sizing. The core failed to switch below
a pull-down width of 2.5 um and took 6 ns at 4 um, so 8 um was chosen. The final sizes were not yet rerun there as a recorded
case.

## CI wall time

`.ci/run` from a clean clone with an empty HOME took 61 s on 8 cores, because the channel and ramp benches do not run yet.
The aim is 30 minutes once they do.
