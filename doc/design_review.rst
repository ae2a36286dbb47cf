=========================
Design review of the plan
=========================

The plan had one review before any design work, by readers given only the requirements and the plan.
Every finding comes with a concrete failing case worked on small SKY130 and SG13G2 ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 1 ns maximum step skips the strike. At tt with q = 1, a 50 fC n+ strike on q dips only to
       1.78 V, against -0.75 V with a step of 200 ps or less. A test against plain ngspice on the same
       deck misses it.
     - high
     - The transient step is held at 10 ps or less over the strike (or the strike is a fine PWL). Every
       run fails when its strike source, integrated over the accepted time points, is more than 2 % off
       Q.
     - tests/test_engine.py runs the 50 fC n+ strike on q through the engine and through plain
       ``ngspice -b`` at a 10 ps step, and the minimum of q must agree within 20 mV. The strike deck
       holds a PWL source with a corner every 10 ps over the strike, and every bench run checks its
       strike charge (lowrad/strike.py, check_charge, tested at 1.9 and 2.1 % off).
   * - 2
     - With RL low, a 50 fC n+ strike on q (storing 1) takes q to -0.77 V, so snb (gate at 0 V) pulls
       xnb from 1.68 V to -0.37 V. nb turns off, qb floats and a read at 500 ns sees qb at 1.08 V. The
       refresh restores the cell, so a test after it counts nothing.
     - high
     - The claim that a strike cannot reach the other inverter is withdrawn. An upset is the stored
       value lost after the next RL-high phase (wrong sign, or a data node outside 10 % of its rail).
       The window before the refresh is the stretch row read_after_strike of its own bench, strike_read.
     - strike_rl_low and strike_read (lowrad/benches/). tests/test_strike_benches.py runs this case:
       the data nodes cross while RL is low, the value is kept after the refresh, the read 10 ns later
       is right but weak, and qb is off its rail when RL rises. The ripple bench repeats every
       strike_rl_low case on a rising and on a falling supply edge, and tests/test_ripple.py checks that
       the strike starts on the chosen edge.
   * - 3
     - Half the critical-charge cases push a node towards the rail it holds and never upset, so
       scipy.optimize.bisect raises ValueError. With maxiter 12 and the default xtol it raises
       RuntimeError in fC, and in coulombs it returns the 100 fC midpoint after one run.
     - high
     - lowrad/search.py runs the top of the range and zero first (no upset at the top is a lower bound,
       never the worst, and an upset at zero is zero). It bisects in fC with xtol equal to the range
       over 4096 and 12 steps.
     - tests/test_search.py: known thresholds over 0 to 200 and 0 to 1000 fC, no upset at either end,
       upset at both ends, a threshold just under and just over the top, unequal least values in both
       orders. tests/test_strike_benches.py compares one bisection with a plain ngspice sweep of the
       same deck in 1 fC steps.
   * - 4
     - SKY130's device wrapper defaults ad, as, pd and ps to 0, so schematic runs have no junctions.
       RATF2's RL-high Qcrit reads 50 fC without them and 72.5 fC with them, and an RL-low strike on xpa
       at fast_hot drives it to 3.09 V unclamped.
     - medium
     - ``lowrad netlist`` renders ad, as, pd and ps of every device from the layout generator's geometry
       in both kits (in SKY130, the diffusion rectangles of layout/sky130/CELL.tcl in --geometry mode).
     - tests/test_netlist.py checks that the rendered junctions equal the generator's and change with a
       width. The test that each storage node's capacitance agrees between schematic and extracted runs
       within 10 % is not written yet and comes with the strike benches.
   * - 5
     - shrunk_switch cannot fail retention. At 100 C the gate nodes drift 1 to 3 mV (SKY130) and 15 mV
       (SG13G2) over the 800 ns RL-low phase, against hundreds of mV of margin. A smaller off switch
       between equal nodes only leaks and injects less, and below 0.42 um SKY130's nfet_01v8 has no
       model (ngspice stops, which is no catch).
     - high
     - One switch is first swept to the kit minimum in the retention bench at every corner in both kits.
       A legal size that fails is planted if one exists, or else faults:shrunk_switch stays pending with
       the sweep as its record. No size without a model is planted, and neither the cell nor the bench
       is weakened to catch it.
     - ``make shrink-sweep`` (lowrad/shrink.py) sizes one switch alone through the sizing file's
       "devices" entry, builds and extracts each width and runs the retention bench at every corner.
       The record is tests/cases/shrunk_switch/. The drift is a figure of the retention bench, and
       tests/test_retention.py compares it with a second simulation (see below). The finding held
       for width: no switch narrowed to the kit minimum fails, on the sizing before the search or
       on the searched one. A third attempt, ``make shrink-length``, makes spb longer instead, and
       from 3 um it fails retention in SKY130. The failure is not leakage: a long spb cannot pull
       xpb to q in the 12 ns between a late write and the fall of RL, and the rising RLB lifts xpb
       over VDD, so pb stays off and qb floats through the RL-low phase. The fault is planted as
       spb at 4 um (tests/faults/sky130/shrunk_switch.patch), which fails at tt and slow_hot. In
       SG13G2 no width down to 0.15 um fails either, and spb fails from 8 um long at every corner,
       which tests/faults/sg13g2/shrunk_switch.patch plants.
   * - 6
     - After a write the gate nodes sit a threshold off their rails and settle slowly (xpa 0.52 V at
       20 ns, 0.41 V at 170 ns). RATF2's RL-high Qcrit is 49.4 fC from an .ic, 36.0 fC from an operating
       point and 20.4 fC at 20 ns after a write, so the ratio to the 6T drops from 2.42 to 1.00.
     - high
     - Every bench, the 6T's included, starts from a real write through the bit lines with RL high.
       RL-high strikes land 1 ns after WL falls, in the phase that wrote the cell.
     - The hold_snm bench also measures the butterfly in transient after a real write. Every strike
       bench starts from two writes through the bit lines. tests/test_strike_benches.py checks that a
       strike 20 ns later never reads a lower critical charge with RL high. A test of the gate levels
       after the write is not written.
   * - 7
     - A write ending 3 ns before RL falls leaves the PMOS-fed gate at 0.88 V (ss, 1.62 V, -40 C), and a
       late RL-low strike on q leaves q at -0.21 V when RL rises, so the outcome depends on which side
       wins.
     - medium
     - The RL-low benches (strike, ripple, retention, double node) write each value twice, early in RL
       high and with WL falling 2 ns before RL falls, and the worse result counts.
     - strike_rl_low, strike_read, strike_margin, ripple, retention and double_node all run both write
       timings (lowrad/benches/strikes.py, rl_low_cases, ripple_cases and double_cases, and
       lowrad/benches/retention.py, cases).
   * - 8
     - Nothing checks the strike source independently. A peak of Q/tf instead of Q/(tf - tr) gives
       34.8 fC for 50 fC with every ratio unchanged, and swapped time constants reverse the current.
     - medium
     - A test integrates the rendered current (50.0 fC within 1 %, peak at 85.4 ps, sign from the
       diffusion kind) and strikes a lone 10 fF capacitor against Q/C. A planted patch to the source
       must fail it.
     - tests/test_strike.py (analytic and ngspice integrals, 85.4 ps peak, 0.181 mA peak worked out on
       paper, the sign of each kind on a lone 10 fF capacitor against Q/C). The own fault
       strike_peak_over_tf (tests/faults/strike_peak_over_tf.patch) must make them fail.
   * - 9
     - The CI budget assumed 0.08 s per strike run, but a run (write, strike, RL-high phase) takes
       0.28 s in SKY130 and 0.76 s in SG13G2. With 9 temperatures per RL-low row and a bisection in the
       binding bench, SG13G2 alone takes 24 to 46 min on 2 cores, and swap_rl_rlb costs four times the
       clean bench.
     - high
     - fast_hot (ff, high VDD, 100 C) replaces the extra temperatures, and the stretch margin has its
       own bench (strike_margin), so a fault re-runs only the 50 fC count. A least figure bisects the
       first case that upsets, then only the cases that upset at the current least. Workers never exceed
       the affinity count.
     - lowrad/engine.py keeps one loaded deck per worker process and caps the workers at the
       affinity count. strike_margin is its own bench and lowrad/search.py searches least first. CI
       timing on 8 and 2 cores is given in each closing note.
   * - 10
     - One sizing trial costs about 330 CPU-s (SKY130) and 670 CPU-s (SG13G2), so 150 trials take 1.7 h
       and 3.5 h on 8 cores and four times that on 2, too long for one issue with layout and sign-off.
     - medium
     - Trials run the cheapest row first (area, fast_cold Qcrit, hold SNM, retention, RL-low strike,
       ripple) and stop at the first miss. The trial count comes from the measured cost, and study,
       layout and re-sizing are separate issues.
     - The sizing study's record of trial cost. Not written yet.
   * - 11
     - The Qcrit ratio binds at fast_cold (1.17 at equal sizes, 70 ns after the write), and a settled
       start reads 1.6 times too high at slow_hot.
     - medium
     - The write-first start of finding 6 removes the settled start. The extraction margin used in
       sizing is set at fast_cold.
     - The qcrit_rl_high bench at all corners, run by signoff on the extracted netlists. The ratio
       binds at fast_cold as found: 0.89 at the first sizes and 1.15 after the pull-ups and PMOS
       switches were widened to 1.02 um (doc/qcrit_sizing_sky130.md), against 1.3. The sizing
       search (doc/sizing_sky130.rst, two studies of 250 trials) found no trial at 1.3 within the
       area goal. Its choice has longer pull-ups and switches, which moves the least ratio to
       fast_hot, 1.252 on the extracted netlists (make signoff on commit 6633dce). The row stays
       pending.
   * - 12
     - Ties in every tile compress the area ratio. A 6T core of 3.5 um² and a RATF2 core of 7.7 um²
       (ratio 2.2, a miss) read 1.89 when each carries 1.2 um² of ties, which passes.
     - medium
     - Until the array signs off tapless tiles with a shared strap, each tile carries its ties as one
       strip identical in both cells, and lowrad reports the tie-free ratio beside the goal.
     - Both tiles now fold their ties into bands they need anyway, so the ties add no area, and
       doc/layout.rst builds each tile's floor from the kit's rule values (both tiles are at their
       floors). The ratio is 1.959 on tile pitch and 1.848 on signoff's figures, which carry the
       overhangs of rails, implant and well (``make signoff`` on commit 43a2d3c). ``lowrad size``
       prints area_ratio and area_ratio_tie_free, which now agree. The locked pending row
       area:tapless_sky130 stays until the array signs off tapless tiles.

No failing case turned up for the hold noise margin, because the threshold drops on the gate nodes
change only the tails of the transfer curves. The area budget itself was not worked through.

Further runs on finding 2
-------------------------

Finding 2 was run again on SKY130 schematic decks with estimated junction areas (inverter N
0.84/0.15 um, other devices 0.42/0.15 um). Each run writes through the bit lines with RL from ideal
sources, strikes q (storing 1) with 50 fC n+ and reads 20 ns later.

=======================================  ==================  ================  ====================
Change                                   xnb 5 ns after the  qb during the     qb during the read
                                         strike (tt)         read (tt)         (ff, 1.98 V, 100 C)
=======================================  ==================  ================  ====================
switch length 0.15 um                    -0.35 V             1.09 V            1.19 V
switch length 1.0 um                     -0.40 V             1.09 V            1.28 V
switch length 2.0 um                     -0.41 V             1.09 V            not run
nb at 2.0/0.5 um, switch length 1.0 um   0.66 V              0.81 V            not run
=======================================  ==================  ================  ====================

A longer switch does not stop the discharge, because the undershoot on q also forward-biases the body of
snb and keeps it well above threshold for most of the pulse. A larger nb stays partly on. A second check
floated the bit lines (precharged on 20 fF) for the read and struck all 16 node, kind and value cases at
random times in a 300 ns RL-low phase at tt. Every read was correct, because the floating node shares
its charge with the bit line, and no case lost its value at the refresh. In 4 cases (n+ strikes on q,
qb, xna and xnb) the read left the floating side outside 10 % of its rail until the refresh. No sizing
holds a gate node against 50 fC, so this window is a stretch row and the binding row judges the value
after the refresh.

Second review
-------------

A later reading of the plan, in which nothing was simulated, raised three more cases.

.. list-table::
   :header-rows: 1

   * - Case
     - What was done
     - Status
   * - No binding row checks that a read leaves the stored value intact. In SG13G2 at tt, just after
       q = 0 is written, a read with RL high, with RL low or across the rise of RL can flip the cell,
       because na holds q against al with only a threshold-dropped gate.
     - The read bench (lowrad/benches/read.py) writes each value through the bit lines with RL high,
       then reads it with RL high, with RL low and with WL rising 1 ns before RL rises, on bit lines
       released 1 ns before WL rises and on bit lines held at VDD through the read. The cell is judged
       just before RL next falls. The rows are read_stability (every corner) and
       read_stability_samples (30 mismatch samples at tt), with read_delay_ratio as a stretch row.
     - Built for SKY130 and met. No read upsets ratf2 at any corner or in any of the 30 samples on the
       extracted netlists. The low data node rises by at most 381 mV at the corners and 502 mV in the
       samples, in both cases across the rise of RL on clamped bit lines. The SG13G2 cell, where the
       case was raised, is not built yet (bitcell_sg13g2:*).
   * - The binding strike benches leave the bit-line levels undefined, and keeping them where the write
       left them hides upsets. At fast_hot with q = 1, qb floats after a strike on q, and blb, still at
       0 V from the write, holds it low.
     - After the write, strike_rl_low, strike_read and strike_margin each run every case once with both
       bit lines at VDD and once with the opposite data, and every run counts. The ripple bench will do
       the same.
     - Built for the three strike benches. The row misses:strike_bitlines stays for the ripple bench.
   * - The DC sweep of hold_snm gives the gate nodes full levels, which they do not have after a write.
     - The hold_snm bench also measures the butterfly in transient after a real write, in the same
       RL-high phase. The figure is the smaller of the DC and transient margins.
     - Built, and the case did not hold for the margin. On the extracted RATF2 (signoff run of the
       first issue, rows hold_snm and hold_snm_corners) the gate nodes do sit off their rails after the
       write (xpb 0.55 V at tt after writing q = 0), but the transient margin reads 1 to 18 mV above
       the DC one at every corner, because nb is still off while xpb is weak and xpb then lags q by
       about 60 mV. The DC margin binds (0.347 VDD at fast_hot). The row holds the smaller of the two.

Retention, ripple, double-node and write benches
------------------------------------------------

These benches were added after the strike benches, and their first runs answer some findings and
raise new cases. Each figure below is from ``make signoff`` on commit e6026c3 on the extracted
netlists unless a test is named.

.. list-table::
   :header-rows: 1

   * - Case
     - What was done
     - Status
   * - Finding 5 gave the gate-node drift as 1 to 3 mV. The retention bench reads 144 to 215 mV over a
       phase, because the RL edges push a PMOS gate node about 0.2 V above VDD and an NMOS one about
       0.2 V below ground, and the node then relaxes back towards its rail. The nodes that hold a
       threshold-dropped level drift 1 to 2 mV.
     - tests/test_retention.py holds the four gate nodes of the fast_hot run with sources at their
       levels 5 ns into the second phase, takes I(V) from a DC sweep and C from an AC run, and
       integrates I(V)/C over the phase. At fast_hot on the schematic netlist it gives 155.4 mV
       against 157.4 mV simulated on xna and -123.9 against -123.9 mV on xpb, and on the held nodes
       I·T/C gives -1.12 against -1.08 mV (xnb) and 1.66 against 1.64 mV (xpa). The test allows 10 %.
     - Drift printed by the retention bench at every corner. No upset at any corner.
   * - At ngspice's default tolerances (reltol 1e-3, abstol 1 pA) a floating gate node integrates its
       pA leakage badly: xnb drifted -8 mV in one phase at fast_hot against -1.1 mV at reltol 1e-5,
       and xna started the phase 64 mV higher.
     - The retention deck runs at reltol 1e-5, abstol 1e-15 A and vntol 1e-9 V, where 1e-6 changes
       the levels by 0.01 mV. The double-node binding case was run at both settings and upsets at the
       same charges.
     - Built.
   * - The strike deck started from the DC operating point with WL low, which settles the cell in
       either state. In the first signoff run, ripple read 64 upsets at slow_hot, all of q = 0 with the
       supply rising: the operating point at VDD - 50 mV had settled q = 1 with xpa at 0.11 V, the first
       write flipped nothing, and the write under test could not flip a settled cell. The first
       shrunk-switch sweep failed the same way.
     - Both data nodes were then started at VDD/2 (.ic), so the first write always flipped a cell that
       had just resolved. That hid the next case, so every strike, read and write deck now starts from
       the operating point with the cell settled holding the value opposite to the one it writes
       first (.nodeset on q and qb), and the ``unwritten`` figure of strike_rl_low and ripple counts
       runs whose value is not there just before the strike.
     - Built for the write deck. With the searched sizing the DC operating point of the strike and
       read decks leaves the nodeset state, so their first write flips a cell that has not settled
       (misses:settled_start); ripple and strike_rl_low still read 0 upsets and 0 unwritten runs at
       every corner on the extracted netlists (make signoff on commit 6633dce).
   * - A settled RATF2 is hard to write. With 1.02 um pull-ups and 0.42 um access devices the first
       write of the write bench, which flips a cell settled by the operating point, took 3.7 ns at tt
       and 9.2 ns at fast_hot, and did not flip the cell at slow_hot. The gate nodes creep towards
       their DC levels through the switches for tens of microseconds, so a bench that holds the cell
       for under 2 us before writing, or starts both data nodes at VDD/2, never sees the miss. A
       strike check that started from the operating point could not write a 1 into the extracted
       cell at slow_hot in 7 of 16 cases.
     - The row write_settled: the write bench writes ratf2 from its settled operating point (RL high,
       bit lines at VDD) both ways and prints write.unwritten, at most 0 at every corner and over 30
       mismatch samples at tt, and write.wl_min_v, the least WL level that still writes the settled
       cell, bisected to 5 mV. The sizing search runs the same write with WL at 0.9 VDD at every
       corner as its first bench, so a trial that needs the full word line to write is infeasible.
       tests/test_write.py renders the earlier sizing and checks that the bench counts it unwritten
       at slow_hot, and that plain ngspice on the deck it wrote agrees; it also checks wl_min_v
       against a plain ngspice sweep of the WL level.
     - Met with the searched sizing (access 0.48/0.18 um, pull-ups 0.78/0.18 um, pull-downs
       1.02/0.15 um): write.unwritten is 0 at every corner and in all 30 samples on the extracted
       netlists (make signoff on commit 6633dce), wl_min_v is 1.435 V at slow_hot (0.886 VDD), and
       the settled write takes 114 ps at tt. The earlier misses:write_after_hold is dropped;
       write_delay stays pending (4.61 at fast_hot).
   * - Two strikes of about 5 fC each on xna and xpb with q = 0 turn off both transistors that hold the
       data nodes (na and pb), so q and qb both float until the refresh, leak towards the bit lines
       and flip. The least total was 9.85 fC at slow_hot with the sizing before the search. With
       the searched sizing the worst pair is q p+ with xna n+ at 10.2 fC, against 50 fC for the
       stretch row.
     - The double-node bench searches every pair least first (1248 cases, about 1400 transients a
       corner) and draws the curve of the worst pair (doc/double_node_sky130.png).
       tests/test_double_node.py finds the RL-high critical charge of xna with all of a pair's charge
       on xna, and again with all of it on the second site of a reversed pair, equal to that of xna
       alone within one step.
     - Listed as stretch:double_node_sky130.
   * - The ripple waveform could be wrong by a factor in swing or period, or land the strike on the
       other edge.
     - tests/test_ripple.py reads v(vdd) from the bench's own run: 100 mV peak to peak within 1 mV,
       10 ns between rising crossings within 0.1 %, the supply at mid-swing and moving in the chosen
       direction at the strike, and RL riding the ripple by 100 mV. The bench also prints the swing
       and period it measured in every run.
     - Built.
   * - qcrit_rl_high struck only before the bit lines returned, in ngspice's default mode. After a
       precharge, fast_cold read 1.24 times the 6T.
     - Engine in the kit's mode, three strike timings, 0.54 um PMOS switches.
     - Met at fast_cold.
