SG13G2 sizing of ratf2
======================

The SG13G2 ratf2 was sized by a stated rule, not by the sizing search. The search (``lowrad size ratf2 --kit sg13g2``) needs the SG13G2 tiles for its area and a first extraction for its wiring records, and both arrived in the same issue as the sizing, so it stays the follow-up. sram6t takes the 6T rule: all lengths at the kit minimum (0.13 um), access and pull-up at the least width with a model (0.15 um), pull-down at twice the access width.

The rule starts from the SKY130 search's choice scaled by the kit minimums (widths by 0.15/0.42, lengths by 0.13/0.15, on the 5 nm grid). That point (A below) misses the critical-charge ratio at fast_cold and fast_hot, where the weakest case is an n+ strike on a gate node (xna or xnb). The strike pulls the gate node below ground, the NMOS switch then draws the opposite data node down, and the pull-up of that node is what holds it. So the pull-up width sets the ratio, and it also sets the write, because the access device must overcome the same pull-up. The pull-ups were widened until the ratio read 1.5 or more at both fast corners, the access devices were widened and cut to the least length until the settled cell is written at slow_hot, and the pull-downs were widened for read stability, within the area goal.

The points were run on schematic netlists rendered by ``lowrad.netlist.render`` with estimated junctions (ad = as = 0.3 um x W, pd = ps = 2 (W + 0.3 um)) and no wiring, against the sram6t rendered the same way, with ``lowrad bench qcrit-rl-high``, ``write`` and ``read --kit sg13g2 --corner C`` on commits cc32c80 to 82a4328. The rendering script was not committed. Each point changes the listed sizes from A (W/L in um: pull-down 0.365/0.13, pull-up 0.28/0.155, NMOS switch 0.17/0.155, PMOS switch 0.32/0.18, access 0.17/0.155).

.. csv-table:: Points tried (ratio is qcrit_rl_high.ratio_to_6t; write at slow_hot)
   :header: Point, Change from A, fast_cold ratio, fast_hot ratio, slow_hot unwritten, slow_hot wl_min_v (V)

   A, none, 0.988, 1.189, 0, 0.971
   B, NMOS switch W 0.30, 1.040, 1.242, not run, not run
   C, pull-down W 0.50, 1.041, 1.237, not run, not run
   D, pull-down L 0.18, 0.992, 1.202, not run, not run
   E, PMOS switch W 0.50, 0.958, 1.189, not run, not run
   F, NMOS switch L 0.13, 0.979, 1.181, not run, not run
   G, pull-up W 0.20, 0.800, 0.957, not run, not run
   H, pull-up W 0.40, 1.307, 1.552, not run, not run
   I, pull-up W 0.50, 1.582, 1.844, 4, 1.205
   J, "pull-up W 0.50, NMOS switch W 0.30, pull-down W 0.50", 1.700, 1.962, not run, not run
   K, "pull-up W 0.60, pull-down W 0.50, access W 0.25", 1.936, 2.219, not run, not run
   L, "pull-up W 0.40, access W 0.25, pull-down W 0.50", 1.377, 1.616, 0, 1.033
   M, "pull-up W 0.50, access W 0.30, pull-down W 0.60", 1.707, 1.967, 0, 1.072
   N, "pull-up W 0.45, access 0.30/0.13, pull-down W 0.60", 1.566, 1.815, 0, 1.042
   O, "pull-up W 0.40, access 0.20/0.13, pull-down W 0.45", 1.348, 1.590, 0, 1.075
   Q, "pull-up W 0.40, access 0.25/0.13, pull-down W 0.50, NMOS switch W 0.30", 1.432, 1.674, 0, 1.036
   R, "pull-up W 0.45, access 0.30/0.13, pull-down W 0.60, NMOS switch W 0.30", 1.624, 1.872, 0, 1.039
   S, "pull-up W 0.45, access 0.30/0.13, pull-down W 0.45, NMOS switch W 0.30", 1.557, 1.816, 0, 1.030
   T, "pull-up W 0.45, access 0.30/0.13, pull-down W 0.50, NMOS switch W 0.30", 1.579, 1.836, 0, 1.033
   V, "as T, and PMOS switch L 0.155", 1.569, 1.831, 0, 1.033

V was chosen. It is T with the PMOS switches cut from 0.18 to 0.155 um long, which makes the tile 0.05 um narrower: T's own lone-tile bounding box, with the n-well 0.205 um past each side edge, reads 2.003 of sram6t, just over the goal. Of the points at 1.5 or more, R and N are over the area goal on signoff's measure (an estimated 2.04 and 2.06 of sram6t from the generators' tile sizes and the lone-tile well and implant overhangs), and S reads more slowly than the goal of the read delay row at slow_hot (1.545 against 1.373 for T and V). V read without upset at all four corners, with a read disturbance of 248 to 299 mV. Its settled write takes the least word-line level of 1.033 V at slow_hot, 0.957 VDD, so it does not hold the search's margin (a write with WL at 0.9 VDD). The binding row writes with WL at VDD, which V meets, but the margin that the search keeps is not there.

Widening the pull-up is the strongest lever on the ratio in this kit, against SKY130 where the switch lengths moved it most. The write delay is the price: a settled ratf2 takes 24 times as long as sram6t to write at slow_hot on these netlists, because the access device only just overcomes the wide pull-up.
