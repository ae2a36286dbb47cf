# lowrad

lowrad sizes feedback-switched, radiation-hardened SRAM bitcells with the soft-error figures (critical charge, node capacitance, switch leakage) inside the sizing loop, instead of checking them once the layout is done. It is a Python package that drives ngspice, together with the cells, testbenches and layouts that prove it.

The central cell is the 10-transistor RATF2 cell. Each inverter has its PMOS and NMOS gates on separate nodes, and a PMOS switch (gate RLB) and an NMOS switch (gate RL) pass the other side's output to them. While RL is high the cell is a static latch. While RL is low the gate nodes float and the feedback loop is open, so a strike on one node cannot flip the latch before the next refresh. Its rivals are our own 6T cell (sram6t), the one-sided 8T cell and a DICE cell, all drawn under the kit's logic rules. ratf2 and sram6t are drawn and signed off in SKY130 (1.8 V) and in IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V), the rivals in SKY130.

## Cells

| Cell | Devices | Ports | Storage nodes | Kit-neutral netlist |
|---|---|---|---|---|
| ratf2 | 10 | bl blb wl rl rlb vdd vss | q qb xpa xna xpb xnb | cells/ratf2.spice |
| sram6t | 6 | bl blb wl vdd vss | q qb | cells/sram6t.spice |
| ratf1 | 8 | bl blb wl rl rlb vdd vss | q qb xpb xnb | cells/ratf1.spice |
| dice | 12 | bl blb wl vdd vss | x0 x1 x2 x3 | cells/dice.spice |

A RATF cell is written while RL is high, with WL falling at least 2 ns before RL falls. A write with WL pulsed in the middle of an RL-low phase is not taken at any of the four corners: the gate nodes keep the old data, and the cell writes itself back when WL falls. The write bench holds RL high, and every strike bench writes early in the RL-high phase and again with WL falling 2 ns before RL falls (the late write).

RATF1 is RATF2 with the split gates and the switch pair on inverter B alone; inverter A is plain. DICE is the dual interlocked cell: each node has a pull-up gated by the node before it and a pull-down gated by the node after it, x0 and x2 hold the stored value and reach bl through their access devices, x1 and x3 hold its complement and reach blb. The rivals are sized by rule, not searched: ratf1 takes every size of ratf2's sizing, dice takes the own 6T's.

Each cell has one kit-neutral netlist with the device names nlv and plv and every width and length as a parameter in um. `lowrad netlist --kit KIT` renders it with the sizes of sizing/KIT/CELL.json into cells/KIT/CELL.spice:

| | SKY130 | SG13G2 |
|---|---|---|
| nlv, plv | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| VDD | 1.8 V | 1.2 V |
| sizes in the rendered netlist | um (w=0.42) | metres (w=0.3u, ad=0.1p) |
| least width and length with a model | 0.42 and 0.15 um | 0.15 and 0.13 um |
| models | libs.tech/combined/sky130.lib.spice, section per corner, its cards written out as signoff's header has them (ngspice reads them in about 1 s, and .lib of the section in about 6 s) | cornerMOSlv.lib, sections mos_tt, mos_ss, mos_ff, with the kit's compiled models (*.osdi) |
| layout generators | Magic Tcl, layout/sky130/CELL.tcl | KLayout Python (klayout.db), layout/sg13g2/CELL.py, run by $PYTHON_EXE |

Every deck that lowrad writes for SG13G2 loads the compiled models with `pre_osdi` lines in its .control block, so that it runs alone with `ngspice -b`, and lowrad's engine turns the same lines into `osdi` commands before it loads the deck. ngspice reads the SKY130 models in the compatibility mode that the kit's start-up file sets (`set ngbehavior=hsa`, libs.tech/ngspice/spinit), and that mode must be chosen before a deck is parsed. Every bench therefore writes the kit's start-up lines as a .spiceinit beside its deck, so that `ngspice -b` in that folder runs the deck as signoff does, and lowrad's engine sets the same variables before it loads a deck. SG13G2's start-up file sets no mode. The renderer takes each device's junction area and perimeter (ad, as, pd, ps) from the diffusion that the layout generator draws (`tclsh layout/sky130/CELL.tcl --geometry SIZING` or `$PYTHON_EXE layout/sg13g2/CELL.py --geometry SIZING`), so schematic runs see the same junctions as the layout. The rendered netlists are generated files, committed, and held equal to a fresh render by sign-off.

Every device takes the width and length of its role (w_sw_p for both PMOS switches, for example). One device can be given its own size in the sizing file's optional "devices" object, keyed by the kit-neutral device name without the leading M, with "w" and "l" in um:

    "devices": {"spa": {"w": 0.64}}

Both the renderer and the layout generator honour it, and the RATF2 generator draws the four switches (sna, snb, spa, spb) this way. Any other device name, a key other than w and l, or a size that is not a positive number fails the render, and so does a size below the kit's least size with a model. The committed sizing files carry no overrides.

The layout generators read the sizing file and draw an array tile that abuts its mirror image. All tiles of a kit are drawn to the same logic rules, with shared diffusion and their ties folded into bands they need anyway, so the ties add no area. doc/layout.rst (SKY130) and doc/layout_sg13g2.rst (SG13G2) explain the drawing and build each tile's floor from the kit's rule values, and `lowrad floor --kit KIT` prints each tile beside its floor.

Each tile is also signed off as a 2x2 array (ratf2_2x2, sram6t_2x2, ratf1_2x2, dice_2x2), in which column 1 is mirrored in x and row 1 in y. layout/sky130/array.tcl and layout/sg13g2/array.py place the built tile four times, and its netlist names the tile's subcircuit in cells/KIT/CELL.spice instead of repeating it.

## Use

On a fresh machine, from a clone:

    make size     # main job: the sizing search of ratf2, then the committed netlists from its choice
    make test     # test command: build every view of both kits, run pytest and both sign-offs, print signoff/pending

Both create the Python environment .venv themselves (numpy, scipy, matplotlib, optuna, pytest and pytest-xdist from PyPI). pytest runs one worker for each CPU the process may use (`TEST_WORKERS` sets another count).

`make size` runs `lowrad size ratf2 --kit sky130 --trials 250 --seed 1 --workers 8` and then `make render`; from a clean clone of commit 26da496 it took 20.4 minutes with `SIZE_WORKERS=6` on 6 cores. Each trial renders ratf2 from the sizes of sizing/sky130/ratf2.space.toml with the junctions and tile area of the layout generator, adds the wiring capacitance of the last extraction (sizing/sky130/CELL.wiring.json, written by `lowrad wiring`) to every storage node, and runs the rows cheapest first on that netlist:

| Step | Corners | Ends the trial when |
|---|---|---|
| area ratio over the own 6T | | over the area goal of 2.0 |
| settled write with WL at 0.9 VDD (the write's 10 % margin) | slow_hot, fast_cold, fast_hot, tt | a write does not take |
| hold_snm | fast_hot | under 0.2 VDD |
| RL-high critical-charge ratio over the own 6T, the least of qcrit_rl_high's three strike timings | fast_cold, tt, slow_hot, fast_hot | under 1.3 |
| hold_snm | tt, slow_hot, fast_cold | under 0.2 VDD |
| read stability, with the hold leakage | every corner | any upset |
| retention at 100 C | every corner | any upset |
| 50 fC strikes with RL low | slow_hot, fast_hot | any upset |
| supply ripple | slow_hot | any upset |

Feasible trials are ranked on least tile area, greatest worst-corner critical-charge ratio and least hold leakage by Optuna's TPE sampler with a fixed seed, each row's violation passed to it as a constraint. The choice is the least area that keeps at least 10 % margin on every graded row at every corner, else the largest least margin. Where no trial meets qcrit_ratio, the trials with the best ratio at their first corner run every row and the one with the greatest worst-corner ratio among those meeting every other row is chosen. The search writes sizing/sky130/ratf2.json (sizes, every figure at every corner, the least WL level that writes, and the command, study and trial), doc/sizing_sky130.rst and doc/sizing_sky130.png; each is generated, so edit the space file and run it again instead. The committed sizing/sky130/ratf2.json is not the search's file: it takes the search's choice and changes two roles by a stated rule (see Specification and status), and a new `make size` run replaces it.

`make bench-size` measures what the order and the workers buy. On commit 26da496 with 8 points of seed 1 under the area goal, the cheapest-first order ran 291 transients against 5989 for every row (20.6 times fewer), and the same 8 trials finished at 7.92 a minute on 8 workers against 1.61 on one (4.9 times; each point ran as one trial, so the 8-worker run waits for the longest trial). Every cheapest-first verdict was the first miss of the full evaluation.

A line is printed for every finished trial with its verdict, area, ratio, leakage, transients and time, and the best trial so far. The study is kept in build/sizing/ratf2_sky130.db (SQLite), so a search that was stopped continues where it stopped when run again with the same seed, and `--trials` counts every trial the study holds. `--storage` takes any Optuna storage URL instead, which lets several machines work on one study (a shared database server, each machine running `lowrad size` with the same seed and storage); only SQLite has been run here. Each worker runs its trial's benches one ngspice run at a time, and `--workers` is capped at the CPUs the process may use.

Other commands:

| Command | What it does |
|---|---|
| `make views KIT=sky130` (or `KIT=sg13g2`) | renders every netlist into build/KIT/netlist/ and builds every layout into build/KIT/ (GDS, and .mag for SKY130), the arrays included |
| `make stretch KIT=...` | after `make signoff`: the full forms of the benches that sign-off runs short (strike-read and strike-margin with both writes and both strikes, double-node with every split and the curve, write with the WL level search), at every corner on the extracted netlists, into build/stretch/KIT/ |
| `make arrays` | builds the tiles, then places each as a mirrored 2x2 array (build/sky130/CELL_2x2.mag and .gds) and checks it flat with Magic's full DRC |
| `make shrink-sweep KIT=...` | runs the retention testbench with one switch narrowed step by step to the kit minimum, each width on its own extracted layout, and writes tests/cases/shrunk_switch/sweep_KIT.csv |
| `make shrink-length KIT=... [SHRINK_SWITCH=spb]` | the same with one switch made longer step by step, into tests/cases/shrunk_switch/length_KIT.csv |
| `make render KIT=...` | renders the committed netlists cells/KIT/ after a sizing change |
| `lowrad size ratf2 --kit sky130 --trials N --seed S [--workers W] [--storage URL] [--out-dir DIR]` | the sizing search; --out-dir writes the sizing, document and plot elsewhere than the committed files |
| `lowrad wiring ratf2 sram6t --kit sky130 --extracted build/signoff/bitcell_sky130/netlists --run TEXT` | records the capacitors that touch each storage node in the extracted netlists, for the next search |
| `make bench-size [BENCH_POINTS=8 BENCH_WORKERS=8]` | benchmark of the sizing search on fixed points under the area goal: transients with the rows cheapest first against every row, and trials per minute on many workers against one; report in build/bench_size/, gates nothing |
| `make pytest-extracted` | the tests marked `extracted`, which need signoff's extracted netlists in build/signoff/ and so run after `make signoff` (the plain pytest run leaves them out) |
| `lowrad netlist --kit sky130 [CELL ...]` | the renderer |
| `lowrad array --kit sky130 [CELL ...]` | types out the 2x2 array netlists cells/sky130/CELL_2x2.spice |
| `lowrad floor --kit KIT` | sums the floor tables of the kit's layout document and prints each tile's floor, drawn size and excess |
| `lowrad bench hold-snm --kit sky130 --corner tt --netlist cells/sky130/ratf2.spice [--plot butterfly.png]` | one run of the hold noise-margin testbench |
| `lowrad bench strike-rl-low --kit sky130 --corner fast_hot [--workers N]` | one strike testbench at one corner on the committed netlists (also strike-read, strike-margin, qcrit-rl-high, retention, ripple, double-node, write, read) |
| `lowrad report double-node build/double_node/double_node_curve.csv --out curve.png` | the critical curve of the worst node pair, from the CSV that the double-node bench wrote |
| `make rivals [RIVALS_RUN="..."]` | after `make signoff`: the reference paper's Table 1 from the sign-off run, and its Table 2 and Figure 10 simulated on the extracted netlists at every corner, into doc/rivals_sky130_tables.rst, doc/rivals_sky130.json and doc/rivals_sky130.png; RIVALS_RUN names the run in those files |

## Testbenches

Every testbench is a lowrad command that prints `name = value` lines. Each runs ratf2 unless `--cell ratf1` or `--cell dice` names a rival (hold_snm, strike_rl_low, strike_margin, qcrit_rl_high, double_node, write, read and, for ratf1, retention). The figures of the cell under test keep the names they have for ratf2, and the two-cell benches run the own 6T beside it. The data nodes come from the kit-neutral netlist, as the nodes the word line connects to bl and to blb, and a cell with two on a side (dice) is judged on all four. A cell without RL and RLB is instanced without them and struck once, 1 ns after its write, since it holds the same at any time. Under signoff it reads the extracted netlist from $SIGNOFF_NETLIST and the models from $SIGNOFF_HEADER and works in $SIGNOFF_DIR. Outside signoff, `--kit` and `--corner` choose the models and the committed netlists are used.

| Bench | Figures | What it runs |
|---|---|---|
| hold_snm | snm_per_vdd | DC and transient butterflies of ratf2 with RL high, after a real write |
| strike_rl_low | upsets | a 50 fC strike on every storage node and diffusion kind of ratf2 while RL is low, for both stored values, both write timings, both strike timings (starting 2 ns after RL falls, and 2 ns before RL rises) and both bit-line levels (128 runs); an upset is the value lost at the end of the next RL-high phase |
| strike_read | wrong_reads | the same 128 cases with a read 10 ns after the strike on bit lines precharged on 20 fF and left floating; a case counts when the read is under 50 mV in the stored sense or a data node is off its rail when RL rises |
| strike_margin | qcrit_min_fc, transients | the least critical charge over the same cases, searched up to 1000 fC. Its late strikes start 2 ns before RL rises; a strike that starts within 0.5 ns of RL's rise is not among its cases, and at fast_hot such a strike flips the cell below 1000 fC |
| qcrit_rl_high | qcrit_ratf2_fc, qcrit_sram6t_fc, qcrit_CELL_TIMING_fc, ratio_TIMING, ratio_to_6t, transients | the least critical charge of ratf2 and of the own 6T over every node, kind and value, in the RL-high phase that wrote the cell, at three strike times: 1 ns after WL falls while the bit lines still hold the written data (held), as the bit lines return to VDD 2 ns after WL falls (returning), and 1 ns after WL falls with the bit lines precharged to VDD as WL falls (precharged). Each ratio takes both cells at the same timing, and ratio_to_6t is the least of the three. The bit line rising to VDD kicks the data node and the PMOS gate node on the side that holds 0, which lowers the critical charge for a few ns after the write |
| retention | upsets, drift_max_mv, drift_NODE_mv | each value written early and late, then held for three RL periods (3 us) at 100 C with WL low and the bit lines at the opposite data; an upset is a data node off its rail at the end of any RL-low phase or a read under 50 mV 10 ns before the last one ends; the drift of each gate node over one RL-low phase, from 5 ns after RL falls to 0.2 ns before it rises |
| ripple | upsets, unwritten, ripple_pp_min_mv, ripple_period_ns | the 256 cases of strike_rl_low twice, with VDD rippling 100 mV peak to peak at 100 MHz (100 ps edges) and the strike on a rising or on a falling supply edge; RL and RLB come from inverters on the same supply, while WL and the bit lines keep the nominal level |
| double_node | min_total_fc, transients | the least total charge that upsets ratf2 while RL is low, over every pair of storage nodes on two different nets, both values, the splits 1:1, 2:1 and 1:2, both write and strike timings and both bit-line levels (1248 cases), searched least first up to 1000 fC; then the critical curve of the worst pair from all charge on one node to all on the other. Sign-off runs the short form (`--short`: the 1:1 split with the late write and the late strike alone, no curve, 104 cases for ratf2), and `make rivals` and `make stretch` run the full form at every corner |
| write | delay_ratf2_ps, delay_sram6t_ps, delay_CELL_held_ps, ratio_after_write_to_6t, ratio_to_6t, unwritten, unwritten_sram6t, wl_min_v, wl_min_v_sram6t | with RL high and each cell on its own word line and bit lines (kit-inverter drivers, 20 fF), the time from WL at VDD/2 to the crossing of q and qb; the first write flips a cell settled by the operating point (RL high, WL low, bit lines at VDD), the second a cell written 15 ns before, and ratio_to_6t takes the slower of the two. unwritten counts the writes that did not take (a failed first write counts the second too). wl_min_v is the least level of a 10 ns WL pulse, from its own driver supply, that still writes the settled cell both ways, bisected to 5 mV between 0.5 and 1.2 VDD; a mismatch sample of signoff leaves it out, and so does `--no-levels`, which sign-off gives every write entry; `make stretch` runs it |
| read | upsets, wrong_reads (ratf2), upsets_sram6t, wrong_reads_sram6t, delay_CELL_ps, delay_ratio, current_CELL_ua, leakage_CELL_nw, leakage_ratio, disturb_CELL_mv | ratf2 and sram6t side by side, each with its own supply, word-line driver and bit lines on 20 fF, written through the bit lines with RL high and then read for 5 ns with RL high (at 60 ns), with RL low (at 300 ns) and across RL's rise (WL up 1 ns before RL), on bit lines released 1 ns before WL rises or clamped at VDD through the read (12 runs). An upset is the value lost, or a data node outside 10 % of its rail, just before RL next falls. A wrong read is under 100 mV in the stored sense 2 ns after WL rises, the delay runs from WL at VDD/2 to 100 mV, and the current is that into the clamped bit line on the low side at the same moment. The leakage is the cell's own supply current times VDD, averaged over 150 to 190 ns (RL high) and 900 to 990 ns (RL low) |

Sign-off runs strike_read and strike_margin in a short form as well (`--short`: the late write with the late strike alone, 32 cases for ratf2). Both are stretch rows, and the two kits must sign off within the CI budget, so the full forms run from `make stretch`. No binding row loses a case.

The strike, retention, ripple and double-node benches share one deck, lowrad/benches/strike.sp. Python fills it in with the cells, each copied into a wrapper subcircuit that carries a strike source on every storage node, and with one case as its .param values. The deck that a bench wrote (for example build/strike_rl_low/strike_rl_low.sp) runs that case alone with `ngspice -b`. RL comes from an XSPICE d_pwm at 1 MHz and 20 % duty through a dac_bridge and two kit inverters. Every case starts by writing the opposite value and then the value under test through the bit lines with RL high.

The write and read benches have decks of their own, lowrad/benches/write.sp and lowrad/benches/read.sp, with ratf2 and sram6t side by side. The read deck takes RL from the same d_pwm and integrates with gear, because the trapezoidal rule rings on the supply currents by microamperes from one step to the next, which buries a leakage of picoamperes.

A strike of charge Q is Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with tf = 164 ps and tr = 50 ps, an ngspice exp() source. An n+ strike draws the current from the node to vss, a p+ strike drives it from vdd into the node. A PWL source with a corner every 10 ps holds the step at 10 ps or less for 1 ns from the start of the strike, and every run integrates its strike current and fails if the charge is more than 2 % off.

The simulation engine (lowrad/engine.py) drives libngspice through ctypes, because InSpice does not import on this machine's Python 3.11. Each worker process loads the deck once, which parses the models once, and then runs each case by alterparam, reset and tran. Workers default to the CPUs the process may use ($LOWRAD_WORKERS or --workers lowers it), each with ngspice at one thread and its own folder under the run folder. Any ngspice error, an unknown parameter or a transient that stops short fails the bench. Critical charges are bisected by scipy.optimize.bisect in fC, 12 steps over the range with a tolerance of the range over 4096 (lowrad/search.py). A least figure bisects the first case that upsets at the top of the range, then runs every other case once at the least charge seen to upset and bisects only those that upset there. Each bench writes a CSV of its runs or searches next to its deck.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, and the specification's rows on the extracted netlists at every corner |
| ngspice 45 and libngspice | every testbench (the strike benches load libngspice.so; $LOWRAD_LIBNGSPICE names another) |
| Magic 8.3 | layouts (SKY130) |
| KLayout 0.30's klayout.db in the Python that $PYTHON_EXE names (default /opt/eda/bin/python3) | layouts (SG13G2) |
| netgen, KLayout | used by `signoff` |
| tclsh with tcllib | the SKY130 layout generators' geometry mode |
| the SKY130 and IHP SG13G2 kits under $PDK_ROOT (sky130A, ihp-sg13g2) | models, compiled models, rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Run it as `make signoff KIT=sky130` or `KIT=sg13g2`, which puts .venv first on PATH, because the benches are started as `python3 -m lowrad` and need scipy. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints after every run. The specification is locked in signoff/bitcell_sky130.limits.toml and signoff/bitcell_sg13g2.limits.toml and is never changed here.

## Specification and status

Every binding row holds at four corners (tt, slow_hot, fast_cold, fast_hot) on the extracted netlists. signoff runs a row that carries mismatch samples (hold_snm, 30 samples) at tt alone, so signoff/bitcell_sky130.toml adds its own row, hold_snm_corners, which holds the same figure at every corner with nominal devices. What is not met or not built yet is listed, one row each with its reason, in signoff/pending. The findings of the design review of the plan, with the test or run that covers each, are in doc/design_review.rst.

The sizing of ratf2 starts from the sizing search's choice, a `make size` run from a clean clone of commit 26da496 (study ratf2-sky130-seed1, 250 trials on 6 workers, trial 146; doc/sizing_sky130.rst), and changes two roles by a stated rule (sizing/sky130/ratf2.json). The PMOS switches are narrowed from 0.9 to 0.54 um, which slows the feedback from a struck data node into the PMOS gate node of the other inverter and raises the RL-high critical charge just after a write at fast_cold. The access devices are widened from 0.48 to 0.54 um, so that the settled cell is still written with WL at 0.9 VDD at slow_hot. The sizes are pull-downs 1.02/0.15 um, pull-ups 0.78/0.18 um, PMOS switches 0.54/0.21 um, NMOS switches 0.48/0.18 um and access devices 0.54/0.18 um (W/L). The rows on its extracted netlists, from `make signoff` on commit 40989bf (retention at 100 C at every corner, so its fast_cold column is a fast_hot run), with the full forms from `make stretch` on the netlists of that run:

| Figure | tt | slow_hot | fast_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| strike_rl_low.upsets (seu_rl_low) | 0 | 0 | 0 | 0 | at most 0, met |
| hold_snm.snm_per_vdd (hold_snm_corners) | 0.3953 | 0.4091 | 0.3750 | 0.3540 | at least 0.2, met; least of 30 samples at tt 0.3708 |
| qcrit_rl_high.qcrit_ratf2_fc, least of the three timings | 76.51 | 105.1 | 47.36 | 39.37 | |
| qcrit_rl_high.qcrit_sram6t_fc | 22.41 | 16.75 | 30.32 | 31.69 | |
| qcrit_rl_high.ratio_held | 3.414 | 6.277 | 1.750 | 1.267 | |
| qcrit_rl_high.ratio_returning | 3.460 | 6.504 | 1.598 | 1.247 | |
| qcrit_rl_high.ratio_precharged | 3.431 | 6.353 | 1.562 | 1.242 | |
| qcrit_rl_high.ratio_to_6t (qcrit_ratio) | 3.414 | 6.277 | 1.562 | 1.242 | at least 1.3, missed at fast_hot |
| retention.upsets (retention) | 0 | 0 | 0 | 0 | at most 0, met |
| retention.drift_max_mv | 240.4 | 217.7 | 238.0 | 238.0 | |
| ripple.upsets (ripple_seu) | 0 | 0 | 0 | 0 | at most 0, met |
| strike_margin.qcrit_min_fc (stretch), sign-off's short form and the full form | 1000 | 1000 | 1000 | 1000 | at least 100, met for strikes that start 2 ns or more before RL rises (nothing upsets at 1000 fC); strikes that start within 0.5 ns of RL's rise flip the cell below 1000 fC at fast_hot |
| strike_read.wrong_reads (stretch), full form | 40 | 21 | 38 | 14 | at most 0, missed |
| strike_read.wrong_reads (stretch), sign-off's short form (late write and strike, 32 cases) | 8 | 1 | 8 | 0 | at most 0, missed |
| double_node.min_total_fc, full form | 10.24 | 9.60 | 10.99 | 11.87 | |
| double_node.min_total_fc (stretch), sign-off's short form (1:1 split) | 10.50 | 11.47 | 10.99 | 12.26 | at least 50, missed |
| write.unwritten (write_settled) | 0 | 0 | 0 | 0 | at most 0, met; 0 in each of 30 samples at tt (write_settled_samples) |
| write.wl_min_v, ratf2 (V) | 1.309 | 1.390 | 1.247 | 1.653 | |
| write.wl_min_v_sram6t (V) | 1.200 | 1.191 | 1.193 | 1.274 | |
| write.delay_ratf2_ps, after a write | 60.21 | 105.7 | 39.52 | 84.12 | |
| write.delay_ratf2_held_ps, settled cell | 92.85 | 254.8 | 51.84 | 159.6 | |
| write.delay_sram6t_ps | 54.21 | 94.99 | 35.61 | 45.22 | |
| write.ratio_to_6t (write_delay, stretch) | 1.713 | 2.683 | 1.456 | 3.528 | at most 1.5, met at fast_cold only |
| read.upsets (read_stability) | 0 | 0 | 0 | 0 | at most 0, met; 0 in each of 30 samples at tt (read_stability_samples) |
| read.wrong_reads, ratf2 and sram6t | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| read.disturb_ratf2_mv | 361.7 | 353.3 | 354.6 | 296.5 | |
| read.disturb_sram6t_mv | 163.9 | 139.2 | 181.4 | 221.6 | |
| read.delay_ratf2_ps | 24.28 | 43.96 | 14.47 | 16.50 | |
| read.delay_sram6t_ps | 22.61 | 40.11 | 13.72 | 16.04 | |
| read.delay_ratio (read_delay_ratio, stretch) | 1.074 | 1.096 | 1.054 | 1.029 | at most 1.5, met |
| read.current_ratf2_ua | 122.7 | 58.38 | 230.2 | 208.8 | |
| read.current_sram6t_ua | 144.6 | 77.22 | 245.3 | 195.8 | |
| read.leakage_ratf2_nw, RL high | 2.249 | 2.436 | 2.065 | 10.26 | |
| read.leakage_ratf2_nw, RL low | -0.014 | 0.023 | 0.006 | 6.049 | |
| read.leakage_sram6t_nw | 0.0327 | 0.2125 | 0.0172 | 13.10 | |
| read.leakage_ratio | 68.66 | 11.46 | 120.2 | 0.783 | |

The corner crossings that the specification's ranges allow (slow and cold, fast and hot at low supply, skewed) have not been run in either kit (crossings:sky130 and crossings:sg13g2 in signoff/pending). One case is known to fail there. At ss, 1.62 V and -40 C, a write late in the RL-high phase leaves ratf2 unresolved through the RL-low phase, because the written high side rises only through its pull-up, whose gate the PMOS switch pulls only part way down, and 50 fC strikes with RL low then flip it.

### SG13G2

In SG13G2 ratf2 was sized by a stated rule, not by the search (doc/sizing_sg13g2.rst): pull-downs 0.50/0.13 um, pull-ups 0.45/0.155 um, PMOS switches 0.32/0.155 um, NMOS switches 0.30/0.155 um and access devices 0.30/0.13 um (W/L). sram6t takes the 6T rule at the kit's least sizes (access and pull-up 0.15/0.13 um, pull-down 0.30/0.13 um). Both tiles, and their 2x2 arrays, pass drc, lvs and pex, and every binding row of signoff/bitcell_sg13g2.toml holds at every corner on the extracted netlists, so the SG13G2 spec check passes whole. The planted fault swap_rl_rlb is caught by seu_rl_low, and shrunk_switch, planted as spb made 8 um long, by retention (2 or 3 upsets at every corner on the committed sizing, `make views` and retention runs on commit afa9fda with the patch applied). No switch narrowed to the 0.15 um minimum fails retention in SG13G2 either (tests/cases/shrunk_switch/README.md).

The two kits side by side, on the extracted netlists, from `make signoff` on commit 40989bf for each kit (worst corner in parentheses where the row is judged at every corner):

| Figure | Limit | SKY130 tt | SKY130 worst | SG13G2 tt | SG13G2 worst |
|---|---|---|---|---|---|
| strike_rl_low.upsets (seu_rl_low) | at most 0 | 0 | 0 | 0 | 0 |
| hold_snm.snm_per_vdd (hold_snm_corners) | at least 0.2 | 0.3953 | 0.3540 (fast_hot) | 0.4021 | 0.3556 (fast_hot) |
| hold_snm.snm_per_vdd, least of 30 samples at tt (hold_snm) | at least 0.2 | 0.3708 | | 0.3889 | |
| qcrit_rl_high.qcrit_ratf2_fc, least of the three timings | | 76.51 | 39.37 (fast_hot) | 29.83 | 28.43 (fast_cold) |
| qcrit_rl_high.qcrit_sram6t_fc | | 22.41 | 16.75 (slow_hot) | 12.94 | 8.15 (slow_hot) |
| qcrit_rl_high.ratio_to_6t (qcrit_ratio) | at least 1.3 | 3.414 | 1.242 (fast_hot), missed | 2.306 | 1.520 (fast_cold), met |
| retention.upsets at 100 C (retention) | at most 0 | 0 | 0 | 0 | 0 |
| retention.drift_max_mv | | 240.4 | 240.4 (tt) | 151.7 | 151.7 (tt) |
| ripple.upsets (ripple_seu) | at most 0 | 0 | 0 | 0 | 0 |
| write.unwritten, corners and 30 samples (write_settled) | at most 0 | 0 | 0 | 0 | 0 |
| read.upsets, corners and 30 samples (read_stability) | at most 0 | 0 | 0 | 0 | 0 |
| strike_margin.qcrit_min_fc (stretch, short form), strikes starting 2 ns or more before RL rises | at least 100 fC | 1000 | 1000 | 1000 | 1000 |
| strike_read.wrong_reads (stretch, short form) | at most 0 | 8 | 8 (tt, fast_cold) | 3 | 10 (slow_hot) |
| double_node.min_total_fc (stretch, short form) | at least 50 fC | 10.50 | 10.50 (tt) | 6.19 | 5.31 (slow_hot) |
| write.delay_ratf2_held_ps, settled cell | | 92.85 | 254.8 (slow_hot) | 332.4 | 2158 (slow_hot) |
| write.ratio_to_6t (write_delay, stretch) | at most 1.5 | 1.713 | 3.528 (fast_hot) | 7.022 | 27.98 (slow_hot) |
| read.delay_ratio (read_delay_ratio, stretch) | at most 1.5 | 1.074 | 1.096 (slow_hot) | 1.268 | 1.503 (slow_hot), missed |
| read.disturb_ratf2_mv | | 361.7 | 361.7 (tt) | 303.1 | 317.9 (fast_cold) |
| read.leakage_ratf2_nw, RL high | | 2.249 | 10.26 (fast_hot) | 0.828 | 5.581 (fast_hot) |
| read.leakage_sram6t_nw | | 0.0327 | 13.10 (fast_hot) | 0.0155 | 2.866 (fast_hot) |
| area_um2, ratf2 and sram6t (signoff) | | 14.433, 7.3507 | | 14.791, 7.5078 | |
| area_ratio (goal) | at most 2.0 | 1.964 | | 1.970 | |

`make stretch KIT=sg13g2` on the netlists of `.ci/run` on commit f4e7f00 gives the full forms: strike_read 33, 36, 32 and 14 wrong reads of 128 (tt, slow_hot, fast_cold, fast_hot), every one a data node off its rail when RL rises; strike_margin 1000 fC at every corner; and the least WL level that writes ratf2 1.092, 1.042, 1.162 and 1.165 V (0.91, 0.96, 0.88 and 0.88 VDD; sram6t 0.853, 0.788, 0.902 and 0.866 V), so the 10 % write margin that the SKY130 search keeps is not held at tt and slow_hot. Its full double-node form stops at tt with a convergence failure (misses:double_node_full_sg13g2 in signoff/pending).

SG13G2 meets the critical-charge ratio at every corner, where SKY130 misses it at fast_hot, because its sizing rule widened the pull-ups until the ratio read 1.5 or more on the schematic. The same pull-ups make the settled write slow: the access device only just overcomes them, and at slow_hot ratf2 takes 2.16 ns to flip against 77 ps for the 6T, well inside the 10 ns word-line pulse but 28 times the 6T. The double-node weakness is worse in SG13G2 (5.31 fC at slow_hot, an n+ strike on xnb with a p+ strike on xpa storing 1), which fits the smaller charge its nodes hold at 1.2 V; it has not been traced further.

The rivals are measured on their extracted netlists beside ratf2 (`make signoff` and `make rivals` on commit 40989bf), and doc/rivals_sky130.rst rebuilds the reference paper's Table 1, Table 2 and Figure 10 from them. In short, at tt and each over the own 6T:

| | ratf2 | ratf1 | dice |
|---|---|---|---|
| RL-high critical charge, worst node and timing | 3.41 | 0.54 | over 8.8 (no upset at 200 fC) |
| double-node least total (fC) | 10.24 | 7.45 | 29.10 |
| area (signoff) | 1.964 | 1.822 | 2.370 |
| write delay, settled cell | 1.72 | 1.45 | 1.34 |
| read delay | 1.07 | 1.02 | 0.71 |
| leakage with RL high, without the charge of the rl and rlb lines at each refresh | 0.90 | 0.72 | 2.00 |

The leakage row is the cell's own supply at the operating point with RL high. Holding data in ratf2 or ratf1 also charges the rl and rlb lines at every refresh (their port capacitance times VDD squared, once a microsecond), which the 6T and dice do not need, so the row does not compare hold power.

The area goal (ratf2 at most 2.0 times sram6t) is met on signoff's figures: 14.433 and 7.3507 um², a ratio of 1.964. On tile pitch the ratio is 2.085 (13.0536 against 6.2595 um², `lowrad floor` and doc/layout.rst), which is over 2.0 and listed as area:tapless_sky130. The RL-low leakage of ratf2 at the three cooler corners is below what the averaging window resolves, so it reads a few pA either side of zero.

No read upsets ratf2, at any corner or in any of the 30 samples. Its hold power with RL high is taken 115 ns after the write, while its gate nodes are still settling through the switches, so it reads high beside a DC operating point (tests/test_read.py compares the 6T, which has settled).

Every wrong_reads case is a data node off its rail when RL rises, after an n+ strike or after a p+ strike on the PMOS gate node that holds a pull-up on (xpa storing 1, xpb storing 0); every read returned the stored value (`make stretch` on the netlists of `make signoff` on commit 40989bf). The planted faults swap_rl_rlb (caught by seu_rl_low), strike_peak_over_tf (caught by tests/test_strike.py) and shrunk_switch (caught by retention) were caught by `make signoff` on commit 40989bf. shrunk_switch is planted as spb made 4 um long (tests/faults/sky130/shrunk_switch.patch), which loses data at slow_hot: no switch narrowed to the 0.42 um minimum fails retention on the two sizings swept, but a long spb leaves xpb over VDD after a late write, so qb floats through the RL-low phase (tests/cases/shrunk_switch/README.md).

The retention drift is the relaxation of a gate node that the RL edges push past its rail back towards it: the PMOS gate nodes move by 208 to 240 mV in a phase and the NMOS ones by 66 to 145 mV.

The double-node weakness remains. A p+ strike on q with an n+ strike on xna (q = 0, 9.60 fC in total at slow_hot, two thirds of it on q) flips the cell, while neither node alone upsets it up to 1000 fC. doc/double_node_sky130.png is the critical curve of the worst pair at slow_hot on the sizing before the search (xna with xpb), drawn by `lowrad report double-node doc/double_node_sky130.csv --out doc/double_node_sky130.png`; it has not been drawn for the committed sizing.

Every strike, read and write deck asks for a start with the cell settled holding the value opposite to the one it will write (.nodeset on q and qb), so that each bench's first write flips a settled cell, as in a real array. The write deck keeps that start with the committed sizing. The strike and read decks do not: their DC operating point leaves the nodeset state (misses:settled_start), so their first write flips a cell that has not settled; the write under test and everything after it run as before. Both decks carry the XSPICE refresh line, and ngspice's operating point of a deck with event-driven models does not seem to honour .nodeset: with the refresh line replaced by DC sources, the read deck's operating point keeps the nodeset state (tests/test_read.py, test_leakage_against_an_operating_point).

## Notes

The hold noise-margin testbench runs plain `ngspice -b`, the strike testbenches run libngspice in worker processes.

Under signoff's mismatch samples, a worker keeps the sample's draw from case to case: alterparam and reset do not draw again (tests/test_engine.py, two devices under the kit's mismatch models), so every case of a sample runs on the same devices.

A mismatch sample run outside signoff reads as it does under signoff, because both run the SKY130 models in the kit's mode: `lowrad bench hold-snm` with the header and netlist of sample 18 at tt from `make signoff` on commit 40989bf gives snm_per_vdd 0.3708 and a DC margin of 0.6674 V, as signoff did.
