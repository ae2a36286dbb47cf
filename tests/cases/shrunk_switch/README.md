# Shrunk switch sweep (SKY130)

The planted fault shrunk_switch narrows one RATF2 switch until the retention row fails. Before it is written, each switch is narrowed on its own, step by step down to the least width with a model, and the retention testbench is run on the extracted layout of every step. sweep_sky130.csv holds the result.

## How it is run

    make shrink-sweep KIT=sky130

This runs `python -m lowrad.shrink`. For every point it copies the project into build/shrink/SWITCH_wWIDTH/ (rsync without build/), gives the switch its own width in the copy's sizing/sky130/ratf2.json (for example `"devices": {"spa": {"w": 0.64}}`), renders the netlists, builds the views and runs `signoff run signoff/bitcell_sky130.toml --only drc,lvs,pex` in the copy. A point counts only when DRC and LVS pass and the extracted transistor of the switch has the width asked for (column extracted_w_um). The retention testbench then runs on that extracted netlist at every corner of the kit, with the temperature held at 100 C:

    python -m lowrad bench retention --kit sky130 --corner CORNER --temp 100 --netlist EXTRACTED --workdir DIR --workers 4

The driver stops with an error when a build, a check or a testbench run fails, or when the testbench prints no `upsets` or `drift_max_mv` line. Each testbench log and its per-run table stay in DIR (build/shrink/SWITCH_wWIDTH/build/retention/CORNER/).

| Switch | Committed width | Widths run |
|---|---|---|
| spa, spb | 1.02 um | 1.02, 0.84, 0.64, 0.42 um |
| sna, snb | 0.42 um | 0.42 um |

The NMOS switches are already at the 0.42 um minimum, so their rows are the committed layout alone. Every length stays at 0.15 um.

## Result

Each entry is upsets / drift_max_mv. fast_cold is run at 100 C as well, so it is the same as fast_hot.

| Switch | W (um) | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| sna | 0.42 | 0 / 189.4 | 0 / 214.8 | 0 / 143.2 | 0 / 143.2 |
| snb | 0.42 | 0 / 189.4 | 0 / 214.8 | 0 / 143.2 | 0 / 143.2 |
| spa | 1.02 | 0 / 189.4 | 0 / 214.8 | 0 / 143.2 | 0 / 143.2 |
| spa | 0.84 | 0 / 189.5 | 0 / 213.9 | 0 / 143.1 | 0 / 143.1 |
| spa | 0.64 | 0 / 191.5 | 0 / 213.9 | 0 / 147.8 | 0 / 147.8 |
| spa | 0.42 | 0 / 191.2 | 0 / 214.3 | 0 / 158.6 | 0 / 158.6 |
| spb | 1.02 | 0 / 189.4 | 0 / 214.8 | 0 / 143.2 | 0 / 143.2 |
| spb | 0.84 | 0 / 190.2 | 0 / 215.0 | 0 / 144.8 | 0 / 144.8 |
| spb | 0.64 | 0 / 191.4 | 0 / 215.1 | 0 / 149.9 | 0 / 149.9 |
| spb | 0.42 | 0 / 188.1 | 0 / 215.4 | 0 / 158.2 | 0 / 158.2 |

The run was made by `make shrink-sweep` on commit 43a2d3c (429 s with 4 workers), on the tiles as drawn in doc/layout.rst. A run on commit e6026c3, before the tiles were redrawn, gave the same verdict with drifts within 1 mV of these. No width fails retention at any corner, so no shrunk_switch patch is written and the fault stays pending with this record. The largest drift is 215.4 mV (spb at 0.42 um, slow_hot), and every drift of that size is a PMOS gate node relaxing towards VDD after the rising RLB lifted it about 0.2 V above the rail. The gate nodes that hold a threshold-dropped level drift 1 to 2 mV a phase, which the leakage over the node capacitance predicts (tests/test_retention.py). A narrower switch leaks less and couples less charge, as design review finding 5 expected.

## An earlier run

A first sweep, on commit 3b5600c with the retention testbench still uncommitted, read 2 upsets for spa and spb at 0.64 um (slow_hot) and at 0.42 um (tt and slow_hot). None of them was a loss of data during the hold. In each, the testbench's DC operating point had already settled the cell in the first-written state, with a PMOS gate node at 0.06 to 0.14 V, so the first write flipped nothing and the write under test then had to flip a settled cell, which the 0.42 um access devices cannot do at tt and slow_hot. The strike deck now starts both data nodes at VDD/2 (.ic), so the first write always flips a cell that has just resolved, and this run is the one above. A settled cell that cannot be written is a design weakness of its own, listed as misses:write_after_hold.
