# MAARC design notes

These notes keep each failure met while designing, with its cause and fix, and the gm/ID choices of each block.
Figures name the run that made them and say whether they come from the schematic, the model or an extracted layout.

## Design failures

## gm/ID choices

## Level shifter at split supplies

## CI wall time
