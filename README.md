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

Both create the Python environment .venv themselves (numpy, scipy, matplotlib, pytest from PyPI). The sizing search itself is not built yet, so `make size` renders the committed sizing files and prints both cell areas, the area ratio and the hold noise margin at the four corners on the schematic netlists.

Other commands:

| Command | What it does |
|---|---|
| `make views KIT=sky130` | renders every netlist into build/sky130/netlist/ and builds every layout into build/sky130/ (GDS and .mag) |
| `make render` | renders the committed netlists cells/sky130/ after a sizing change |
| `lowrad netlist --kit sky130 [CELL ...]` | the renderer |
| `lowrad bench hold-snm --kit sky130 --corner tt --netlist cells/sky130/ratf2.spice [--plot butterfly.png]` | one run of the hold noise-margin testbench |

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, and the specification's rows on the extracted netlists at every corner |
| ngspice 45 | every testbench |
| Magic 8.3 | layouts (SKY130) |
| netgen, KLayout | used by `signoff` |
| tclsh with tcllib | the layout generators' geometry mode |
| the SKY130 kit under $PDK_ROOT | models, rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints after every run. The specification is locked in signoff/bitcell_sky130.limits.toml and signoff/bitcell_sg13g2.limits.toml and is never changed here.

## Specification and status

Every binding row holds at four corners (tt, slow_hot, fast_cold, fast_hot) on the extracted netlists. signoff runs a row that carries mismatch samples (hold_snm, 30 samples) at tt alone, so signoff/bitcell_sky130.toml adds its own row, hold_snm_corners, which holds the same figure at every corner with nominal devices. What is not met or not built yet is listed, one row each with its reason, in signoff/pending. The findings of the design review of the plan, with the test or run that covers each, are in doc/design_review.rst.

## Notes

InSpice, the maintained ngspice binding, does not import on this machine's Python 3.11, so the simulation engine (with the strike testbenches) will drive libngspice through ctypes. The hold noise-margin testbench runs plain `ngspice -b`.

A mismatch sample run outside signoff (`lowrad bench hold-snm` with signoff's header) read differently from the same sample under signoff (sample 18 at tt: DC margin 0.708 V outside, 0.664 V under signoff), while nominal figures agree. signoff runs ngspice with its own .spiceinit (ngbehavior=hsa), which is the likely cause; this has not been confirmed.
