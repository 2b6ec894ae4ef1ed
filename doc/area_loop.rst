First sizing and the area loop
==============================

The method of shared/architecture.md (Sizing and the area loop) ends in two steps: a first size at which
every delay row of a cell holds at both corners, then a loop that shrinks device groups while the
extracted delay still holds ("Chapter 5: Static CMOS Logic Gates", sections 17 and 18). This page gives
both for the five release cells, with the runs that made each figure.

The loop
--------

``make size CELL=NAME`` runs ``python3 -m cemgen.size cells/NAME.toml --write``:

- Device groups: a stage's nFETs (``GROUP.n``) or its pFETs (``GROUP.p``). GROUP is the stage's
  ``group`` key, else its output, so the two bits' stages of a latch cell shrink as one group. Keepers
  belong to no group and stay at 0.30 um.
- Order: widest first, then by name, so the order in which a spec lists its stages does not change the
  result.
- Steps: 10% of the group's first size, on the 5 nm grid, at most 8 a group. A step that would take
  any device of the group under 0.30 um (Cnt.a plus twice Cnt.c) is never tried.
- Each step: the cell's views in build/size/NAME (``cemgen.views``), ``signoff extract`` there, and
  the cell's rows of the delay bench at the typical and the slow corner, one ngspice thread each.
- A step is kept only where every delay row of the cell stays under 99% of its limit at both corners.
  A group stops at its first refused step. These are refused steps too:

  - a layout that does not build (a given ``[layout]`` whose finger counts no longer match, or no
    plan that routes);
  - a layout with a Magic DRC count other than 0 (design review A7);
  - a step that moves no delay row by 0.5 ps or more at either corner: its group is on no limited
    arc and keeps its first size, as the architecture states (design review A8).

  Any other failure, and a delay figure or DRC count that is missing or not a number, ends the loop
  with the cell named.
- Every step is a line of doc/runs/size-NAME.csv: the group, its width, every group's width, the cell
  width, each row at both corners, and kept or not with the reason. The kept widths go into the
  spec's ``shrink`` table (the width of the group's widest device; the others keep their ratio), with a
  comment that names the run.

The loop starts from the first size whatever the spec's ``shrink`` table holds, so a run gives the
same table again. CI builds from the committed widths. ``make check`` runs one real loop,
``make size-check``: cem_wdrv_2's loop (about 50 s on 2 cores) must keep exactly the widths of its
spec. tests/test_size.py holds the loop with a stand-in delay function.

First sizing
------------

Seven of the sixteen delay rows held before this issue (README, delays of the ``make char`` run of
2026-12-20). Each first size below is stated in its spec's comments with the arc that needs it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - cell
     - group
     - first size and the arc that needs it
   * - cem_lat2_1
     - WE_N (the WE inverter)
     - Drive 3 (N and P 0.825 um), from drive 2. WE rising to Q took 256.3 ps typ and 396.3 ps slow
       against 252 and 384; at drive 3 it takes 242.9 and 377.2.
   * - cem_lat2rd_1
     - WE_N
     - Drive 3, as in cem_lat2_1, for WE rising to RBL.
   * - cem_lat2rd_1
     - RBL (the read drivers)
     - A tapered stack with the enable devices next to RBL: X pFET 1.12 um, RE_N pFET 0.825 um,
       X nFET 0.955 um, RE nFET 0.55 um (``drive = { n = 1.74, p = 2.04, RE = 1, RE_N0 = 1.5 }``).
       At 0.55 um each, RE rising to RBL took 346.1 ps typ against 232 and WE rising to RBL 638.2 ps
       slow against 582. The RE and RE_N gate contacts share one split column, at y = 1.26 and
       2.10 um, each 0.22 um from its own Activ, so those two devices stay short; the X devices take
       the height that their column leaves.
   * - cem_lat2rd_1
     - RE_N (the RE inverters)
     - N 0.55 um, P 0.30 um (``drive = { n = 2, p = 1.1 }``): RE rising turns the read pFETs on
       through this nFET, and a narrower pFET takes capacitance off RE_N (RE rising to RBL 228.9 ps
       typ, 230.6 with P 0.55). With the nFET at 0.935 um no plan routed.
   * - cem_a22oi_rd_1
     - Y.n
     - nFETs 0.74 um (wn_ref 0.37), from 0.90 um. The slow row missed by 0.5 ps on Y rising, through
       the pFETs, which are already at the 1.12 um that one finger allows; a second pFET finger would
       add four pFET columns. The narrower nFETs take junction capacitance off Y: 326.3 ps slow and
       217.8 typ. This is a smaller group, not an upsized one.
   * - cem_wdrv_2, cem_wlbuf_4
     - none
     - Both held at their drawn sizes.

A first size with X next to RBL (read pFETs 0.98 um, RE inverter N 0.935 um) routed at 12 sites and
held every delay row (RE rising to RBL 225.4 ps typ), and its area loop ran to the end. But
signoff's arcs check, on the Liberty of that first size (``signoff run --only`` of 2026-12-21 in a
copy of the tree), found the RE enable arc of RBL falling at the largest slew 84 ps off our table
(48.89 against -35.48 ps at typ): in three-state RBL shared charge with the stack's inner node through
the X device. A read driver on a shared bitline keeps its enable devices next to the output, so that
first size and its loop were dropped (design review A3).

Trials that did not give a cell, each a ``cemgen.views`` run of 2026-12-21 in a run folder of its
own:

- cem_lat2rd_1's read drivers at drive 1.3 to 2.05 in the old stick order (RE next to RBL): no plan
  routes.
- The read drivers folded into two fingers a device: the stack's inner node then lies on two nodes
  of the row, and no plan routes.
- The RE inverters at drive 3 or 4 with N and P equal, in the X-next order: no plan routes. With RE
  next to RBL, an RE inverter nFET of 0.935 um gave no plan that routes either (the router stuck on
  RBL0 and RE_N0); at 0.55 um it routes.
- cem_a22oi_rd_1 with its pFETs in two fingers (wp_ref 0.6, 1.2 um): before the Metal2 row rule of
  design review A6 the planner drew a 16-site plan that ``signoff extract`` refused (Y_n0 and Y_n1
  on one Metal2 line); after it, no plan routes (3 finger limits tried).

Results
-------

Every figure below is from the run record named under each cell (``make size CELL=NAME`` of
2026-12-21, at the commit that its first line names), except the "issue 14" column: the README's
delays of the ``make char`` run of 2026-12-20 (the two buffers from issue 14's runs of 2026-12-21) and
the widths of the views committed at ad7c1b7. Pin capacitances are the Liberty's, ``make
update-views`` of 2026-12-21 against lib/ at ad7c1b7; the first size had no Liberty of its own. Only
cem_wlbuf_4 gained a site (6 to 5: its second stage's nFETs fit two fingers at 1.775 um). In
cem_wdrv_2, cem_a22oi_rd_1 and cem_lat2_1 the shrinks gave no site; there the smaller widths count
for input capacitance (below) and for the energy and leakage of the Liberty, which this page does not
compare: cem_wdrv_2's A went from 2.60 to 2.39 fF at typ, cem_a22oi_rd_1's inputs fell by 8 to 15%,
and cem_lat2_1's D0 and D1 by 9%. The first sizes raised WE of both latch cells (5.71 to 6.40 fF in
cem_lat2_1) and RE of cem_lat2rd_1 (6.70 to 6.93 fF). cem_lat2rd_1 keeps its first size (design review
A9). The delays that grew stay under 99% of their limits, by the loop's rule.

cem_lat2_1
~~~~~~~~~~

Run: ``make size CELL=cem_lat2_1``, record doc/runs/size-cem_lat2_1.csv (8 steps, 2 kept). Kept: X.n=0.44.

.. list-table::
   :header-rows: 1

   * - figure
     - issue 14
     - first size
     - kept
     - limit
   * - width, um (sites)
     - 3.84 (8)
     - 3.84 (8)
     - 3.84 (8)
     -
   * - D to Q, typ (ps)
     - 241.3
     - 241.3
     - 252.7
     - 277
   * - D to Q, slow (ps)
     - 367.6
     - 367.6
     - 387.3
     - 417
   * - WE to Q, typ (ps)
     - 256.3
     - 242.9
     - 243.6
     - 252
   * - WE to Q, slow (ps)
     - 396.3
     - 377.2
     - 372.3
     - 384
   * - D0 capacitance, typ / slow (fF)
     - 1.76 / 1.69
     -
     - 1.60 / 1.55
     -
   * - D1 capacitance, typ / slow (fF)
     - 1.62 / 1.56
     -
     - 1.48 / 1.43
     -
   * - WE capacitance, typ / slow (fF)
     - 5.71 / 5.59
     -
     - 6.40 / 6.16
     -

cem_lat2rd_1
~~~~~~~~~~~~

The "kept" column is the loop's; the cell is committed at its first size (design review A9), and the
pin capacitances are those of the first size.

Run: ``make size CELL=cem_lat2rd_1``, record doc/runs/size-cem_lat2rd_1.csv (21 steps, 15 kept). Kept: Q.n=0.33, Q.p=0.33, RBL.n=0.765, X.n=0.33, X.p=0.495.

.. list-table::
   :header-rows: 1

   * - figure
     - issue 14
     - first size
     - kept
     - limit
   * - width, um (sites)
     - 5.76 (12)
     - 5.76 (12)
     - 5.76 (12)
     -
   * - RE to RBL, typ (ps)
     - 346.1
     - 228.9
     - 227.3
     - 232
   * - RE to RBL, slow (ps)
     - 537.6
     - 348.3
     - 345.4
     - 378
   * - D to RBL, typ (ps)
     - 418.3
     - 322.5
     - 342.6
     - 405
   * - D to RBL, slow (ps)
     - 651.8
     - 504.7
     - 541.7
     - 622
   * - WE to RBL, typ (ps)
     - 411.9
     - 332.6
     - 356.6
     - 379
   * - WE to RBL, slow (ps)
     - 638.2
     - 521.0
     - 564.5
     - 582
   * - D0 capacitance, typ / slow (fF)
     - 1.77 / 1.70
     -
     - 1.74 / 1.68
     -
   * - D1 capacitance, typ / slow (fF)
     - 1.62 / 1.56
     -
     - 1.61 / 1.56
     -
   * - WE capacitance, typ / slow (fF)
     - 5.74 / 5.62
     -
     - 6.54 / 6.31
     -
   * - RE capacitance, typ / slow (fF)
     - 6.70 / 6.48
     -
     - 6.93 / 6.64
     -

cem_a22oi_rd_1
~~~~~~~~~~~~~~

Run: ``make size CELL=cem_a22oi_rd_1``, record doc/runs/size-cem_a22oi_rd_1.csv (4 steps, 2 kept). Kept: Y.n=0.59.

.. list-table::
   :header-rows: 1

   * - figure
     - issue 14
     - first size
     - kept
     - limit
   * - width, um (sites)
     - 2.88 (6)
     - 2.88 (6)
     - 2.88 (6)
     -
   * - any input to Y, typ (ps)
     - 222.9
     - 217.8
     - 212.7
     - 226
   * - any input to Y, slow (ps)
     - 334.5
     - 326.3
     - 318.7
     - 334
   * - A1 capacitance, typ / slow (fF)
     - 2.62 / 2.56
     -
     - 2.42 / 2.36
     -
   * - A2 capacitance, typ / slow (fF)
     - 2.92 / 2.82
     -
     - 2.55 / 2.46
     -
   * - B1 capacitance, typ / slow (fF)
     - 2.53 / 2.47
     -
     - 2.33 / 2.27
     -
   * - B2 capacitance, typ / slow (fF)
     - 2.49 / 2.38
     -
     - 2.11 / 2.02
     -

cem_wdrv_2
~~~~~~~~~~

Run: ``make size CELL=cem_wdrv_2``, record doc/runs/size-cem_wdrv_2.csv (9 steps, 5 kept). Kept: A_N.n=0.505, X.n=1.185, X.p=2.015.

.. list-table::
   :header-rows: 1

   * - figure
     - issue 14
     - first size
     - kept
     - limit
   * - width, um (sites)
     - 1.92 (4)
     - 1.92 (4)
     - 1.92 (4)
     -
   * - A to X, typ (ps)
     - 148.3
     - 148.3
     - 159.9
     - 165
   * - A to X, slow (ps)
     - 213.5
     - 213.5
     - 231.8
     - 238
   * - A capacitance, typ / slow (fF)
     - 2.60 / 2.47
     -
     - 2.39 / 2.28
     -

cem_wlbuf_4
~~~~~~~~~~~

Run: ``make size CELL=cem_wlbuf_4``, record doc/runs/size-cem_wlbuf_4.csv (17 steps, 13 kept). Kept: A_N.n=0.665, A_N.p=1.345, X.n=1.775, X.p=3.135.

.. list-table::
   :header-rows: 1

   * - figure
     - issue 14
     - first size
     - kept
     - limit
   * - width, um (sites)
     - 2.88 (6)
     - 2.88 (6)
     - 2.40 (5)
     -
   * - A to X, typ (ps)
     - 151.4
     - 151.4
     - 184.2
     - 189
   * - A to X, slow (ps)
     - 218.4
     - 218.4
     - 269.1
     - 273
   * - A capacitance, typ / slow (fF)
     - 4.76 / 4.53
     -
     - 3.64 / 3.47
     -

Where the loop gave no site, the smaller widths still count: they lower the input capacitance of the
pins that drive them and the energy per transition in the Liberty of ``make char``.

Second calculation
------------------

The stage that the loop shrank in cem_a22oi_rd_1 (Y's nFETs, 0.74 to 0.59 um) is the hand case of
``python3 -m cemgen.char.second hand`` ("Chapter 5", section 16: t_p = 0.69 R_stack C_L, with R_eq =
0.75 VDD / I_Dsat), which ``make char`` runs on the kept cell (doc/char_checks.rst, Hand RC estimate).
In the run of 2026-12-21 on the extracted netlist, the bench's Y fall from A1 took 181.5 ps against an
estimate of 166.2 ps (+9.3%, tolerance 15%), and twice (+118.5%) and half (-45.4%) of it miss, so a
factor of 2 in the kept step's delay would be caught. The rise, 152.9 ps against 134.5 (+13.7%), also
holds. What the case cannot do at these sizes is tell a swapped edge apart: the two estimates lie only
23.5% apart, under the 35.3% at which the 15% bands part, and a rise taken as a fall would pass at
-8.0%. That is the listed miss miss:char:second_hand in signoff/pending. The kit twin check
(``cemgen.char.second kit``) still runs our delay bench on sg13g2_buf_2 against the kit's Liberty at
both corners, where exchanged edges miss; it tests the bench and its edges, not this cell.
