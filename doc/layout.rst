SKY130 bitcell tiles
====================

The tiles are drawn by Magic Tcl generators (layout/sky130/ratf2.tcl, sram6t.tcl and the rivals ratf1.tcl and dice.tcl, with the shared helpers in common.tcl) from the sizing file of the cell. They are drawn under the logic rules of the SKY130 periphery rule table, with no SRAM rule and no kit cell. Every tile abuts its own mirror image on all four sides, so an array is built by mirroring columns in x and rows in y. The vss rail runs along the bottom edge and the vdd rail along the top, both on metal1 and centred on the edge. The bit lines are metal2 lines over the full height, and the word line (in ratf2 and ratf1 also rl and rlb) is a metal1 track across the full width.

Transistors sit in diffusion rows with vertical poly gates. A row is a chain of contact columns and gates that share diffusion wherever the circuit allows it, and ratf2, ratf1 and sram6t use the same five contact columns:

.. csv-table:: Rows
   :header: Row, sram6t, ratf2, ratf1

   nfet row, bl al q na vss nb qb ar blb, bl al q na vss nb qb ar blb, bl al q na vss nb qb ar blb
   pfet row, q pa vdd pb qb, xpb spb q pa vdd pb qb spa xpa, xpb spb q pa vdd pb qb
   nfet switch rows, (none), xnb snb q and qb sna xna, xnb snb q

Where an access device shares a column with a wider pull-down (0.42 and 0.84 um in sram6t, 0.48 and 1.02 um in ratf2), the wide diffusion runs 0.25 um past the pull-down gate before it steps down, so those columns are 0.05 um wider than a plain contacted pitch. The gates that leave a row are contacted in bands of their own, one level per gate net, and li takes each contact to its column.

In sram6t the na and pa gates, and the nb and pb gates, run through from row to row. The q contact on the nb gate sits under the nfet row and the qb contact of the na gate sits over the pfet row, where the pa gate bends over the top of the row to a contact beside it. These contacts cannot go between the rows, because the q and qb li straps pass there 0.07 um from where a contact on either gate line would sit. The word line is contacted over the bit-line columns just above the access devices, inside the height of the nfet row.

In ratf2 the nfet gates are contacted under the nfet row and the pfet gates over the pfet row, two levels each, because each route crosses the other. q and qb come up from the switch rows on metal1, over the li of the gate routes. The word line and rlb are contacted over the bit-line columns between the rows, the rlb contacts a poly space above the word-line ones. rl is a poly stub under each nfet switch, contacted under the switch's outer contact and taken up on li to the rl track. vss comes down the middle on metal1, then on li under the rl track to the bottom edge, so the rl track only has to keep the metal1 space from the vss rail. The switch contacts sit at the top of their rows, as near the edge as licon.5c allows, so that their li and the q and qb metal1 clear the rl strap and track without raising the rows. Contacts over the end columns move inwards where their poly pads would come nearer than the poly space to the next tile's.

ratf1 is ratf2 without the switches into inverter A, and it keeps the left half of ratf2's arrangement as it is: the spb switch at the left end of the pfet row, the snb switch row under the nfet row with its rl stub, the word-line and rlb contacts over the left bit-line column, and the xnb and xpb routes. The na and pa gates take qb directly, so they run through from row to row as in sram6t. Their contact sits under the nfet row on the level that xna takes in ratf2, and li takes it to the qb column. The pfet row then needs one gate route above it instead of two, and nothing is drawn right of the pfet row or under the right half of the nfet row except vss and the ties. The pfet row is still as tall as the spb switch (0.9 um), and the tile is one contacted level (0.34 um) lower and 0.03 um narrower than ratf2, because the right end position now holds only the 0.18 um access gate.

We tried one rlb poly line between the rows, joining the spb and spa gates with a single contact over the vss column. It has to pass under the ends of the pa and pb gates, and poly.8 with poly.2 then pushes the pfet row up by more than the second contact level costs, so it was dropped.

The dice tile has one nfet row of nine contact columns and a pfet row in three pieces over it. x0 and x2 share the bl contact, x1 and x3 the blb contact, and vss sits in the middle and at both ends.

.. csv-table:: dice rows
   :header: Row, Columns

   nfet row, vss n0 x0 a0 bl a2 x2 n2 vss n1 x1 a1 blb a3 x3 n3 vss
   pfet row, vdd p2 x2 and x0 p0 vdd p3 x3 and x1 p1 vdd

Each pull-up sits over the pull-down with the same gate, so all four inverter gates run through from row to row as in sram6t. In the dual interlocked cell the pull-up and the pull-down of a node never share a gate, so the pfet over the pull-down of x0 drives x2 and the one over the pull-down of x1 drives x3, and the other way round. So x0 crosses x2, and x1 crosses x3, between the rows. x0 and x1 cross on li just under the pfet row, x2 and x3 on metal1 below them, just above the word-line track. The gates of x1 and x3 are contacted under the nfet row and those of x0 and x2 over the pfet row, two levels each, and li takes every contact to its node's column. The word line is contacted once over each bit line, where one poly pad joins the access gates either side. The pfet contacts sit at the top of their row, as near the edge as licon.5c allows, which lowers the row under the crossings and costs nothing above it, where the psdm spacing of the gate contacts binds.

The end columns (vss in the nfet row, vdd in the pfet row) are centred on the left and right edges and shared with the next tiles, which saves 0.52 um of width against the half diffusion space at each edge. Gate contacts next to an edge move inwards until their pads keep the li and poly spaces to the next tile's. Note that x0 and x2, which hold the same value, lie either side of the shared bl contact about 0.9 um apart, and x1 and x3 likewise around blb. Moving them apart would cost a second contact column for each bit line, and the floor sets this tile, not the spacing that hardening would want.

Ties
----

Each tile carries its own ties, folded into bands that the tile needs anyway, so the ties add no area to any tile. The p-tap sits in the band under the rows, with its licon and mcon centred on the bottom edge, so that they are their own mirror image and merge with the next tile's. In sram6t it is right of the q contact, in ratf2 under the vss column between the switch rows, where the rl poly is cut into a stub under each switch. ratf1 has it under the vss column too, right of its one switch row. The n-tap of ratf2 sits on the upper level of its pfet gate routes, right of the xpb contact. The n-tap of sram6t sits beside the end of the pfet row, one licon wide and difftap.3 from it, high enough that its nsdm keeps n/psd.2 from the nfet row's. ratf1 places its n-tap in the same way, over the blb column where ratf2 has the spa switch.

In dice the p-tap sits on the bottom right corner, under the end vss column, and the n-tap on the left edge, difftap.3 over the end vdd column. Both are centred on the edges, so that they are their own mirror images, and li takes the end columns straight to them. The n-tap lies long in y, so that it keeps clear of the end gate.

The n-well reaches 0.045 um past the left and right edges and runs on under the vdd rail's overhang at the top. The pfet row of ratf2 and the n-taps of sram6t and ratf1 then keep difftap.8 and difftap.10 inside the well in a lone tile, while the tiles stay at the half diffusion space from their edges. Mirrored tiles share the well. In dice the end pfet diffusion runs 0.125 um past the side edges into the next tile, so its well reaches 0.305 um past them to keep difftap.8 in a lone tile.

Floors
------

The floor of a tile is the hand calculation below: the rule values along the cut line that sets the width and along the one that sets the height, for the arrangement described above. The ties are folded in and need no entry. The floor is not a bound over every arrangement. In ratf2, for one, the rlb contacts sit on a level of their own above the word-line contacts, which makes the gap between the rows 0.135 um taller than the well spacing needs. Values are the kit's rule values in um. A size entry takes its value from the sizing file. grid is the 5 nm that keeps a stepped contact centred on the grid. A count of 0.5 is half of a space shared with the next tile, or half of a device width where a contact is centred in its row.

.. csv-table:: Rules
   :header: Rule, Meaning, Value (um)

   difftap.3, "spacing of diff to diff, tap to tap", 0.27
   difftap.8, enclosure of p+ diffusion by n-well, 0.18
   difftap.9, spacing of n+ diffusion to n-well, 0.34
   difftap.10, enclosure of n+ tap by n-well, 0.18
   poly.1a, width of poly, 0.15
   poly.2, spacing of poly to poly, 0.21
   poly.4, spacing of poly on field to diff, 0.075
   poly.7, extension of diff beyond poly, 0.25
   licon.1, width of licon, 0.17
   licon.5a, enclosure of licon by diff, 0.04
   licon.5c, enclosure of licon by diff on one of two adjacent sides, 0.06
   licon.8, enclosure of poly licon by poly, 0.05
   licon.9, spacing of poly licon to psdm, 0.11
   licon.11, spacing of licon on diff to poly on diff, 0.055
   licon.14, spacing of poly licon to diff or tap, 0.19
   n/psd.5a, enclosure of diff by psdm, 0.125
   li.1, width of li, 0.17
   li.3, spacing of li to li, 0.17
   li.5, enclosure of licon by li on one of two adjacent sides, 0.08
   ct.1, width of mcon, 0.17
   m1.2, spacing of metal1 to metal1, 0.14
   m1.4, enclosure of mcon by metal1, 0.03

The width of sram6t is set by the nfet row, its height by a cut through the q contact, both rows and the qb route.

.. csv-table:: sram6t floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, difftap.3, diffusion to the next tile's at both edges, 0.27, 1
   width, licon.5a, diffusion beyond the bl and blb contacts, 0.04, 2
   width, licon.1, "bl, vss and blb contacts", 0.17, 3
   width, licon.11, "contact to gate at bl, vss and blb", 0.055, 4
   width, poly.1a, "al, na, nb and ar gates", 0.15, 4
   width, poly.7, pull-down drain past its gate before the step to the access width, 0.25, 2
   width, poly.4, access gate end to the pull-down drain, 0.075, 2
   width, grid, stepped q and qb contacts, 0.005, 2
   height, poly.2, q contact pad to the next tile's, 0.21, 0.5
   height, licon.8, poly under the q contact, 0.05, 1
   height, licon.1, q contact on the nb gate, 0.17, 1
   height, licon.14, q contact to the nfet row, 0.19, 1
   height, size w_inv_n, nfet row (pull-down width), 0.84, 1
   height, difftap.9, nfet row to the n-well, 0.34, 1
   height, difftap.8, n-well to the pfet row, 0.18, 1
   height, size w_inv_p, pfet row to its contact centres, 0.42, 0.5
   height, licon.1, pfet contact above its centre, 0.17, 0.5
   height, li.5, li over the pfet contact, 0.08, 1
   height, li.3, to the qb route, 0.17, 1
   height, li.1, qb route, 0.17, 1
   height, li.3, qb route to the next tile's, 0.17, 0.5

The width of ratf2 is set by its rows exactly as in sram6t. Its height is a cut through an rl contact under a switch, both nfet gate routes, the nfet row, the word-line and rlb contacts, the pfet row and both pfet gate routes.

.. csv-table:: ratf2 floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, difftap.3, diffusion to the next tile's at both edges, 0.27, 1
   width, licon.5a, diffusion beyond the end contacts, 0.04, 2
   width, licon.1, "end and vss contacts", 0.17, 3
   width, licon.11, "contact to gate at the ends and at vss", 0.055, 4
   width, size l_sw_p, pfet switch gates (the longest gates at the end positions), 0.21, 2
   width, size l_inv_p, pull-up gates (the longest gates at the middle positions), 0.18, 2
   width, poly.7, pull-down drain past its gate before the step to the access width, 0.25, 2
   width, poly.4, access gate end to the pull-down drain, 0.075, 2
   width, grid, stepped q and qb contacts, 0.005, 2
   height, poly.2, rl contact pad to the next tile's, 0.21, 0.5
   height, licon.8, poly under the rl contact, 0.05, 1
   height, licon.1, rl contact, 0.17, 1
   height, licon.14, rl contact to the switch row, 0.19, 1
   height, size w_sw_n, nfet switch row, 0.48, 1
   height, licon.14, switch row to the xnb contact, 0.19, 1
   height, licon.1, xnb contact, 0.17, 1
   height, li.3, xnb route to the xna route, 0.17, 1
   height, licon.1, xna contact, 0.17, 1
   height, licon.14, xna contact to the nfet row, 0.19, 1
   height, size w_access, access devices at the foot of the nfet row, 0.54, 1
   height, licon.14, access diffusion to the word-line contact, 0.19, 1
   height, licon.1, word-line contact, 0.17, 1
   height, licon.8, poly over the word-line contact, 0.05, 1
   height, poly.2, word-line pad to the rlb pad, 0.21, 1
   height, licon.8, poly under the rlb contact, 0.05, 1
   height, licon.1, rlb contact, 0.17, 1
   height, licon.9, rlb contact to the pfet row's psdm, 0.11, 1
   height, n/psd.5a, psdm beyond the pfet row, 0.125, 1
   height, size w_inv_p, pfet row (the pull-up width and its widest pfet), 0.78, 1
   height, n/psd.5a, psdm beyond the pfet row, 0.125, 1
   height, licon.9, pfet row's psdm to the xpa contact, 0.11, 1
   height, licon.1, xpa contact, 0.17, 1
   height, li.3, xpa route to the xpb route, 0.17, 1
   height, licon.1, xpb contact, 0.17, 1
   height, licon.8, poly over the xpb contact, 0.05, 1
   height, poly.2, xpb pad to the next tile's, 0.21, 0.5

The pfet row of ratf2 is as wide as its widest pfet, the 0.78 um pull-ups in the committed sizing, and each gate position of the tile takes the longest gate of its rows, so the table names the sizes that bind. Another sizing can bind on other sizes, and then the table must be written again. `python -m lowrad floor` sums the floor tables, checks every value against the Rules table and the sizing file, and prints them beside the drawn tiles.

The width of ratf1 is set by the nfet row as in ratf2, except that the right end position holds only the access gate. Its height is the cut of ratf2 with the xpa route taken out: an rl contact under the switch, the xnb and qb routes, the nfet row, the word-line and rlb contacts, the pfet row and the xpb route. As in ratf2, the table holds for the committed sizing, where the 0.78 um pull-up sets the height of the pfet row.

.. csv-table:: ratf1 floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, difftap.3, diffusion to the next tile's at both edges, 0.27, 1
   width, licon.5a, diffusion beyond the end contacts, 0.04, 2
   width, licon.1, "end and vss contacts", 0.17, 3
   width, licon.11, "contact to gate at the ends and at vss", 0.055, 4
   width, size l_sw_p, pfet switch gate (the longest gate at the left end position), 0.21, 1
   width, size l_inv_p, pull-up gates (the longest gates at the middle positions), 0.18, 2
   width, size l_access, access gate at the right end position, 0.18, 1
   width, poly.7, pull-down drain past its gate before the step to the access width, 0.25, 2
   width, poly.4, access gate end to the pull-down drain, 0.075, 2
   width, grid, stepped q and qb contacts, 0.005, 2
   height, poly.2, rl contact pad to the next tile's, 0.21, 0.5
   height, licon.8, poly under the rl contact, 0.05, 1
   height, licon.1, rl contact, 0.17, 1
   height, licon.14, rl contact to the switch row, 0.19, 1
   height, size w_sw_n, nfet switch row, 0.48, 1
   height, licon.14, switch row to the xnb contact, 0.19, 1
   height, licon.1, xnb contact, 0.17, 1
   height, li.3, xnb route to the qb route, 0.17, 1
   height, licon.1, qb contact on the na gate, 0.17, 1
   height, licon.14, qb contact to the nfet row, 0.19, 1
   height, size w_access, access devices at the foot of the nfet row, 0.54, 1
   height, licon.14, access diffusion to the word-line contact, 0.19, 1
   height, licon.1, word-line contact, 0.17, 1
   height, licon.8, poly over the word-line contact, 0.05, 1
   height, poly.2, word-line pad to the rlb pad, 0.21, 1
   height, licon.8, poly under the rlb contact, 0.05, 1
   height, licon.1, rlb contact, 0.17, 1
   height, licon.9, rlb contact to the pfet row's psdm, 0.11, 1
   height, n/psd.5a, psdm beyond the pfet row, 0.125, 1
   height, size w_inv_p, pfet row (the pull-up width and its widest pfet), 0.78, 1
   height, n/psd.5a, psdm beyond the pfet row, 0.125, 1
   height, licon.9, pfet row's psdm to the xpb contact, 0.11, 1
   height, licon.1, xpb contact, 0.17, 1
   height, licon.8, poly over the xpb contact, 0.05, 1
   height, poly.2, xpb pad to the next tile's, 0.21, 0.5

The width of dice is set by its nfet row, with the end contacts centred on the edges. Its height is a cut through both gate routes under the nfet row, the access devices, the word-line contact and track, both node crossings, the pfet contacts and both gate routes over the pfet row. The pfet row itself sets nothing, because its contacts sit at its top and the crossings under it are taller than the well spacing.

.. csv-table:: dice floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, licon.1, "end vss contacts (half of each inside the tile), bl, vss and blb contacts", 0.17, 4
   width, licon.11, "contact to gate at the ends and at bl, vss and blb", 0.055, 8
   width, poly.1a, "n0, a0, a2, n2, n1, a1, a3 and n3 gates", 0.15, 8
   width, poly.7, pull-down drain past its gate before the step to the access width, 0.25, 4
   width, poly.4, access gate end to the pull-down drain, 0.075, 4
   width, grid, "stepped x0, x1, x2 and x3 contacts", 0.005, 4
   height, poly.2, x3 contact pad to the next tile's, 0.21, 0.5
   height, licon.8, poly under the x3 contact, 0.05, 1
   height, licon.1, x3 contact on the n2 gate, 0.17, 1
   height, li.3, x3 route to the x1 route, 0.17, 1
   height, licon.1, x1 contact on the n0 gate, 0.17, 1
   height, licon.14, x1 contact to the nfet row, 0.19, 1
   height, size w_access, access devices at the foot of the nfet row, 0.42, 1
   height, licon.14, access diffusion to the word-line contact, 0.19, 1
   height, ct.1, word-line contact and its mcon, 0.17, 1
   height, m1.4, word-line track over the mcon, 0.03, 1
   height, m1.2, word-line track to the x2 and x3 crossings, 0.14, 1
   height, m1.4, crossing metal1 under its mcon, 0.03, 1
   height, ct.1, mcon from the crossing down to the node's li, 0.17, 1
   height, li.3, to the x0 and x1 crossings, 0.17, 1
   height, li.1, x0 and x1 crossings, 0.17, 1
   height, li.3, to the li of the pfet contacts, 0.17, 1
   height, li.5, li under the pfet contacts, 0.08, 1
   height, licon.1, pfet contacts, 0.17, 1
   height, licon.5c, pfet contacts to the top of the pfet row, 0.06, 1
   height, n/psd.5a, psdm beyond the pfet row, 0.125, 1
   height, licon.9, pfet row's psdm to the x0 contact, 0.11, 1
   height, licon.1, x0 contact on the p1 gate, 0.17, 1
   height, li.3, x0 route to the x2 route, 0.17, 1
   height, licon.1, x2 contact on the p3 gate, 0.17, 1
   height, licon.8, poly over the x2 contact, 0.05, 1
   height, poly.2, x2 pad to the next tile's, 0.21, 0.5

Drawn tiles
-----------

All four tiles are drawn at their floors. The pitch is the tile's FIXED_BBOX, which is what a tile takes in an array. signoff's area figure is the bounding box of everything drawn, which adds the overhangs of the rails (0.115 um at each edge), of the p-tap's implant (0.12 um more at the bottom) and of the well (0.045 um at each side). For example, sram6t gives (2.34 + 0.09) x (2.675 + 0.35) = 7.35075 um², which is signoff's figure. In dice the well reaches 0.305 um past the left edge and the p-tap's implant 0.33 um past the right one, so signoff reads (3.64 + 0.635) x (3.725 + 0.35) = 17.420625 um².

.. csv-table:: Tiles, from ``lowrad floor`` and ``make signoff`` on commit 40989bf (the committed sizing)
   :header: Tile, Floor (um), Pitch (um), Pitch area (um²), Added by ties (um²), Excess over floor, signoff area (um²)

   sram6t, 2.340 x 2.675, 2.340 x 2.675, 6.2595, 0, 0 %, 7.3507
   ratf2, 2.520 x 5.180, 2.520 x 5.180, 13.0536, 0, 0 %, 14.433
   ratf1, 2.490 x 4.840, 2.490 x 4.840, 12.0516, 0, 0 %, 13.390
   dice, 3.640 x 3.725, 3.640 x 3.725, 13.5590, 0, 0 %, 17.421
   sram6t_2x2, , 4.680 x 5.350, 25.038, 0, , 27.761
   ratf2_2x2, , 5.040 x 10.360, 52.214, 0, , 55.558
   ratf1_2x2, , 4.980 x 9.680, 48.206, 0, , 51.461
   dice_2x2, , 7.280 x 7.450, 54.236, 0, , 62.489

The area ratio of ratf2 to sram6t is 2.085 on pitch and 1.964 on signoff's figures, against the goal of at most 2.0, which is judged on signoff's figures. On pitch, which is what an array pays, ratf2 is over 2.0 (signoff/pending, area:tapless_sky130). The sizing before the search (1.02 um pull-ups, 0.42 um access, ratf2 2.340 x 5.240 um) gave 1.959 on pitch and 1.848 on signoff's figures. Before this drawing, sram6t was 2.905 x 2.675 um (6.960 um² without its tie strip) with its cross-coupling contacts as now but an empty column above the tie strip, and ratf2 was 2.950 x 5.485 um. signoff read 8.439 and 16.859 um² (ratio 1.998), 2.082 on pitch. The extracted wiring capacitance fell from 3.36 to 3.21 fF in sram6t and from 7.60 to 6.93 fF in ratf2. The rendered netlists did not change, because no diffusion moved relative to its gates.

The ratf1 rows were added later, from ``lowrad floor`` and signoff's drc, lvs and pex checks with ratf1's sizes, which it takes by rule from ratf2's. ratf1 is 0.923 of ratf2 on pitch and 0.928 on signoff's figures, and 1.925 and 1.822 of sram6t.

The dice rows come from ``lowrad floor`` and signoff's drc, lvs and pex checks on the committed sizing of dice (the 6T rule). dice takes 2.166 times the pitch area of sram6t and 1.039 times that of ratf2. On signoff's figures it is 2.370 times sram6t, because its shared end columns move the well and the p-tap implant further past the edges of a lone tile. In an array those overhangs fall inside the next tiles, so the pitch is the figure to compare. The extracted wiring capacitance of dice is 6.84 fF.
