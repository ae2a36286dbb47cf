# Shrunk switch sweeps

The planted fault shrunk_switch makes one RATF2 switch weaker until the retention row fails. Before it is written, we look for a legal size that fails. One switch at a time is resized, the tile is drawn and extracted, and the retention testbench is run on the extracted netlist at every corner of the kit with the temperature held at 100 C. Two sweeps have been run in each kit, on the searched SKY130 sizing and on the SG13G2 sizing set by rule:

| Record | Sweep | Result |
|---|---|---|
| sweep_sky130.csv | each switch narrowed to the 0.42 um minimum | no width fails |
| length_sky130.csv | spb lengthened to 13 um | fails from 3 um |
| sweep_sg13g2.csv | each switch narrowed to the 0.15 um minimum | no width fails |
| length_sg13g2.csv | spb lengthened to 18 um | fails from 8 um |

## How it is run

    make shrink-sweep KIT=sky130
    make shrink-length KIT=sky130 SHRINK_SWITCH=spb
    make shrink-sweep KIT=sg13g2
    make shrink-length KIT=sg13g2 SHRINK_SWITCH=spb

Both run `python -m lowrad.shrink`, the second with `--length --switch spb`. For every point the project is copied into build/shrink/SWITCH_wWIDTH/ or build/shrink/SWITCH_lLENGTH/ (rsync without build/), and the switch gets its own size in the copy's sizing/KIT/ratf2.json, for example `"devices": {"spa": {"w": 0.64}}` or `"devices": {"spb": {"l": 3.0}}`. In the copy the netlists are rendered, the views are built and `signoff run signoff/bitcell_KIT.toml --only drc,lvs,pex` is run. A point counts only when DRC and LVS pass and the extracted transistor of the switch has exactly the width and length asked for (columns extracted_w_um and extracted_l_um). The retention testbench then runs on that extracted netlist at every corner:

    python -m lowrad bench retention --kit KIT --corner CORNER --temp 100 --netlist EXTRACTED --workdir DIR --workers N

The driver stops with an error when a build, a check or a testbench run fails, or when the testbench prints no `upsets` or `drift_max_mv` line. Before either sweep builds anything, each of its points is checked against the kit's transistor models, so no point can stop ngspice for want of a model. In SKY130 the point must fall in one of the size bins of the BSIM4 model (combined/continuous/models_fet.spice, which every corner section of the library loads). The SG13G2 PSP models (sg13g2_moslv_mod.lib, loaded by every section of cornerMOSlv.lib) are not binned and scale with any length, so there the point must only be at least as wide as the wmin that the sg13_lv_nmos and sg13_lv_pmos subcircuits declare (0.15 um) and at least as long as the 0.13 um kit minimum. Each kit has its own width and length ladder in lowrad/shrink.py. Each testbench log and its per-run table stay in DIR (build/shrink/POINT/build/retention/CORNER/).

In every results table below each entry is upsets / drift_max_mv. fast_cold is run at 100 C as well, so it is the same as fast_hot.

## Width sweep (SKY130)

| Switch | Committed size (W/L) | Widths run |
|---|---|---|
| spa, spb | 0.9 / 0.21 um | 0.9, 0.84, 0.64, 0.42 um |
| sna, snb | 0.48 / 0.18 um | 0.48, 0.42 um |

| Switch | W (um) | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| sna | 0.48 | 0 / 230.1 | 0 / 214.4 | 0 / 235.4 | 0 / 235.4 |
| sna | 0.42 | 0 / 230.2 | 0 / 215.0 | 0 / 235.2 | 0 / 235.2 |
| snb | 0.48 | 0 / 230.1 | 0 / 214.4 | 0 / 235.4 | 0 / 235.4 |
| snb | 0.42 | 0 / 230.1 | 0 / 214.4 | 0 / 235.5 | 0 / 235.5 |
| spa | 0.9 | 0 / 230.1 | 0 / 214.4 | 0 / 235.4 | 0 / 235.4 |
| spa | 0.84 | 0 / 231.6 | 0 / 215.4 | 0 / 236.2 | 0 / 236.2 |
| spa | 0.64 | 0 / 237.5 | 0 / 219.9 | 0 / 238.8 | 0 / 238.8 |
| spa | 0.42 | 0 / 229.4 | 0 / 211.0 | 0 / 237.6 | 0 / 237.6 |
| spb | 0.9 | 0 / 230.1 | 0 / 214.4 | 0 / 235.4 | 0 / 235.4 |
| spb | 0.84 | 0 / 230.3 | 0 / 214.8 | 0 / 236.4 | 0 / 236.4 |
| spb | 0.64 | 0 / 234.8 | 0 / 215.1 | 0 / 238.8 | 0 / 238.8 |
| spb | 0.42 | 0 / 230.5 | 0 / 215.4 | 0 / 235.3 | 0 / 235.3 |

The run was made by `LOWRAD_WORKERS=2 make shrink-sweep KIT=sky130` on commit 4774a13 with the length sweep's changes to lowrad/shrink.py not yet committed (the commit column reads 4774a13-dirty), in 623 s on two cores. No width fails retention at any corner. The largest drift is 238.8 mV (spb or spa at 0.64 um, fast_hot). Every drift of that size is a PMOS gate node relaxing towards VDD after the rising RLB lifted it about 0.3 V above the rail (xpa and xpb start the phase at 2.10 V at tt). The gate nodes that hold a threshold-dropped level drift about 13 mV a phase. A narrower switch leaks less and couples less charge, as design review finding 5 expected.

The first run of this sweep, on commit 43a2d3c with the sizing before the search (1.02 um PMOS switches, 0.42 um NMOS switches, every length 0.15 um), gave the same verdict with drifts of 143 to 215 mV.

## Length sweep (SKY130)

We lengthen spb because it feeds a PMOS gate node. While RL is high (200 ns of each 1 us period) spb copies q onto xpb, the gate of pb. A longer spb passes a falling q more slowly, and its larger gate couples more charge into xpb on every RLB edge. In the first width sweep the largest drift came with a narrowed spb as well. spa is the mirror image of spb on the other side of the cell, so one of the two is enough.

The width stays at the 0.9 um of the searched sizing, and the lengths run are 0.21 (committed), 0.5, 1, 2, 3, 4, 8 and 13 um. The pfet_01v8 model bins cover lengths up to 20.2 um at this width, so the top is set by the tile. The generator places the spb, al and snb gates in one column, and a longer spb widens that column and the tile (2.52 um at 0.21 um, 15.31 um at 13 um). At 13.5 um and longer the xpb p-diffusion at the left edge lies 15 um or more from the n-tap, which Magic reports as LU.3, so the ladder stops at 13 um, which passes. Note that the q diffusions of al and snb stretch across the wider column, so q carries more junction area on longer points (6.3 um² on the snb drain at 13 um against 0.15 um² at 0.21 um). The generators draw every length of the ladder as they are.

| Switch | L (um) | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| spb | 0.21 | 0 / 230.1 | 0 / 214.4 | 0 / 235.4 | 0 / 235.4 |
| spb | 0.5 | 0 / 230.0 | 0 / 228.5 | 0 / 235.1 | 0 / 235.1 |
| spb | 1 | 0 / 239.8 | 0 / 240.3 | 0 / 239.2 | 0 / 239.2 |
| spb | 2 | 0 / 252.6 | 0 / 252.7 | 0 / 252.7 | 0 / 252.7 |
| spb | 3 | 0 / 261.0 | 1 / 261.2 | 0 / 260.9 | 0 / 260.9 |
| spb | 4 | 1 / 266.9 | 1 / 267.5 | 0 / 266.8 | 0 / 266.8 |
| spb | 8 | 1 / 284.4 | 2 / 285.8 | 0 / 283.4 | 0 / 283.4 |
| spb | 13 | 2 / 293.1 | 2 / 295.7 | 1 / 291.3 | 1 / 291.3 |

The run was made by `LOWRAD_WORKERS=2 make shrink-length KIT=sky130` on commit 4774a13 with this sweep's changes not yet committed (the commit column reads 4774a13-dirty), in 412 s on two cores. spb fails retention from 3 um at slow_hot, from 4 um at tt as well, and at 13 um at every corner.

Every upset is a q = 0 hold, and the first one to appear is the write that ends 12 ns before RL falls (write=late). q falls to 0, but in the 12 ns left a long spb cannot pull xpb down from the old high level, and the rising RLB then kicks xpb above VDD. pb is held off through the whole RL-low phase, so qb is not driven and floats. The next RL-high phase restores xpb, and the read at the end returns the right value, but the testbench counts a data node that ends a phase outside 10 % of its rail as lost. At 8 um even the full 200 ns RL-high phase leaves xpb near VDD (1.71 V at slow_hot, 1.79 V at tt), and at 13 um above it at every corner, so pb stays off in every phase and qb floats above the rail. The slow_hot runs of the late write show it (xpb 5 ns into the RL-low phase, qb at the phase end, VDD 1.62 V):

| L (um) | xpb, phase 1 (V) | qb, phase 1 (V) | xpb, phase 2 (V) | qb, phase 2 (V) |
|---|---|---|---|---|
| 0.21 | 0.74 | 1.62 | 0.55 | 1.62 |
| 1 | 1.15 | 1.62 | 0.86 | 1.62 |
| 2 | 1.47 | 1.55 | 1.00 | 1.62 |
| 3 | 1.80 | 1.07 | 1.14 | 1.62 |
| 4 | 2.04 | 0.94 | 1.28 | 1.62 |
| 8 | 2.14 | 0.85 | 1.71 | 1.74 |
| 13 | 2.17 | 0.84 | 1.85 | 1.81 |

The largest drift of every point from 1 um on is xpb in the q = 1 hold, relaxing from above VDD, and it grows with the length because the larger gate lifts xpb further. A legal size that fails retention therefore exists, the shortest on this ladder being spb at 0.9/3 um. The SKY130 shrunk_switch patch plants spb 4 um long, the shortest length that failed at two corners here. The committed sizing has since narrowed the PMOS switches to 0.54 um (README), where spb at 0.54/4 um loses data at slow_hot (the faults check of `make signoff`), and the sweeps have not been run again on it.

## Width sweep (SG13G2)

Both SG13G2 sweeps ran on the sizing of commit 3ffac5b, which gave the PMOS switches 0.32/0.18 um and the NMOS switches 0.30/0.155 um. The committed sizing has since cut the PMOS switches to 0.155 um long to keep the area goal (doc/sizing_sg13g2.rst), and the sweeps have not been run again on it. The width ladder of this kit steps down 0.25, 0.2 and 0.15 um, the last being both the kit minimum and the least width the models take.

| Switch | W (um) | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| sna | 0.3 | 0 / 156.0 | 0 / 149.1 | 0 / 111.0 | 0 / 111.0 |
| sna | 0.25 | 0 / 156.0 | 0 / 148.8 | 0 / 110.8 | 0 / 110.8 |
| sna | 0.2 | 0 / 155.9 | 0 / 148.6 | 0 / 110.8 | 0 / 110.8 |
| sna | 0.15 | 0 / 156.0 | 0 / 148.5 | 0 / 111.1 | 0 / 111.1 |
| snb | 0.3 | 0 / 156.0 | 0 / 149.1 | 0 / 111.0 | 0 / 111.0 |
| snb | 0.25 | 0 / 156.3 | 0 / 149.9 | 0 / 111.1 | 0 / 111.1 |
| snb | 0.2 | 0 / 156.5 | 0 / 150.8 | 0 / 110.3 | 0 / 110.3 |
| snb | 0.15 | 0 / 156.7 | 0 / 151.7 | 0 / 110.3 | 0 / 110.3 |
| spa | 0.32 | 0 / 156.0 | 0 / 149.1 | 0 / 111.0 | 0 / 111.0 |
| spa | 0.25 | 0 / 155.7 | 0 / 147.6 | 0 / 112.0 | 0 / 112.0 |
| spa | 0.2 | 0 / 155.4 | 0 / 146.8 | 0 / 110.8 | 0 / 110.8 |
| spa | 0.15 | 0 / 155.3 | 0 / 146.0 | 0 / 110.7 | 0 / 110.7 |
| spb | 0.32 | 0 / 156.0 | 0 / 149.1 | 0 / 111.0 | 0 / 111.0 |
| spb | 0.25 | 0 / 157.2 | 0 / 131.5 | 0 / 111.1 | 0 / 111.1 |
| spb | 0.2 | 0 / 154.1 | 0 / 112.1 | 0 / 112.1 | 0 / 112.1 |
| spb | 0.15 | 0 / 147.5 | 0 / 110.1 | 0 / 111.2 | 0 / 111.2 |

The run was made by `LOWRAD_WORKERS=2 make shrink-sweep KIT=sg13g2` on commit 3ffac5b with this sweep's changes to lowrad/shrink.py not yet committed (the commit column reads 3ffac5b-dirty), in 499 s on two cores. No width fails retention at any corner. At the committed size the largest drift at tt and slow_hot is xpb in the q = 1 hold, relaxing from above VDD (it starts the phase at 1.36 V at tt, 156.0 mV drift), and at the fast corners xnb (111.0 mV). Narrowing spb lowers the xpb drift until xnb sets the figure at every corner at 0.15 um, as in SKY130 a narrower switch couples less charge into its gate node.

## Length sweep (SG13G2)

spb is lengthened at its committed 0.32 um width through 0.18 (committed), 0.5, 1, 2, 3, 4, 8, 13 and 18 um. The PSP models set no upper length, so the top is again set by the tile. The generator widens the spb column as in SKY130 (2.61 um wide at 0.18 um, 20.43 um at 18 um), and the far corners of the xpb p-diffusion and of the xnb n-diffusion at the left edge move away from the n-tap and p-tap in the middle column. LU.a and LU.b allow 20 um. At 18 um these corners lie 18.88 and 18.92 um from their taps, and at 19 um 19.88 and 19.92 um, which leaves only 84 nm, so the ladder stops at 18 um. These distances were measured on the generated GDS with klayout.db, not by the kit's DRC deck, which does not run LU.a.

| Switch | L (um) | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| spb | 0.18 | 0 / 156.0 | 0 / 149.1 | 0 / 111.0 | 0 / 111.0 |
| spb | 0.5 | 0 / 170.4 | 0 / 178.7 | 0 / 133.7 | 0 / 133.7 |
| spb | 1 | 0 / 194.2 | 0 / 199.1 | 0 / 169.6 | 0 / 169.6 |
| spb | 2 | 0 / 253.6 | 0 / 255.0 | 0 / 240.8 | 0 / 240.8 |
| spb | 3 | 0 / 310.9 | 0 / 308.3 | 0 / 306.4 | 0 / 306.4 |
| spb | 4 | 0 / 359.6 | 0 / 351.3 | 0 / 363.1 | 0 / 363.1 |
| spb | 8 | 3 / 345.0 | 3 / 320.6 | 2 / 484.4 | 2 / 484.4 |
| spb | 13 | 3 / 458.7 | 4 / 426.3 | 4 / 506.6 | 4 / 506.6 |
| spb | 18 | 3 / 442.5 | 4 / 403.9 | 4 / 489.1 | 4 / 489.1 |

The run was made by `LOWRAD_WORKERS=2 make shrink-length KIT=sg13g2` on commit 3ffac5b with the same changes not yet committed (3ffac5b-dirty), in 305 s on two cores. spb keeps every value up to 4 um and loses data at every corner from 8 um. From 0.5 um on the largest drift at every corner is xpb in the q = 1 hold, relaxing from above VDD, and it grows with the length up to 4 um (xpb starts the phase at 1.64 V at tt at 4 um).

Two kinds of upset appear from 8 um. The first is the one seen in SKY130: after the late write of 0 the rising RLB leaves xpb above VDD, so pb is off and qb floats in the first RL-low phase. The second is new in SG13G2: in the runs that write a 1, q ends a phase at 0 and the read at the end returns 0 (at tt and slow_hot after both the early and the late write from the first phase on, at the fast corners after the late write from the second phase). The slow_hot runs of the late write of 0 show the first kind (xpb at the start of the RL-low phase, qb at its end, VDD 1.08 V):

| L (um) | xpb, phase 1 (V) | qb, phase 1 (V) | xpb, phase 2 (V) | qb, phase 2 (V) |
|---|---|---|---|---|
| 0.18 | 0.55 | 1.08 | 0.44 | 1.08 |
| 1 | 0.63 | 1.08 | 0.50 | 1.08 |
| 2 | 0.77 | 1.08 | 0.55 | 1.08 |
| 4 | 1.26 | 1.07 | 0.64 | 1.08 |
| 8 | 1.57 | 0.48 | 0.78 | 1.08 |
| 13 | 1.71 | 0.47 | 0.97 | 1.09 |
| 18 | 1.74 | 0.47 | 1.13 | 1.18 |

spb at 0.32/8 um is the shortest length on this ladder that fails, and it fails at all four corners. The SG13G2 shrunk_switch patch plants that size on the committed sizing. The ladder has no point between 4 and 8 um, so a shorter failing length may exist.

With the patch in the same work tree (commit 3ffac5b with these changes uncommitted) and the views built, `signoff run signoff/bitcell_sg13g2.toml --only faults` reports shrunk_switch caught by spec:retention (3 upsets at tt at 100 C, 2 to 3 at every corner).

## An earlier run (SKY130)

A first sweep, on commit 3b5600c with the retention testbench still uncommitted, read 2 upsets for spa and spb at 0.64 um (slow_hot) and at 0.42 um (tt and slow_hot). None of them was a loss of data during the hold. In each, the testbench's DC operating point had already settled the cell in the first-written state, with a PMOS gate node at 0.06 to 0.14 V, so the first write flipped nothing and the write under test then had to flip a settled cell, which the 0.42 um access devices cannot do at tt and slow_hot. The strike deck now starts both data nodes at VDD/2 (.ic), so the first write always flips a cell that has just resolved, and this run is the one above. A settled cell that cannot be written is a design weakness of its own, listed as misses:write_after_hold.
