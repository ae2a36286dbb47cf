SG13G2 bitcell tiles
====================

The SG13G2 tiles are drawn by KLayout Python generators (layout/sg13g2/sram6t.py and ratf2.py, with the shared helpers in common.py) from the sizing file of the cell. They follow the logic rules of the SG13G2 Layout Rules (section 5), with no SRAM rule and no kit cell, and draw plain shapes on the kit's layers. As in SKY130, every tile abuts its own mirror image on all four sides, so array.py builds an array by mirroring columns in x and rows in y. The vss rail runs along the bottom edge and the vdd rail along the top, both on Metal1, at the least Metal1 width and centred on the edge. The bit lines are Metal2 lines over the full height, and the word line (in ratf2 also rl and rlb) is a Metal1 track across the full width.

SG13G2 has no local interconnect, so every route goes on poly, Metal1 or Metal2. We keep Metal1 for the tracks and for short routes in the bands between them, and use Metal2 where a route has to cross a track. The supplies do not need Metal1 inside the tile at all. The vss column of the nfet row carries no contact: its diffusion runs out of the row as a stem 0.15 um wide, turns p+ under the pSD edge and ends in the p-tap under the vss rail. In the same way the vdd column of the pfet row runs up to the n-tap under the vdd rail. The abutted n+ and p+ diffusion joins the source to its tap through the silicide (pSD.e and pSD.f), so the bands above and below the rows are free for Metal1 across the whole width.

Transistors sit in diffusion rows with vertical gates, and the rows of a tile share the gate positions, each taking the longest gate at its position. Every contact sits in a square of diffusion 0.3 um wide (Cnt.c on each side of the cut) at the base of its row. A device narrower than that square keeps Gat.d between its gate and the square, so a column next to a narrow gate is 0.03 um wider than one next to a wide gate. The stem columns have no contact and are Gat.d, the stem and Gat.d wide.

.. csv-table:: Rows
   :header: Row, sram6t, ratf2

   nfet row, bl al q na vss nb qb ar blb, bl al q na vss nb qb ar blb
   pfet row, q pa vdd pb qb, xpb spb q pa vdd pb qb spa xpa
   nfet switch rows, (none), xnb snb q and qb sna xna

In sram6t the na and pa gates, and the nb and pb gates, run through from row to row. The word line is contacted under the access gates, in the band between the vss rail and the nfet row, where the track passes over the vss stem. Between the rows a Metal1 jog takes q from its column to a contact on the nb/pb gate, and qb runs up right of the jog. Above the pfet row a second jog takes qb over the vdd stem to a contact on the na/pa gate. That contact moves left until its poly pad keeps Gat.d from the n-tap's diffusion and its cut keeps Cnt.e from the stem. Each bit-line contact is strapped up into the gap between the rows to its via, because a square pad around the contact, large enough for Metal1's least area (M1.d), would come nearer than M1.b to the word-line track under the row.

In ratf2 no gate runs through, because each inverter has its own gate nodes. From the bottom, the rl track sits under the nfet switch rows and takes a contact under each switch gate. Above the switches come two Metal1 levels, the xnb route from the left switch to a contact on the nb gate and the xna route from the right switch to one on the na gate. Then come the nfet row, the word-line track with its contacts over the access gates, the rlb track with its contacts under the pfet switch gates, the pfet row, and two levels for the xpb and xpa routes to contacts on the pb and pa gates. The word-line and rlb contacts sit at the same gate positions, so their poly pads keep Gat.b from each other in y, which makes the gap between the rows 0.14 um taller than the two tracks alone need. q and qb cross the routes and tracks on Metal2, from the switch rows to the pfet row, with a via in each row. Each via stands on a Metal1 block that fills the band between its Metal1 neighbours and is wide enough to hold M1.d alone. The bit-line blocks lean to the tile's edges and the q and qb blocks to the middle, and where the columns are close the band between the xna route and the word-line track grows until the blocks keep M1.b. The inverter gate contacts move out from the stems until their cuts keep Cnt.e, as in sram6t.

Every port is labelled on its metal with a pin shape and a text, and the storage nodes carry texts on Metal1 (q and qb, and in ratf2 also xna, xnb, xpa and xpb), so that the extracted netlist keeps their names.

Ties
----

Each tile carries its own ties, and they add no area, because they sit at the ends of the supply stems under the rails. The p-tap is centred on the bottom edge at the vss column and the n-tap on the top edge at the vdd column, so that each is its own mirror image and merges with the next tile's. The pSD edge on the vss stem lies pSD.j under the nfet row's gates, and in ratf2 also pSD.d under the switch rows, which the stem passes between. The pSD edge on the vdd stem lies pSD.i over the pfet row's gates. Each p-tap's pSD is as wide as pSD.k needs for the length of stem it covers.

The n-well and the pfet row's pSD run across the tile, and in ratf2 they reach past the side edges far enough that NW.c and pSD.c hold in a lone tile, while the pfet row stays at the half diffusion space from the edges. The n-well also reaches NW.e past the n-tap over the top edge. Mirrored tiles share both.

Floors
------

The floor of a tile is the hand calculation below: the rule values along the cut line that sets the width and along the one that sets the height, for the arrangement described above. The ties sit under the rails and need no entry. Values are the kit's rule values in um, and a size entry takes its value from the sizing file. A count of 0.5 is half of a space or rail shared with the next tile.

.. csv-table:: Rules
   :header: Rule, Meaning, Value (um)

   Act.a, width of Activ, 0.15
   Act.b, spacing of Activ, 0.21
   Gat.b, spacing of GatPoly, 0.18
   Gat.d, spacing of GatPoly to Activ, 0.07
   Cnt.a, width of Cont, 0.16
   Cnt.c, enclosure of Cont by Activ, 0.07
   Cnt.d, enclosure of Cont by GatPoly, 0.07
   Cnt.e, spacing of Cont on GatPoly to Activ, 0.14
   Cnt.f, spacing of Cont on Activ to GatPoly, 0.11
   NW.c, enclosure of P+Activ by NWell, 0.31
   NW.d, spacing of NWell to N+Activ, 0.31
   M1.a, width of Metal1, 0.16
   M1.b, spacing of Metal1, 0.18

The width of sram6t is set by the nfet row, its height by a cut through the word-line track, both rows and the qb jog.

.. csv-table:: sram6t floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, Act.b, diffusion to the next tile's at both edges, 0.21, 1
   width, Cnt.c, "diffusion beyond the bl and blb contacts, and the contact squares either side of the access gates", 0.07, 6
   width, Cnt.a, "bl, q, qb and blb contacts", 0.16, 4
   width, Gat.d, "access gates to the contact squares, and the na and nb gate ends to the vss stem", 0.07, 6
   width, Cnt.f, q and qb contacts to the pull-down gates, 0.11, 2
   width, Act.a, vss stem, 0.15, 1
   width, size l_access, al and ar gates, 0.13, 2
   width, size l_inv_n, "na and nb gates (no longer than pa and pb)", 0.13, 2
   height, M1.a, half the vss rail, 0.16, 0.5
   height, M1.b, vss rail to the word-line track, 0.18, 1
   height, Cnt.a, word-line contacts under their track, 0.16, 1
   height, Cnt.e, word-line contacts to the nfet row, 0.14, 1
   height, size w_inv_n, nfet row (pull-down width), 0.3, 1
   height, NW.d, nfet row to the n-well, 0.31, 1
   height, NW.c, n-well to the pfet row, 0.31, 1
   height, Cnt.c, pfet contacts' diffusion beyond their cuts, 0.07, 2
   height, Cnt.a, pfet contacts, 0.16, 1
   height, Cnt.e, pfet row to the qb contact on the na/pa gate, 0.14, 1
   height, Cnt.a, qb contact under its jog, 0.16, 1
   height, M1.b, qb jog to the vdd rail, 0.18, 1
   height, M1.a, half the vdd rail, 0.16, 0.5

The width of ratf2 is set by its pfet row. Its gates are the longest at every position, spb and spa at positions 1 and 4 as long as the nfet switches under them (0.155 um) and pa and pb at 2 and 3, and none of its devices is narrower than the contact square, so every contact keeps Cnt.f from the gates beside it. The nfet row and the switch rows need no wider columns, because their devices are no narrower than the square either and their gates are no longer. The height of ratf2 is a cut through the rl track, the left switch row, both nfet gate routes, the nfet row, the word-line and rlb contacts, the pfet row and both pfet gate routes. The pull-downs set the height of the nfet row and the pull-ups that of the pfet row. The nfet switches are 0.3 um wide, as wide as the contact square, so the switch rows come out the same whether we count the device or the square.

.. csv-table:: ratf2 floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, Act.b, diffusion to the next tile's at both edges, 0.21, 1
   width, Cnt.c, diffusion beyond the xpb and xpa contacts, 0.07, 2
   width, Cnt.a, "xpb, q, qb and xpa contacts", 0.16, 4
   width, Cnt.f, every contact to the gates beside it, 0.11, 6
   width, Gat.d, pa and pb gate ends to the vdd stem, 0.07, 2
   width, Act.a, vdd stem, 0.15, 1
   width, size l_sw_p, "spb and spa gates (positions 1 and 4, as long as sna and snb)", 0.155, 2
   width, size l_inv_p, "pa and pb gates (the longest at positions 2 and 3)", 0.155, 2
   height, M1.a, half the vss rail, 0.16, 0.5
   height, M1.b, vss rail to the rl track, 0.18, 1
   height, Cnt.a, rl contacts under their track, 0.16, 1
   height, Cnt.e, rl contacts to the switch rows, 0.14, 1
   height, size w_sw_n, switch rows (nfet switch width), 0.3, 1
   height, Cnt.e, switch rows to the xnb contact, 0.14, 1
   height, Cnt.a, xnb contact under its route, 0.16, 1
   height, M1.b, xnb route to the xna route, 0.18, 1
   height, Cnt.a, xna contact under its route, 0.16, 1
   height, Cnt.e, xna contact to the nfet row, 0.14, 1
   height, size w_inv_n, nfet row (pull-down width), 0.5, 1
   height, Cnt.e, nfet row to the word-line contacts, 0.14, 1
   height, Cnt.a, word-line contacts, 0.16, 1
   height, Cnt.d, poly over the word-line contacts, 0.07, 1
   height, Gat.b, word-line pads to the rlb pads, 0.18, 1
   height, Cnt.d, poly under the rlb contacts, 0.07, 1
   height, Cnt.a, rlb contacts, 0.16, 1
   height, Cnt.e, rlb contacts to the pfet row, 0.14, 1
   height, size w_inv_p, "pfet row (pull-up width, its widest pfet)", 0.45, 1
   height, Cnt.e, pfet row to the xpb contact, 0.14, 1
   height, Cnt.a, xpb contact under its route, 0.16, 1
   height, M1.b, xpb route to the xpa route, 0.18, 1
   height, Cnt.a, xpa contact under its route, 0.16, 1
   height, M1.b, xpa route to the vdd rail, 0.18, 1
   height, M1.a, half the vdd rail, 0.16, 0.5

Both tables hold for the committed sizing. Another sizing can bind on other sizes or rules, and then the table must be written again. For one, a pull-down narrower than the contact square adds Gat.d and Cnt.c beside its gate in place of Cnt.f, so a pull-down that grows to 0.3 um makes the tile 0.06 um narrower. `python -m lowrad floor --kit sg13g2` sums the tables, checks every value against the Rules table and the sizing file, and prints them beside the drawn tiles.

Drawn tiles
-----------

Both tiles are drawn at their floors. The pitch is what a tile takes in an array. signoff's area figure is the bounding box of everything drawn, which adds the n-well's reach past the n-tap over the top edge (0.39 um), the p-tap's diffusion and pSD under the bottom edge (0.18 um) and, in ratf2, the n-well's reach past the side edges (0.205 um on each side). For example, sram6t gives 2.58 x (2.34 + 0.57) = 7.5078 um².

.. csv-table:: Tiles, floor and pitch from ``python -m lowrad floor --kit sg13g2`` on the committed sizing, signoff area from ``.ci/run`` on commit 590df9e
   :header: Tile, Floor (um), Pitch (um), Pitch area (um²), Added by ties (um²), Excess over floor, signoff area (um²)

   sram6t, 2.580 x 2.340, 2.580 x 2.340, 6.0372, 0, 0 %, 7.508
   ratf2, 2.560 x 4.410, 2.560 x 4.410, 11.2896, 0, 0 %, 14.791
   sram6t_2x2, , 5.160 x 4.680, 24.149, 0, , 26.006
   ratf2_2x2, , 5.120 x 8.820, 45.158, 0, , 50.765

An array's pitch is twice its tile's in each direction.

The area ratio of ratf2 to sram6t is 1.870 on pitch and 1.970 on signoff's figures, which the goals check takes, against the goal of at most 2.0. The extracted wiring capacitance is 6.71 fF in ratf2 and 2.61 fF in sram6t.

The ratf2 sizes are set by a stated rule rather than a search, and the generators take any legal sizes (0.15 um least width, 0.13 um least length, 5 nm grid). The size sets in tests/cases/layout_sg13g2/ (every device at the kit's least sizes, wider and longer devices, every nfet as wide as its contact square, and switches sized apart from their twins) give other tiles, and signoff's drc, lvs and pex checks pass them and their arrays as well, with each set's tiles built and rendered in place of the committed ones.
