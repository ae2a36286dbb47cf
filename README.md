# lowrad

lowrad sizes feedback-switched, radiation-hardened SRAM bitcells with the soft-error figures (critical charge, node capacitance, switch leakage) inside the sizing loop, instead of checking them once the layout is done. It is a Python package that drives ngspice, together with the cells, testbenches and layouts that prove it.

The central cell is the 10-transistor RATF2 cell. Each inverter has its PMOS and NMOS gates on separate nodes, and a PMOS switch (gate RLB) and an NMOS switch (gate RL) pass the other side's output to them. While RL is high the cell is a static latch. While RL is low the gate nodes float and the feedback loop is open, so a strike on one node cannot flip the latch before the next refresh. Its rivals are our own 6T cell (sram6t), the one-sided 8T cell and a DICE cell, all drawn under the kit's logic rules.

## Cells

| Cell | Devices | Ports | Storage nodes | Kit-neutral netlist |
|---|---|---|---|---|
| ratf2 | 10 | bl blb wl rl rlb vdd vss | q qb xpa xna xpb xnb | cells/ratf2.spice |
| sram6t | 6 | bl blb wl vdd vss | q qb | cells/sram6t.spice |

Each cell has one kit-neutral netlist with the device names nlv and plv and every width and length as a parameter in um. `lowrad netlist --kit sky130` renders it with the sizes of sizing/sky130/CELL.json into cells/sky130/CELL.spice. The renderer takes each device's junction area and perimeter (ad, as, pd, ps) from the diffusion that the layout generator draws (`tclsh layout/sky130/CELL.tcl --geometry SIZING`), so schematic runs see the same junctions as the layout. The rendered netlists are generated files, committed, and held equal to a fresh render by sign-off.

The layouts are Magic Tcl scripts (layout/sky130/CELL.tcl) that read the sizing file and paint an array tile that abuts its mirror image. Both tiles carry their well and substrate ties as one identical strip, so lowrad prints the area ratio with and without it.

## Use

On a fresh machine, from a clone:

    make size     # main job: render the committed sizing and print the figures of the benches that exist
    make test     # test command: build every view, run pytest and the whole sign-off, print signoff/pending

Both create the Python environment .venv themselves (numpy, scipy, matplotlib, pytest from PyPI). The sizing search itself is not built yet, so `make size` renders the committed sizing files and prints both cell areas, the area ratio, the hold noise margin and the RL-high critical charges with their ratio at the four corners on the schematic netlists.

Other commands:

| Command | What it does |
|---|---|
| `make views KIT=sky130` | renders every netlist into build/sky130/netlist/ and builds every layout into build/sky130/ (GDS and .mag) |
| `make render` | renders the committed netlists cells/sky130/ after a sizing change |
| `lowrad netlist --kit sky130 [CELL ...]` | the renderer |
| `lowrad bench hold-snm --kit sky130 --corner tt --netlist cells/sky130/ratf2.spice [--plot butterfly.png]` | one run of the hold noise-margin testbench |
| `lowrad bench strike-rl-low --kit sky130 --corner fast_hot [--workers N]` | one strike testbench at one corner on the committed netlists (also strike-read, strike-margin, qcrit-rl-high) |

## Testbenches

Every testbench is a lowrad command that prints `name = value` lines. Under signoff it reads the extracted netlist from $SIGNOFF_NETLIST and the models from $SIGNOFF_HEADER and works in $SIGNOFF_DIR. Outside signoff, `--kit` and `--corner` choose the models and the committed netlists are used.

| Bench | Figures | What it runs |
|---|---|---|
| hold_snm | snm_per_vdd | DC and transient butterflies of ratf2 with RL high, after a real write |
| strike_rl_low | upsets | a 50 fC strike on every storage node and diffusion kind of ratf2 while RL is low, for both stored values, both write timings, both strike timings and both bit-line levels (128 runs); an upset is the value lost at the end of the next RL-high phase |
| strike_read | wrong_reads | the same 128 cases with a read 10 ns after the strike on bit lines precharged on 20 fF and left floating; a case counts when the read is under 50 mV in the stored sense or a data node is off its rail when RL rises |
| strike_margin | qcrit_min_fc, transients | the least critical charge over the same cases, searched up to 1000 fC |
| qcrit_rl_high | qcrit_ratf2_fc, qcrit_sram6t_fc, ratio_to_6t, transients | the least critical charge of ratf2 and of the own 6T over every node, kind and value, with the strike 1 ns after WL falls in the RL-high phase that wrote the cell |

The four strike benches share one deck, lowrad/benches/strike.sp. Python fills it in with the cells, each copied into a wrapper subcircuit that carries a strike source on every storage node, and with one case as its .param values. The deck that a bench wrote (for example build/strike_rl_low/strike_rl_low.sp) runs that case alone with `ngspice -b`. RL comes from an XSPICE d_pwm at 1 MHz and 20 % duty through a dac_bridge and two kit inverters. Every case starts by writing the opposite value and then the value under test through the bit lines with RL high.

A strike of charge Q is Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with tf = 164 ps and tr = 50 ps, an ngspice exp() source. An n+ strike draws the current from the node to vss, a p+ strike drives it from vdd into the node. A PWL source with a corner every 10 ps holds the step at 10 ps or less for 1 ns from the start of the strike, and every run integrates its strike current and fails if the charge is more than 2 % off.

The simulation engine (lowrad/engine.py) drives libngspice through ctypes, because InSpice does not import on this machine's Python 3.11. Each worker process loads the deck once, which parses the models once, and then runs each case by alterparam, reset and tran. Workers default to the CPUs the process may use ($LOWRAD_WORKERS or --workers lowers it), each with ngspice at one thread and its own folder under the run folder. Any ngspice error, an unknown parameter or a transient that stops short fails the bench. Critical charges are bisected by scipy.optimize.bisect in fC, 12 steps over the range with a tolerance of the range over 4096 (lowrad/search.py). A least figure bisects the first case that upsets at the top of the range, then runs every other case once at the least charge seen to upset and bisects only those that upset there. Each bench writes a CSV of its runs or searches next to its deck.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, and the specification's rows on the extracted netlists at every corner |
| ngspice 45 and libngspice | every testbench (the strike benches load libngspice.so; $LOWRAD_LIBNGSPICE names another) |
| Magic 8.3 | layouts (SKY130) |
| netgen, KLayout | used by `signoff` |
| tclsh with tcllib | the layout generators' geometry mode |
| the SKY130 kit under $PDK_ROOT | models, rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Run it as `make signoff`, which puts .venv first on PATH, because the benches are started as `python3 -m lowrad` and need scipy. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints after every run. The specification is locked in signoff/bitcell_sky130.limits.toml and signoff/bitcell_sg13g2.limits.toml and is never changed here.

## Specification and status

Every binding row holds at four corners (tt, slow_hot, fast_cold, fast_hot) on the extracted netlists. signoff runs a row that carries mismatch samples (hold_snm, 30 samples) at tt alone, so signoff/bitcell_sky130.toml adds its own row, hold_snm_corners, which holds the same figure at every corner with nominal devices. What is not met or not built yet is listed, one row each with its reason, in signoff/pending. The findings of the design review of the plan, with the test or run that covers each, are in doc/design_review.rst.

The strike rows on the extracted netlists, from the `signoff run` inside `.ci/run` on commit 119de90:

| Figure | tt | slow_hot | fast_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| strike_rl_low.upsets (seu_rl_low) | 0 | 0 | 0 | 0 | at most 0, met |
| qcrit_rl_high.qcrit_ratf2_fc | 34.05 | 33.94 | 34.74 | 52.58 | |
| qcrit_rl_high.qcrit_sram6t_fc | 22.41 | 16.75 | 30.32 | 31.69 | |
| qcrit_rl_high.ratio_to_6t (qcrit_ratio) | 1.519 | 2.027 | 1.146 | 1.659 | at least 1.3, missed at fast_cold |
| strike_margin.qcrit_min_fc (stretch) | 1000 | 1000 | 1000 | 1000 | at least 100, met (nothing upsets at 1000 fC) |
| strike_read.wrong_reads (stretch) | 22 | 18 | 34 | 8 | at most 0, missed |

Every wrong_reads case is a data node off its rail when RL rises after an n+ strike on q, qb, xna or xnb; every read returned the stored value, by 110 mV or more. The sizes tried for qcrit_ratio are in doc/qcrit_sizing_sky130.md. The planted faults swap_rl_rlb (caught by seu_rl_low, 16 to 50 upsets) and strike_peak_over_tf (caught by tests/test_strike.py) were caught in the same run.

## Notes

The hold noise-margin testbench runs plain `ngspice -b`, the strike testbenches run libngspice in worker processes.

A mismatch sample run outside signoff (`lowrad bench hold-snm` with signoff's header) read differently from the same sample under signoff (sample 18 at tt: DC margin 0.708 V outside, 0.664 V under signoff), while nominal figures agree. signoff runs ngspice with its own .spiceinit (ngbehavior=hsa), which is the likely cause; this has not been confirmed.
