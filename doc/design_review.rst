Design review table
===================

We keep one row per finding of the design review of the plan (blocker, serious, minor) and one per case
of the second review of the plan. Each row says what fails, what we changed, and which test or run covers
it. A row whose part comes in a later issue says so, and a case on a part that is not built yet also
stands as a ``miss:`` row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Characterisation at one ngspice process per arc, edge and point takes 82 to 386 minutes on 2 cores.
     - blocker
     - Later issue (characterisation): the kit's 4x4 constraint grid, one batched session per cell, arc
       and corner, both bits in one transient, and a job cap that `make char` prints and enforces.
     - Not built yet. The planned tests are a pytest that holds the job list at the cap and fails it one
       past, and a timed 2-core `make char` in doc/runs.
   * - L1
     - The view writers overwrite the committed LEF and Verilog, so ``[[rebuilt]]`` compares a file with
       itself.
     - blocker
     - The writers write only under build/views/. cemgen.files.write refuses lef/, lib/ and verilog/.
       ``make update-views`` copies the built views for a commit, and ``[[rebuilt]]`` holds lef/ and
       verilog/ to build/views/.
     - tests/test_layout.py::test_writers_leave_committed_views; test_verilog.py and test_network.py
       refuse the committed folders. The fault stale_lef_rect, a pin rectangle of the committed LEF made
       0.10 um longer, fails signoff rebuilt. Verilog delays come with characterisation.
   * - L4
     - The checker flags the floating inner stack node of the AOI22, so ``make cells`` stops.
     - serious
     - A floating net is a finding only if it is an output without a matching ``float_when`` or it drives
       a gate.
     - tests/test_switch.py::test_aoi22_inner_node_not_flagged (16 states of cem_a22oi_rd_1) and
       test_floating_gate_net. The latch case, a keeper enable inverted and flagged in hold, comes with
       the storage stages.
   * - L5
     - Magic in batch exits 0 after a Tcl error, writes a .mag without an unknown layer, and waits at its
       prompt with stdin open.
     - serious
     - cemgen.magic deletes the outputs first, runs ``magic -dnull -noconsole`` with stdin from /dev/null,
       and fails unless the closing marker line is in the log, the .mag is new and the log has no error
       and no unrecognised layer. Fault builds run ``make clean views``.
     - tests/test_magic.py: a Tcl error, an unknown layer, a script that writes nothing, a script with no
       marker, a stale .mag, and a missing PDK_ROOT each fail.
   * - B3
     - cem_lat2_1 at first sizing misses WE->Q at slow and its area goal.
     - serious
     - Later issue (cem_lat2_1): keepers drawn at the least contacted width, the WE inverter upsized where
       needed, and the area loop started only from a passing size.
     - Not built yet: the delay bench at both corners and the goal cem_lat2_1.area_um2, pending.
   * - L2
     - The area loop keeps a size that meets slow but misses typical, and shrinks devices below a
       contacted width.
     - serious
     - Later issue (area loop): a size is kept only if every row holds at both corners, with a 0.30 um
       floor for a contacted device; groups on no limited arc keep their first size.
     - Not built yet. The planned test is a stub bench with slow met and typical missed, in both
       orders, and 0.295 um refused where 0.30 um is taken.
   * - B4, L2c
     - Three delay limits were read at a heavier load than stated.
     - serious
     - The specification states the load as 23.4 fF times the drive, for our cell and its kit twin alike.
       The locked limits already carry it.
     - Later issue (delay bench): the bench prints its load, and a pytest compares one kit table point
       with the locked figure.
   * - B2
     - The 0.45 area ratio is out of reach at 4x4 and 8x8.
     - serious
     - The specification's limit is 0.5 for each configuration, with 4x4 predicted to miss and 0.4 at
       32x32 as a stretch row.
     - Later issue (area study); the four rows stay pending.
   * - B5
     - ngspice runs two threads by default, so ``nproc`` jobs oversubscribe the cores.
     - minor
     - Later issue (characterisation): ``set num_threads=1`` in each run folder's .spiceinit.
     - Not built yet; planned as a pytest on the written .spiceinit.
   * - O1
     - Power-grid straps and via pads land on a cell's Metal2 over the VDD rail.
     - blocker
     - Metal2 stays 0.5 um or more from each rail's centre line, and a gate net that reaches the other
       half crosses the VDD rail in GatPoly through a gap in the ntap strip. The block part, with the
       power grid built before placement, is a later issue.
     - tests/test_layout.py::test_template checks the Metal2 keep-out on every cell. cem_wdrv_2,
       cem_wlbuf_4 and cem_a22oi_rd_1 each cross in GatPoly and pass signoff drc, lvs and abutment.
       signoff routed comes with the block.
   * - O2
     - With the literal rule, the hand-worked gate Y = !(A&(B+C)) fails its own comparison.
     - blocker
     - As L4. The same-topology pull-up must still be flagged.
     - tests/test_switch.py::test_checker_against_book against the table of "Chapter 5: Static CMOS Logic
       Gates", section 25.3, and test_same_topology_a22oi (floating Y at A1=1 A2=0 B1=1 B2=0). The fault
       pun_same_topology fails signoff logic, and its second entry fails ``make switch`` with
       ``floating output``.
   * - O3
     - A pFET diffusion 0.40 um from a side breaks pSD.b beside sg13g2_inv_1, and abutment never stacked
       kit cells.
     - serious
     - pFET Activ starts 0.15 um from a side or 0.56 um or more away; the last node stretches to 0.15 um
       when it would land in between. An end node within 0.18 um of a side gets a 0.12 um Activ tab, so
       that Magic's pSD stays level with the kit's (without it signoff abutment found pSD.b notches of
       0.09 um). The specification lists four kit cells under ``abuts``.
     - signoff abutment: 69 junctions in 9 rows with sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and
       sg13g2_fill_1. The 0.40 um probe is kept as the fault pfet_side_0p40, which must fail abutment.
       tests/test_layout.py::test_pfet_side_rule.
   * - O4
     - The gate-level simulation with our specify delays misorders the write-closing edge.
     - serious
     - Later issue (block): gate-level simulation without specify delays, a stated hold margin and a
       write-path bench at three corners.
     - Not built yet.
   * - O5
     - As L2: a size that just meets slow misses typical by 6 to 36 ps.
     - serious
     - As L2.
     - As L2.

Second review
-------------

Nothing was simulated for these cases; each one concerns a part that is not built yet. Each rule below
goes into that part's build, and each case stands as a ``miss:`` row in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - what fails
     - rule for the part
     - pending row
   * - 1
     - Write hold margin: in the routed block, WE passes a buffer and a wire to 16 two-bit cells with no
       hold repair. WE can then arrive later than the data by more than the 46 ps measured on cells
       alone, and no check sees it.
     - The write-path bench takes the routed block's clock, WE and data parasitics, at typical, slow and
       fast, for the widest word, and fails CI below the stated minimum margin.
     - miss:block:write_hold_routed
   * - 2
     - cem_lat2rd_1 has no Q pin. The path from WE and D to RBL while RE is 1 has no Liberty arc, so
       OpenSTA misses the read-after-write path.
     - D->RBL and WE->RBL arcs with RE at 1, in Liberty, in the specify block and in the delay bench, for
       both lat2rd cells.
     - miss:char:lat2rd_d_we_rbl_arcs
   * - 3
     - The area ratio depends on the core density that each build chooses, so a ratio of 0.60 can print
       as 0.46.
     - One rule for both builds: the smallest core that places and routes without DRC errors, by the
       same search, with the same aspect ratio and power grid. Both densities are printed.
     - miss:study:equal_core_density
   * - 4
     - The ROM pattern name reads two ways, and p1010 hides the difference.
     - The leftmost digit is BL0, and 1 is a drain contact, so that bit reads 0 while WL is 1. The README
       says this now. A test of p1000 must find one contact, on BL0.
     - miss:rom:pattern_p1000
