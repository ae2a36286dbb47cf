RATF2 and its rivals in SKY130
==============================

RATF2 is judged against three cells: the one-sided RATF1 (8T), a DICE cell (12T) and our own 6T. All four are drawn under the same SKY130 logic rules (doc/layout.rst), extracted by signoff and measured with the same benches. This page rebuilds the comparison of the reference paper, "Single event multiple upset-tolerant SRAM cell designs for nano-scale CMOS technology" (section 4, Table 1, Table 2 and Figure 10), on the extracted netlists. The paper simulated 65 nm predictive models at 1 V with every device at its least size, and we simulate SKY130 at 1.8 V with sizes of our own, so we expect its trends to carry over and its numbers not to.

The cells
---------

.. csv-table:: Cells and tiles (tiles from ``lowrad floor``, areas from ``make signoff`` on commit 40989bf)
   :header: Cell, Devices, Sizing, Tile (um), Pitch area (um²), signoff area (um²), signoff area over the 6T

   sram6t, 6, "the 6T rule: lengths 0.15 um, access and pull-up 0.42 um, pull-down 0.84 um", 2.340 x 2.675, 6.2595, 7.3507, 1
   ratf2, 10, "the sizing search's choice, trial 146 (doc/sizing_sky130.rst), with 0.54 um PMOS switches and access devices (sizing/sky130/ratf2.json)", 2.520 x 5.180, 13.0536, 14.433, 1.964
   ratf1, 8, "ratf2's sizes for every role", 2.490 x 4.840, 12.0516, 13.390, 1.822
   dice, 12, "the 6T rule", 3.640 x 3.725, 13.5590, 17.421, 2.370

RATF1 is RATF2 without the switches into inverter A, so its inverter A is a plain inverter on qb. DICE has four storage nodes. Each has a pull-up gated by the node before it and a pull-down gated by the node after it, x0 and x2 hold the stored value and x1 and x3 its complement. Every tile is drawn at its floor. DICE's signoff area is its bounding box with the well and the p-tap implant reaching 0.3 um past its side edges, and on pitch it is 2.166 times the 6T.

How each figure is taken
------------------------

.. csv-table::
   :header: Column, Our figure, Bench

   power, "the cell's own supply power averaged over 150 to 190 ns (RL high) and 900 to 990 ns (RL low) of the read deck, weighted 0.2 and 0.8 by the refresh duty; the window starts 115 ns after a write", read
   "leakage, RL high", "the cell's own supply power at the operating point with RL high, WL low and the bit lines at VDD, the larger of the two stored values. The charge that the rl and rlb lines take at every refresh (their port capacitance times VDD squared, once a microsecond) is not in it, and the 6T and dice need none", lowrad.rivals
   area, "signoff's bounding box", signoff
   write, "mean of the writes of 1 and of 0 that flip a settled cell, WL at VDD/2 to the crossing of the two sides (for dice, of every pair across them)", write
   read, "slowest read on released bit lines, WL at VDD/2 to 100 mV apart; the paper takes the mean of 0 and 1", read
   PDP, "power times the mean of the write and read delays, which is how the paper's PDP column follows from its other columns (RATF1: 1.03 x (1.88 + 1.10) / 2 = 1.53)", from the above
   Table 2, "least critical charge of each storage node over its diffusions and both values, with the strike 1 ns after WL falls in the RL-high phase that wrote the cell while the bit lines still hold the written data, searched up to 200 fC", "lowrad.rivals, on the cases of qcrit_rl_high at its held timing"
   Figure 10, "least total charge over every pair of nodes, both values and the splits 1:1, 2:1 and 1:2, then the critical curve of the worst pair at seven splits", "double_node, full form"

Each figure is taken over the own 6T of the same run, so the 6T is simulated again beside each rival. Table 1 is read from ``make signoff`` on commit 40989bf, and Table 2 and Figure 10 were simulated by ``make rivals`` on the extracted netlists of that run, at every corner. Both run the SKY130 models in the kit's mode (ngbehavior=hsa). The worst corner is the one with the greatest ratio in Table 1 and the least in Table 2 and Figure 10.

Results
-------

.. include:: rivals_sky130_tables.rst

.. image:: rivals_sky130.png

The plot is Figure 10 at tt: the charge on each node of the worst pair at the moment the cell upsets, for the seven splits from all charge on the first node to all on the second. An open circle is a split that did not upset up to 1000 fC.

Where we differ from the paper
------------------------------

Power of ratf2 and ratf1 (13.4 and 7.8 times the 6T against 1.13 and 1.03). The window of the read deck starts 115 ns after a write, while the gate nodes are still settling through the switches, and that current dominates a hold power of a fraction of a nanowatt. Their leakage with RL high, from the operating point, is 0.90 (ratf2) and 0.72 (ratf1) times the 6T's at tt, because their longer pull-ups leak less, and 1.75 times for ratf2 at fast_cold. Neither figure holds the charge of the rl and rlb lines, which a RATF cell needs at every refresh and the 6T does not, so neither is the whole hold power. The paper's figure is closer to the leakage.

Power of dice (2.00 against 3.27). DICE holds two 6T-sized inverter pairs, so its leakage is twice the 6T's at every corner. The paper's figure probably includes switching power, which we do not measure.

Area of ratf1 (1.82 against 1.19) and of dice (2.37 against 1.88). The paper's RATF1 has every device at its least size, while ours carries ratf2's devices, which are up to 1.9 times wider than the 6T's. Our dice tile shares its bit-line contacts and end columns, which makes it 2.17 times the 6T on pitch, and signoff's bounding box adds its well overhang.

Write delay of ratf2 (1.72 at tt, 3.52 at fast_hot, against 2.76) and of ratf1 at tt (1.45 against 1.88). A settled RATF cell is flipped through its gate nodes, which the switches pass a threshold short of the rail, and that costs most at fast_hot, where the 6T is quickest. At tt both cells write faster, against the 6T, than the paper's.

Read delay of ratf2 (1.07 against 2.39) and of dice (0.71 against 1.50). Our read is set by the access device and the pull-down it discharges through. ratf2's access devices are 0.54 um wide against 0.42 um in the 6T, and dice discharges each bit line through two access devices in parallel, so its read is faster than the 6T's.

PDP follows power, so it differs for the same reasons.

Table 2: ratf2's data nodes take 3.4 times the 6T's charge at tt, against 1.7 to 1.8 in the paper, because ratf2 was sized for this figure. ratf1's qb takes only 0.56 times the 6T's, against 1.68. With q = 0 its pull-up pb is held on through xpb, which its PMOS switch can pull only to about a threshold above ground, so pb is weakly on and an n+ strike on qb flips the cell with 12.5 fC. The paper does not say which of its nodes X1 and X2 is q, so we set them beside q and qb in that order.

Figure 10: the paper draws the curves without values, so only their shapes can be compared. As there, the refresh cells have curves that run to infinity on both axes, since no single node flips them, and DICE's does the same. Unlike the paper, our RATF2 curve lies inside DICE's, because a strike shared by xna and xpb (q = 0) flips ratf2 with 10.2 fC in total at tt, against 29 fC for DICE's worst pair.

Where RATF2 wins and loses
--------------------------

.. csv-table:: At tt on the extracted netlists, each over the own 6T
   :header: , ratf2, ratf1, dice

   "RL-high critical charge, worst node and timing (qcrit_rl_high)", 3.41, 0.54, "> 8.8 (no upset at 200 fC)"
   "double-node least total (fC)", 10.24, 7.45, 29.10
   "50 fC strikes while RL is low, upsets", 0, 0, 0 (no RL)
   "area (signoff)", 1.96, 1.82, 2.37
   "write delay, settled cell", 1.72, 1.45, 1.34
   "read delay", 1.07, 1.02, 0.71
   "leakage with RL high, without the refresh lines' charge", 0.90, 0.72, 2.00

Against ratf1, ratf2 wins on every soft-error figure: its RL-high critical charge is 6.3 times ratf1's at tt and its worst double-node total is higher, for 8 % more area and a slower write. Against dice, ratf2 is 17 % smaller on signoff's figures and 4 % smaller on pitch. Its leakage with RL high is half of dice's, but holding data in ratf2 also charges the rl and rlb lines at every refresh, which dice does not need and which that figure leaves out, so we make no claim on hold power against dice. It loses on everything else: DICE is not flipped by any single strike up to 200 fC at any time, needs about three times the charge to be flipped by two nodes, and writes and reads faster. Against the 6T, ratf2 takes 3.4 times the critical charge with RL high at tt (1.24 at fast_hot, under the 1.3 that the specification asks) and is not flipped by a 50 fC strike on any node while RL is low, for twice the area and a write 1.7 times slower.

Sign-off rows of the rivals
---------------------------

Every rival row is a stretch row, printed by signoff and gating nothing. Its figures from ``make signoff`` on commit 40989bf (retention at 100 C at every corner). The double-node rows are sign-off's short form, the 1:1 split alone, so they read higher than Figure 10.

.. csv-table::
   :header: Row, tt, slow_hot, fast_cold, fast_hot, Limit

   ratf1_hold_snm, 0.3953, 0.4092, 0.3742, 0.3541, "at least 0.2, met"
   ratf1_qcrit_ratio, 0.5415, 0.7371, 0.4511, 1.0844, "at least 1.3, missed"
   ratf1_seu_rl_low, 0, 0, 0, 0, "at most 0, met"
   ratf1_seu_rl_low_margin (fC), 1000, 1000, 1000, 1000, "at least 100, met"
   ratf1_double_node (fC), 9.62, 8.61, 10.70, 11.68, "at least 50, missed"
   ratf1_write_delay, 1.683, 1.840, 1.592, 2.241, "at most 1.5, missed"
   ratf1_write_settled, 0, 0, 0, 0, "at most 0, met"
   ratf1_read_delay_ratio, 1.019, 1.014, 1.016, 0.9950, "at most 1.5, met"
   ratf1_read_stability, 0, 0, 0, 0, "at most 0, met"
   ratf1_retention, 0, 0, 0, 0, "at most 0, met"
   dice_hold_snm, 0.3921, 0.4044, 0.3728, 0.3472, "at least 0.2, met"
   dice_qcrit_ratio, 8.885, 11.94, 6.596, 6.311, "at least 1.3, met (no upset at 200 fC, so each is a bound)"
   dice_seu_rl_low, 0, 0, 0, 0, "at most 0, met"
   dice_seu_rl_low_margin (fC), 1000, 1000, 1000, 1000, "at least 100, met"
   dice_double_node (fC), 34.47, 23.51, 50.23, 52.16, "at least 50, missed at tt and slow_hot"
   dice_write_delay, 1.338, 1.366, 1.330, 1.340, "at most 1.5, met"
   dice_write_settled, 0, 0, 0, 0, "at most 0, met"
   dice_read_delay_ratio, 0.7124, 0.7205, 0.6977, 0.6610, "at most 1.5, met"
   dice_read_stability, 0, 0, 0, 0, "at most 0, met"

The misses are listed in signoff/pending under rivals:ratf1_sky130 and rivals:dice_sky130. dice has no RL, so its RL-low rows strike it once, 1 ns after its write, and it has no retention row.

Hand checks
-----------

DICE's single-node critical charge is checked against plain ngspice (tests/test_rivals.py). The qcrit_rl_high deck that the bench writes for dice is run with a charge of 100 and of 400 fC on x0 (n+, storing 1), either side of the search top, and every node ends on its rail, as the bench found. The power column is checked against the supply current of a plain operating point times VDD (tests/test_read.py, at tt on the committed rendering). dice agrees within 5 %. ratf1, like ratf2, reads more than twice its leakage with RL high, because its gate nodes are still settling when the window starts, which is why Table 1 gives both.

Not done
--------

The rivals are sized by rule and never searched, so ratf1 carries sizes chosen for ratf2. We did not measure switching power, which the paper's power column likely includes. The rival rows run without mismatch samples.
