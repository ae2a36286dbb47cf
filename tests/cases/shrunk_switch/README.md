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
| sna | 0.42 | 0 / 189.5 | 0 / 214.7 | 0 / 143.6 | 0 / 143.6 |
| snb | 0.42 | 0 / 189.5 | 0 / 214.7 | 0 / 143.6 | 0 / 143.6 |
| spa | 1.02 | 0 / 189.5 | 0 / 214.7 | 0 / 143.6 | 0 / 143.6 |
| spa | 0.84 | 0 / 189.5 | 0 / 213.3 | 0 / 143.6 | 0 / 143.6 |
| spa | 0.64 | 0 / 191.2 | 2 / 205.3 | 0 / 147.4 | 0 / 147.4 |
| spa | 0.42 | 2 / 189.9 | 2 / 213.7 | 0 / 158.2 | 0 / 158.2 |
| spb | 1.02 | 0 / 189.5 | 0 / 214.7 | 0 / 143.6 | 0 / 143.6 |
| spb | 0.84 | 0 / 190.1 | 0 / 214.8 | 0 / 145.1 | 0 / 145.1 |
| spb | 0.64 | 0 / 191.1 | 2 / 199.1 | 0 / 150.0 | 0 / 150.0 |
| spb | 0.42 | 2 / 187.8 | 2 / 155.4 | 0 / 157.9 | 0 / 157.9 |

The run was made on commit 3b5600c with uncommitted changes, among them the retention testbench itself, which was still being written.

## What the upsets are

No upset is a loss of data during the hold. In each one, the write under test did not take: the cell holds the first-written (opposite) value from the first phase end on, and the read returns it. The pull-up on the data node that must fall had its gate node at 0.06 to 0.14 V, so it was fully on, and the 0.42 um access device could not pull the node past the trip point at tt and slow_hot. That low level was never produced by a write. The DC operating point of the testbench already held the first-written value with the gate node that low, so the first write flipped nothing and the second one had to start from the operating point's level. This was seen by running each point's deck at tt, slow_hot and fast_hot for 4 ns, up to the first write. Where the operating point left the gate node at 0.5 to 0.7 V, the same sizes passed.

The failing side is not always the shrunk one. With spb at 0.42 um at slow_hot, the write fails on xpa, which spa (still 1.02 um) feeds. An earlier run, with the testbench at ngspice's default tolerances, passed spb at 0.42 um at slow_hot while 0.64 um failed. The sweep therefore does not yet decide the fault. It needs a retention testbench whose start state does not depend on the operating point.

drift_max_mv is set by a PMOS gate node that starts the RL-low phase about 0.2 V above VDD, lifted there when RLB rises, and relaxes towards the rail. It hardly moves with the switch width.
