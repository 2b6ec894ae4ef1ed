Design review table
===================

We keep one row per finding of the design review of the plan (blocker, serious, minor), one per finding
and one per case of its second review, and one per repair found by probing the spec reader and the
writers. Each row says what fails, what we changed, and which test or run covers it. A row whose part
comes in a later issue says so, and a case on a part that is not built yet also stands as a ``miss:`` row
in signoff/pending.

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
     - The kit's 4x4 constraint grid, one batched session per cell, program and corner (alterparam and
       reset), both bits in one transient, and a cap of 9,000 point-edges that `make char` prints and
       enforces (8,936 counted for release 1). Setup and hold are found by bisection of one cell rather
       than staggered copies, which we measured at 48 s against 140 to 597 s a search (doc/char.rst).
     - tests/test_char.py: test_count_at_cap_passes, test_count_past_cap_fails and the command at and one
       under its own count. The 2-core time of `make cells` is in doc/runs/ci-times.csv.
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
       a gate. The checker now takes each stored bit as part of the state, so storage nodes are judged too.
     - tests/test_switch.py::test_aoi22_inner_node_not_flagged (16 states of cem_a22oi_rd_1) and
       test_floating_gate_net. test_keeper_inverted_flagged_in_hold: a latch whose keeper is clocked by WE
       instead of WE_N gives a floating output Q and a floating gate net X in each of its 4 hold states;
       test_keeper_inverted_inner_storage is the same case in cem_lat2rd_1, where Q0 is an inner net.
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
     - A stage marked ``keeper = true`` is drawn at the least contacted width, 0.30 um, outside k·W_ref and
       the drive. Whether the WE inverter needs a larger size waits for the delay bench; the area loop is a
       later issue.
     - tests/test_network.py::test_keeper_outside_sizing (8 keepers at 0.30 um with the sizing raised and
       lowered) and test_lat2_bit0_devices. WE->Q at slow is not measured yet: the delay bench comes in
       issue 8, and the rows cemgen:spec:lat2_1_we_q_* stay pending. Area: signoff lvs in the signoff run of
       this issue measured cem_lat2_1 at 29.03 um² (3.84 x 7.56 um, 8 sites) against the 30.84 um² goal,
       and the goal item passes.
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
     - The delay bench prints each cell's load (test_bench_prints_its_loads);
       test_locked_limits_are_the_kit_figures in tests/test_second.py reads the kit's tables at the
       specification's point and compares all twelve locked figures; ``python3 -m cemgen.char.second
       kit`` puts sg13g2_buf_2 through the same deck (doc/char_checks.rst).
   * - B2
     - The 0.45 area ratio is out of reach at 4x4 and 8x8.
     - serious
     - The specification's limit is 0.5 for each configuration, with 4x4 predicted to miss and 0.4 at
       32x32 as a stretch row.
     - Later issue (area study); the four rows stay pending.
   * - B5
     - ngspice runs two threads by default, so ``nproc`` jobs oversubscribe the cores.
     - minor
     - ``set num_threads=1`` in each run folder's .spiceinit (cemgen.char.ngspice.prepare).
     - test_ngspice_measure_that_crosses in tests/test_char.py checks the written .spiceinit.
   * - O1
     - Power-grid straps and via pads land on a cell's Metal2 over the VDD rail.
     - blocker
     - Metal2 stays 0.5 um or more from each rail's centre line, and a gate net that reaches the other
       half crosses the VDD rail in GatPoly through a gap in the ntap strip. The block part, with the
       power grid built before placement, is a later issue.
     - tests/test_layout.py::test_template checks the Metal2 keep-out on every cell. cem_wdrv_2,
       cem_wlbuf_4 and cem_a22oi_rd_1 each cross in GatPoly and pass signoff drc, lvs and abutment.
       In the 4x4 block (flow/pnr.tcl) the grid is built before placement, with TopMetal1 straps across
       the array whose via stacks land on the rails; ``signoff run --only routed`` passed its DRC and
       LVS (doc/rf.rst, Figures).
   * - O2
     - With the literal rule, the hand-worked gate Y = !(A&(B+C)) fails its own comparison.
     - blocker
     - As L4. The same-topology pull-up must still be flagged.
     - tests/test_switch.py::test_checker_against_book against the table of "Chapter 5: Static CMOS Logic
       Gates", section 25.3, test_same_topology_a22oi (floating Y at A1=1 A2=0 B1=1 B2=0) and, for a latch,
       test_keeper_inverted_flagged_in_hold as in L4. The fault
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
     - flow/tb_rf4x4.v runs without specify delays and says it checks function only. The write scheme
       closes WE on CLK falling, half a period before the write data move, so zero-delay simulation has
       no race at the closing edge; doc/rf.rst states a minimum hold margin of 1.5 ns at a 4 ns clock.
     - ``make gls`` in ``make check``; the fault rf_we_swapped (two words' WE lines exchanged) fails
       it. The write-path bench: see S2.
   * - O5
     - As L2: a size that just meets slow misses typical by 6 to 36 ps.
     - serious
     - As L2.
     - As L2.

Second review: findings
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Side states are missing from the job count and the delay bench, so a bench in the faster side state
       can pass; counting them, release 2 needs 8,412 point-edges, over the 6,000 cap.
     - serious
     - Every delay arc runs in each allowed side state and keeps the slowest, in the tables and in the
       delay bench; the job cap is 9,000.
     - tests/test_char.py: test_slowest_both_orders, test_bench_figure_is_the_slowest_in_any_order,
       test_bench_rows_take_every_edge_input_and_side_state, and the a22oi side states of
       test_a22oi_each_input_three_side_states; signoff's arcs check compares with the slowest state.
   * - S2
     - signoff cannot run the write-path bench at the fast corner, where the hold margin is smallest.
     - serious
     - The write-path bench ``write_hold`` is a ``command`` bench (cemgen.writepath) that writes its own
       typical, slow and fast decks from benches/write_hold.sp with the routed block's parasitics, and
       states ``no_corners`` with its reason; its three [[spec]] rows run at the typical corner only,
       because the command reads no corner of signoff's.
     - ``signoff run --only spec`` at f782b14 gave 2076.5, 2124.7 and 2050.8 ps against the 1500 ps minimum
       (doc/write_hold.rst); tests/test_writepath.py holds the check at 1499.9 and 1500 ps.
       miss:block:write_hold_routed is gone from signoff/pending.
   * - S3
     - The area goals cannot give the 0.5 ratio, and B3's "8 sites fit" was wrong: the half with one bit
       and the WE inverter needs a diffusion break, 9 sites, 32.66 um² against 30.84.
     - serious
     - cem_lat2_1 uses split columns for the two clocks, with WE and WE_N running through both halves as
       pFET gate lines. The goal of cem_lat2rd_1 is 36.29 um² (10 sites).
     - signoff lvs in this issue measured cem_lat2_1 at 29.03 um² (8 sites, goal 30.84, met) and
       cem_lat2rd_1 at 43.55 um² (12 sites, goal 36.29, missed). Its goals row stays pending: each half
       needs two diffusion runs, so 9 slots a row at least, and RE must reach both halves, so each half has
       its own RE inverter, 10 slots.
   * - S4
     - The latch item's done condition needed the delay bench, which comes later, and goal rows that may
       miss.
     - minor
     - This issue's done condition names the drawn and logic rows only; the delay and goal rows may stay.
     - signoff/pending holds the delay rows cemgen:spec:lat2_1_* and cemgen:spec:lat2rd_1_*, and the goal
       row cemgen:goals:cem_lat2rd_1.area_um2.

Second review: cases
--------------------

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
     - miss:block:write_hold_routed, closed in issue 7: the bench ``write_hold`` takes the routed word
       line of most C (the widest word) and the bitline of least C, and its three rows pass in
       ``signoff run`` (see S2).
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

Probes of the spec reader and the writers
-----------------------------------------

Each row is a repair after a probe of the spec reader, the netlist, the checker or the view writers. The
test named in the last column failed before the repair.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - Names that differ only in case (A and a), and a rail in another case (vdd, Vss), were taken, though
       SPICE does not tell case apart.
     - probe
     - The spec reader refuses a name equal to another one in any case, and VDD or VSS in any case, naming
       the key.
     - tests/test_spec.py::test_names_apart_in_case_and_from_rails; for inner stack nets,
       tests/test_network.py::test_inner_net_name_taken_in_other_case.
   * - P2
     - A Verilog or SPICE keyword (module, wire, subckt, ends, w, l, gnd) was taken as a pin or cell name.
     - probe
     - The spec reader refuses Verilog keywords as written and SPICE words in any case; names such as
       Module and width are still taken.
     - tests/test_spec.py::test_reserved_names_refused, test_reserved_cell_name_refused and
       test_near_reserved_names_taken.
   * - P3
     - A nested negation such as ``!!!(A & !!(B | C))`` was written with a doubled ``~``, which iverilog
       does not compile.
     - probe
     - The Verilog writer puts each negation around a bracketed operand, ``~(~A)``.
     - tests/test_verilog.py::test_nested_negation_compiles, and test_iverilog_compiles on every cell and
       every loadable test case; test_iverilog_refuses_garbled shows that iverilog refuses ``~~A``.
   * - P4
     - Two specs with one name were both taken, and a spec's name could differ from its file's stem.
     - probe
     - Loading several specs refuses a name given twice, naming both files, and a name other than the
       file's stem.
     - tests/test_spec.py::test_load_all_one_name_twice and test_load_all_name_is_stem; on the command line
       tests/test_network.py::test_cli_one_name_twice and test_cli_name_is_stem, and the tests of the same
       names in tests/test_switch.py.
   * - P5
     - inf and nan could pass as sizing numbers.
     - probe
     - The spec reader refuses a number that is not finite, naming its key.
     - tests/test_spec.py::test_inf_nan_refused (wn_ref, wp_ref, drive, a stage's drive, a shrink entry).
   * - P6
     - A device under 0.15 um, the models' wmin, was written to the netlist.
     - probe
     - The netlist builder refuses a device under 0.15 um, naming the key that sets its width; keepers
       stay at 0.30 um.
     - tests/test_network.py::test_width_under_least_refused and test_width_at_least_taken (0.15 um taken).
   * - P7
     - An error while building a cell left part of its files in build/, for later steps to read.
     - probe
     - cemgen.views makes every text before writing any file, and removes the cell's files on a failure.
     - tests/test_layout.py::test_failed_layout_leaves_no_file_of_cell: after a good build, a build
       that fails in the layout step removes every file of the cell, the Magic log included.
   * - P8
     - ``make update-views`` copied views to lef/ and verilog/ without the checker.
     - probe
     - The Makefile target is ``update-views: switch views``, so the checker runs first.
     - tests/test_make.py::test_update_views_runs_checker_first (the dry run lists the checker before
       the views and the copies) and test_update_views_stops_on_a_finding (a failing checker copies
       nothing).
   * - P9
     - The checker had no limit on state bits, though each bit doubles the states it steps.
     - probe
     - The checker refuses more than 12 state bits (inputs plus stored bits, 4096 states), naming the
       count.
     - tests/test_switch.py::test_limit_at_12_bits, test_limit_past_12_bits (13 inputs, or 12 inputs and a
       stored bit) and test_cli_limit.

The routed block
----------------

Findings of the first place and route of the 4x4 register file (doc/rf.rst).

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - OpenROAD's detailed router finds no pin access for cem_lat2_1 and cem_lat2rd_1: D0 and WE can
       each take a Via1 only under the Metal2 track at x = 0.96 um, 0.42 um apart.
     - blocker
     - cemgen.layout.choose_landings gives every pin a landing clear of the cell's Metal2 and Via1, off
       the side tracks, no two pins of a half on one Metal2 track; a trunk grows up to four columns.
     - tests/test_access.py (spacing just under and at M2.b and V1.b, both orders of options, no
       choice, the built cells); the block routes with an empty route_drc.rpt.
   * - R2
     - The router puts its Via1 across a Via1 of a cem_lat2rd_1 strap that the LEF did not show (V1.a).
     - blocker
     - The LEF lists every Via1 of a cell as an obstruction; a pin with Metal2 of its own may be
       reached there.
     - ``signoff run --only routed``: drc passes.
   * - R3
     - OpenROAD 26Q2 leaves Metal2 and Metal3 islands of two stacked vias under 0.144 um² (M2.d, M3.d)
       and reports no violation.
     - serious
     - flow/def2gds.py lengthens each island along its layer's direction where it keeps 0.21 um from
       other metal, in the GDS's top cell, and stops where one has no room.
     - ``signoff run --only routed``: drc passes with 49 patches (the 87% core). tests/test_def2gds.py: an island on
       Metal2 and Metal3, the area at and just under 0.144 um², a neighbour on either side, no room.

   * - R4
     - With issue 14's LEFs (cem_wdrv_2 at 1.92 um, cem_wlbuf_4 redrawn) detailed placement failed on
       one sg13g2_dfrbpq_1 (DPL-0036); the same inputs had placed or failed by thread count and even
       by the folder's name, since detailed placement's rip-up step depends on memory layout.
     - blocker
     - flow/pnr.tcl runs global placement with ``-disable_pin_density_adjust``: inflated cells had left
       gaps between double-height cells too short for the 27-site flop.
     - ``make block``, ``make gls`` and ``signoff run --only routed,spec`` of 2026-12-21 (doc/rf.rst);
       probes on copies: the LEFs of before and after issue 14 and the rf_we_swapped fault placed at
       the first search at 1 to 6 threads; 175 of 200 netlists with made-up gate widths of 4 to 8
       sites did (55 without the flag).

Third review
------------

Rows of the third review's findings that characterisation answers so far (the review is in "Design
review of the cemgen plan", section "Third review").

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - T5
     - A bare count of 9,000 point-edges does not bound time: release 1 counted 8,936 and took
       1,916 s on 2 cores, because CPU-s per point-edge vary from 0.08 to 1.29 between kinds.
     - serious
     - The cap bounds the sum over jobs of point-edges times the measured CPU-s per point-edge of
       each job's corner and kind (cemgen/char/rates.toml, each rate with the run that measured it),
       3,000 CPU-s, 25 minutes of 2 cores. ``--count`` checks it before any run. The sessions got
       cheaper as well: set-up slots ramp at the fastest slew and only slots that move an output
       hold 4.6 RC, one calibration a cell and corner, a step from the output edge by trap, and one
       setup and hold search a pair of data directions, warm from the committed Liberty.
     - tests/test_char.py: test_within_just_under_and_just_past_the_cap (two kinds of unequal rates
       in both orders), test_cost_of_a_kind_without_a_rate_fails, test_read_rates_garbled and
       _missing, test_count_command_just_under_and_past_its_projection, test_new_cell_within_budget.
       doc/char.rst, section "Budget and progress", gives the runs; doc/runs/ci-times.csv the 2-core
       CI time of ``make char``.
   * - step rule
     - The largest step of a delay session was a third of the faster of the input ramp and a guess at
       the output edge, by gear; the ramp term buys no accuracy, since the ramp's corners are PWL
       breakpoints, and cost time points.
     - serious
     - Half the guess at the output edge (5 ps plus 1.2 ps/fF over the drive), at least 3 ps and no
       less than a third of the session's fastest edge at the least load, integrated by trap. Two
       thirds of the guess used 0.51 of the 5%/2 ps tolerance on cem_wdrv_2 and was not taken.
     - ``python3 -m cemgen.char.second step`` (doc/char_checks.rst, section "Step rule"): 8 points of
       cem_a22oi_rd_1 A1 and cem_lat2_1 WE at both corners against a 1 ps step; the new rule must use
       no more than half of the tolerance. tests/test_second.py covers its arithmetic and readers.
       A disable delay read on an inner net is not covered: listed miss
       test_disable_events_step_follows_the_gate_net.
   * - energy row
     - The pending row said lib/ held no negative energy; the Liberty files hold 40 and 32 entries.
     - minor
     - The row names where they lie.
     - A count over the negative values in lib/ at f4c5c29.


Gates on both halves
--------------------

Rows of issue 14, in which a stage may share its columns between the halves (``half = "both"``).

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - A net with diffusion in both halves (a shared stage's output or inner node) crosses the VDD rail
       in GatPoly, in series with the devices of one half. The kit's Magic extract style has no
       ``resist`` line for GatPoly, so signoff's rc netlist of tests/cases/ly_split_nor2.toml gives
       the Y crossing 30.59 ohm (two poly cuts and Metal1), where 33.7 squares at 7.0 ohm/sq and two
       cuts of 15 ohm give 265.9 ohm ("SG13G2 Process Specification", sections "Rsil" and "Contact &
       Via Resistances"). Characterisation reads that netlist, so such a cell would come out about
       236 ohm too strong.
     - serious
     - A drain net's run, from the VDD rail to its pad in each half, is at most 5.0 um (38 squares,
       about 270 ohm, under a tenth of a drive-1 stage's R_eq of 3.0 to 3.8 kohm in the hand
       calculation of doc/char_checks.rst); a longer plan is dropped, and a cell left with none fails
       naming the net, its column and its run. No release-1 cell has such a crossing. A second
       simulation (one-off ngspice decks of 2026-12-21 at the specification's point, not kept; the
       unsplit deck matched the delay bench to 0.001 ps) of the 5-site a22oi (tests/cases/ly_a22oi_both.toml, Y's run 4.62 um) with 266 ohm
       put between the pin and the lower half's Y drain moved B1 and B2 rise to Y fall by 1.0 ps
       (0.7%) at typ and 0.45% at slow, and the Y fall transition by 2.8%; 133 and 532 ohm gave half
       and twice that. The nFET stack into 23.4 fF acts close to a current source, so the delay
       grows far less than R times C (6.2 ps).
     - tests/test_split.py: the run of ly_split_nor2 against the sum from its pad tracks, the limit
       just under and at 4.62 and 5.88 um runs, tests/cases/ly_cross_long.toml refused at 5.88 um.
       tests/test_cross_resistance.py compares the rc netlist (tests/fixtures/ly_split_nor2_rc.spice)
       with the hand figure: listed miss test_crossing_matches_hand until the poly's resistance
       reaches the extracted netlist.
   * - X2
     - A GatPoly crossing needs a column free of pFET Activ within one grid column in both halves, so
       a drain net's crossing costs at least two grid columns in each half. Shared between the halves,
       cem_a22oi_rd_1 puts Y and the pull-up's inner node Y_p0 in both, and cem_wlbuf_4's second
       stage puts X in both; with GatPoly crossings alone neither came out narrower than in one half.
     - serious
     - A net with a pFET node in one column of both halves crosses in pFET Activ: a 0.15 um strip
       from one pFET row to the other under the VDD rail, the ntap cut back 0.29 um around it (Act.b,
       pSD.c, pSD.d1). A net that only this strip joins gets no contacts. The halves may start one
       grid column apart, up to three empty columns may stand at a side for a crossing, and each
       column order is tried mirrored. cem_wdrv_2 went from 5 to 4 sites. cem_a22oi_rd_1 on both
       halves fits 5 sites (Y_p0 in pFET Activ, Y in GatPoly beside both halves), but Y's diffusion
       and wiring grow and its typical delay came out 229.1 ps against 226 (``make char`` of
       2026-12-21), so the cell stays in one half and the 5-site plan is the test case
       tests/cases/ly_a22oi_both.toml. cem_wlbuf_4 stays at 6: its shares of 3 and 3 columns found
       no pin landing for A in the full upper channel. The three area goals stay in signoff/pending
       with the measured areas and where the columns go.
     - ``make views`` and ``signoff run --only drc,lvs,abutment,pex,lef,original,logic`` of
       2026-12-21: all five cells pass, with cem_a22oi_rd_1 both in one half and on both.
       ``make cases``: signoff's drc, lvs and pex on tests/cases/ly_a22oi_both.toml.
       tests/test_split.py (odd shift, pFET side gaps) and
       tests/test_pdiff.py (the nets that pFET Activ joins, the strip and its ntap gap, the side
       margin, side columns, mirrored orders).
   * - X3
     - A pFET Activ crossing in column 0 of cem_wlbuf_4 (a share of 3 and 3 columns) passed the cell's
       own DRC but failed signoff's abutment: its pSD reached the cell's side beside a kit cell's
       ntap (pSD.e, pSD.l), and a Metal1 space beside it (M1.b).
     - blocker
     - A pFET Activ crossing leaves at least one whole ntap piece (0.41 um, Act.d) at each side of
       the cell (cemgen.layout.pdiff_clear); the plan with it is not offered.
     - ``signoff run --only drc,abutment`` of 2026-12-21 after the change: cem_wlbuf_4 back at its
       4 + 2 column plan, no finding. tests/test_pdiff.py: the margin at its limit and 5 nm past it
       on each side.
   * - X4
     - Sharing a stage could hide a device or count a finger twice.
     - minor
     - Each share is a pair of column multisets; a given ``[layout]`` may leave a shared finger to the
       other half; build/layout/NAME.txt lists what each half holds.
     - tests/test_split.py (every device once with its full width, automatic and given, 2+1 and 1+2
       fingers); ``make cases``: cemgen.switch and signoff's drc, lvs and pex pass on
       tests/cases/ly_split_nor2.toml.

First sizing and the area loop
------------------------------

Rows of issue 15: the first sizes that make every delay row hold, and the loop that shrinks them
(doc/area_loop.rst).

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - A1
     - A loop that keeps a step at exactly the limit leaves no room for a rebuilt Liberty, which may
       differ by 1% from the committed one, or for a later extraction.
     - serious
     - A step is kept only where every delay row of the cell stays under 99% of its limit at both
       corners; the first size itself must hold. Groups go widest first, then by name, so the result
       does not hang on the order in which a spec lists its stages.
     - tests/test_size.py: test_misses_with_spare (99.05 and 98.95 against 100),
       test_step_missing_one_row_at_one_corner_is_refused (each row and corner),
       test_same_widths_whichever_order_groups_are_listed. ``make size-check`` in ``make check``:
       cem_wdrv_2's real loop keeps the widths of its spec.
   * - A2
     - cem_lat2_1: WE rising to Q took 256.3 ps typ and 396.3 ps slow against 252 and 384 with a WE
       inverter of 0.55 um devices.
     - serious
     - First size of the WE inverter at drive 3 (N and P 0.825 um), in cem_lat2_1 and cem_lat2rd_1;
       the loop keeps it (design review A7 and A8).
     - doc/runs/size-cem_lat2_1.csv and size-cem_lat2rd_1.csv; the delay rows of ``make char``.
   * - A3
     - cem_lat2rd_1: RE rising to RBL took 346.1 ps typ against 232 with read drivers of 0.55 um devices
       in series; a taller read driver did not route in the old stick order. A first size with X next
       to RBL routed and held every delay row, but signoff's arcs then found the RE enable arc of
       RBL falling 84 ps off the table at the largest slew (48.89 against -35.48 ps at typ): in
       three-state, RBL shared charge with the stack's inner node through the X device.
     - blocker
     - The enable devices stay next to RBL, and the stack is tapered: a stage's ``drive`` table may
       give one gate's devices a drive of their own. X pFET 1.12 um, RE_N pFET 0.825 um, X nFET
       0.955 um, RE nFET 0.55 um; the RE and RE_N gate contacts share the split column at y = 1.26
       and 2.10 um, so those two devices stay short. The RE inverter is N 0.55, P 0.30 um. The cell
       keeps its 12 sites.
     - doc/area_loop.rst (first sizing, and the trials that did not route);
       tests/test_network.py::test_drive_table_tapers_the_read_stack and test_drive_table_refused;
       ``signoff run`` after ``make update-views``.
   * - A4
     - cem_a22oi_rd_1: the slow row missed by 0.5 ps on Y rising, with the pFETs already at the
       1.12 um of one finger.
     - minor
     - nFETs at 0.74 um, as the kit twin's, which takes junction off Y; the loop then kept 0.59 um.
       The second calculation of the loop is the hand RC estimate of this stage (doc/char_checks.rst);
       at the balanced sizes its two edges no longer tell a swap apart, a listed miss.
     - doc/runs/size-cem_a22oi_rd_1.csv; ``python3 -m cemgen.char.second hand``.
   * - A5
     - A WE inverter of 0.825 um nFET reached the channel's first track, and the Metal2 strap put a
       Via1 0.17 um from the node's own Via1 (V1.b, found by Magic's DRC count in a trial build).
     - blocker
     - Where a trunk lies closer than V1.b to a node's Via1, the node's strip meets it in Metal1 and
       the trunk gets no Via1 (cemgen.geometry).
     - ``make views``: Magic DRC count 0 for all five cells; signoff's drc after
       ``make update-views``.
   * - A6
     - cem_a22oi_rd_1 with pFETs in two fingers (a trial of wp_ref 0.6) drew Y_n0 and Y_n1 on one
       Metal2 line over the nFET row; signoff extract refused it (one net in the layout for two).
     - blocker
     - Metal2 lines of two nets over one row must leave two grid columns between them
       (cemgen.layout.m2_rows_apart), else that try is not routed.
     - tests/test_layout.py::test_m2_rows_apart (the case in both orders, two and one columns apart).
   * - A7
     - A loop that judges delays alone kept a step of cem_lat2rd_1 whose layout Magic's DRC flagged
       (count 2; signoff's drc then found M1.b at (0.38, 1.12) in the cell and 38 abutment and 4
       routed-block markers of it).
     - blocker
     - A step whose Magic DRC count is not 0 is a refused step (cemgen.size.drc_refusal); a line
       without the count stops the loop.
     - tests/test_size.py::test_a_step_that_magic_flags_is_refused and
       test_drc_count_missing_or_garbled_stops_the_loop; doc/runs/size-cem_lat2rd_1.csv, step 5.
   * - A8
     - The loop took groups that no delay row depends on down to 0.30 um, such as cem_lat2_1's and
       cem_lat2rd_1's WE inverter pFET, which only opens the latch's pFETs when WE falls (each step
       moved the rows by 0.2 ps). The architecture keeps such groups at their first size.
     - serious
     - A step that moves no delay row by 0.5 ps or more is refused: its group is on no limited arc.
     - tests/test_size.py::test_a_group_on_no_limited_arc_keeps_its_first_size and
       test_unmoved_at_the_threshold_both_ways.
   * - A9
     - With the widths of its area loop (output inverter and write stack at 0.33 um, X nFET of the
       read driver at 0.765 um), cem_lat2rd_1's hold tables came out 15 to 37 ps short: at the
       table's hold signoff's arcs found RBL moving by 52 to 58% of its swing, though the latch kept
       its bit. Our hold search judges the stored value at the end of a run, not a glitch on an
       output that should stand. The same failure stood with and without the WE inverter's shrink.
     - blocker
     - Not mended in this issue: cem_lat2rd_1 is committed at its first size, where the arcs pass
       (``signoff run --only`` of 2026-12-21 on a copy of the tree), and its loop record stays.
     - listed miss miss:char:hold_glitch_at_rbl with tests/cases/size/lat2rd_kept.toml.

Setup and hold at the loads Liberty allows
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 30 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Searched at 1 fF: cem_lat2_1 D0 needed 130 ps at 23.4 fF against 68.
     - blocker
     - Worst over loads and the other bit; Q max_capacitance 23.4 fF.
     - ``cemgen.char.second load``
