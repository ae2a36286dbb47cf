# Read bench cases

| File | What it is |
|---|---|
| ratf2_unstable.spice | the rendered ratf2 with a -10 fF capacitor added on q, so that the transient stops with "timestep too small" |
| hardest.csv | every 40th point of read_hardest.csv from `lowrad bench read --kit sky130` at tt on the committed schematic netlists, title and header lines kept |
| hardest_garbled.csv | the first three lines of hardest.csv and one point whose rl value is not a number |
| hardest_no_blb.csv | a title, a header without the blb column and one point, written for the test |
