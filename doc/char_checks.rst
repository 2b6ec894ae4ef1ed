Second calculations of the characterisation figures
===================================================

Figures that signoff does not re-simulate are compared once with a second calculation, tightly enough to
catch a factor of 2 or a swapped edge ("cemgen architecture", section "Proof").
``python3 -m cemgen.char.second kit|hand|setup|load|step`` runs one check each; ``make char`` runs the
first four, and ``step`` runs outside CI (section "Step rule"). Each prints a line per comparison
and exits 1 on a miss or an error: a missing or garbled Liberty, netlist, pending file or ngspice log,
or a measure that does not cross. A miss listed in signoff/pending exits 0 (section "Listed
misses"). Each ngspice run has a folder of its own under build/char/second/, with a
.spiceinit that holds ngspice to one thread. tests/test_second.py covers the tolerance arithmetic,
the readers and the listed misses, and runs kit, hand, setup and six of load's transients on their
cases (21 s, ``pytest -q tests/test_second.py`` under ``taskset -c 0,1``, 2026-12-21); ``step`` and
the rest of load are tested with ngspice stubbed out.

Kit twin through our bench
--------------------------

``kit`` (design review B4, in "Design review of the cemgen plan"). It puts the kit's sg13g2_buf_2, the
twin of cem_wdrv_2, through our delay bench: the same ``cemgen.char.bench.body`` lines, at 96.6 ps and
46.8 fF, at both corners. It then compares rise and fall each with cell_rise and cell_fall of the kit's
Liberty at that grid point.

- Netlist: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, the kit's
  schematic. Its port order is ``X A VDD VSS``, with the output first. The command reads that order
  from the .subckt line and checks it against our cell's pins.
- The bench times only the cells named in its delay rows. A short wrapper .subckt named cem_wdrv_2
  therefore holds the kit cell, and the deck says so in a comment.
- Load: the command reads the load that the bench prints (``wdrv_2_load_ff``) and compares it with
  the kit's index value. This is the B4 error, if it ever comes back.
- Tolerance, per edge: 15% of the kit's figure. The schematic netlist has no wiring capacitance.
  The kit's tables also come from its own characterisation, with its own input waveform and
  netlist, so we expect the bench to come out faster. It did, by 8.7% to 9.5%. A factor 2 is -50% or
  +100%, far outside 15%.
- The kit's rise and fall differ by only 2.9% (typ, 164.7 and 160.1 ps) and 2.7% (slow, 238.0 and
  231.7 ps). That is less than the 9% bias, so no per-edge tolerance can see exchanged edges:
  exchanged, our figures are -11.3% and -6.1% (typ), -11.2% and -7.0% (slow), and both pass 15%.
- Tolerance, between edges: the two ratios bench/kit must agree within 2 points. What makes a
  schematic faster acts on both edges alike, because the output node, load and input slew are the
  same. The measured gaps are 0.0 points (typ) and 0.8 (slow). Exchanged edges give 5.1 and
  4.2 points.
- Each run also checks that a factor 2 either way and exchanged edges would each miss. If any of
  them would pass, the run fails.

A pytest (``test_locked_limits_are_the_kit_figures``, no ngspice) reads the kit tables with
``cemgen.liberty.read``. It compares the larger of rise and fall with the specification's locked
limits, within 1 ps:

.. list-table::
   :header-rows: 1

   * - limit
     - kit cell, arc, load
     - typ rise, fall (ps)
     - typ limit
     - slow rise, fall (ps)
     - slow limit
   * - wdrv_2
     - buf_2 A->X, 46.8 fF
     - 164.72, 160.15
     - 165
     - 238.02, 231.66
     - 238
   * - wlbuf_4
     - buf_4 A->X, 93.6 fF
     - 189.35, 165.06
     - 189
     - 272.79, 237.76
     - 273
   * - a22oi_rd_1
     - a22oi_1, every arc and ``when`` arc, 23.4 fF
     - 225.98, 181.74
     - 226
     - 334.38, 271.40
     - 334
   * - lat2_1_d_q
     - dlhq_1 D->Q, 23.4 fF
     - 276.84, 246.22
     - 277
     - 417.07, 373.08
     - 417
   * - lat2_1_we_q
     - dlhq_1 GATE->Q, 23.4 fF
     - 250.95, 251.57
     - 252
     - 377.25, 384.46
     - 384
   * - lat2rd_1_re_rbl
     - ebufn_2 TE_B->Z three_state_enable, 46.8 fF
     - 185.91, 231.58
     - 232
     - 276.49, 378.04
     - 378

All twelve match within 0.5 ps. ebufn_2's load index starts at its own pin capacitance (0.0055 pF for
rise and 0.0084 pF for fall at typ), so 0.0468 pF is never a grid point there. We read it by linear
interpolation on each table's own index.

Hand RC estimate
----------------

``hand``. First-order RC estimates, t_p ≈ 0.69 R C_L ("Chapter 5: Static CMOS Logic Gates", section
16), of both Y edges of cem_a22oi_rd_1 from A1 with A2 = 1 and B1 = B2 = 0, each against the bench's
time of that edge. This is the stage that the area loop shrank (Y's nFETs from 0.74 to 0.59 um), so
its fall line is the second calculation of the loop's result.

- Paths: Y fall through the A1 and A2 nFETs in series to VSS; Y rise through the A1 pFET in series
  with B1 and B2 in parallel to VDD. The path reader takes the devices from the extracted netlist,
  from Y to the rail, nearest the output first. Gates in parallel in one stage, and fingers of one
  gate, add their widths, and the stage must meet again on one node.
- R_eq = 0.75 VDD / I_Dsat of 1 um of each device (l = 0.13 um), from one ngspice operating point
  with gate and drain at 1.2 V, mos_tt, 25 C: 401.1 uA and 2244 ohm um (sg13_lv_nmos), 211.7 uA and
  4251 ohm um (sg13_lv_pmos). R_fall = 2 x 2244 / 0.59 = 7606 ohm; R_rise = 4251 / 1.12 + 4251 /
  2.24 = 5694 ohm.
- C_L: the bench load, 23.4 fF times the cell's drive of 1, plus every capacitor of the extracted
  netlist with one end on Y, 0.59 fF. Device capacitance on Y sits in the models, not in the
  netlist, and is left out.
- Input ramp: the bench's own, 96.6 ps from 20% to 80%, 161 ps in full. We treat the ramp as a drive
  that grows linearly from nothing at the input's 50% point to full at the ramp's end. It lags a
  step by a quarter of the ramp when the output crosses after the ramp's end, and by sqrt(ramp x
  step) from the 50% point before.
- Timed edges: the delay bench of cem_a22oi_rd_1 at typ (``cemgen.char.bench.deck``, extracted
  netlist), its A1 program, the two events with A2 = 1 and B1 = B2 = 0: da22oi_rd_1_a1_0 (A1 rises,
  Y falls) and da22oi_rd_1_a1_1 (A1 falls, Y rises). The command reads the bench's own measures.
- Tolerance: 15% of each edge's own estimate. The two estimates must lie more than 35.3% apart
  (1.15 / 0.85), so that a figure within 15% of one cannot pass for the other. Each run also checks
  that twice and half of each figure, and each figure against the other edge's estimate, miss. The
  command fails if any of these would pass.

Run of 2026-12-21, ngspice-45: ``python3 -m cemgen.views cells/cem_a22oi_rd_1.toml``, ``signoff
extract signoff/cemgen.toml cem_a22oi_rd_1``, then ``python3 -m cemgen.char.second hand``, each
under ``taskset -c 6,7``. It printed the lines below, shortened: the folders are under
build/char/second/hand/, the netlist is build/extracted/cem_a22oi_rd_1.spice, and the last line
ends in the reason of the pending row (section "Listed misses"). An earlier run of the same day on
the same netlist, before the listed misses, printed the same figures.

.. code-block:: text

   hand: Y fall through A1 0.59 um and A2 0.59 um in series, 7606 ohm; C_L 23.4 fF load + 0.59 fF on Y
   hand: Y fall: 0.69 R_stack C_L = 125.9 ps, with the bench's 161 ps input ramp (96.6 ps from 20% to
         80%) 166.2 ps
   hand: Y rise through A1 1.12 um and B1 || B2 2.24 um in series, 5694 ohm; C_L 23.4 fF load + 0.59 fF
         on Y
   hand: Y rise: 0.69 R_stack C_L = 94.3 ps, with the bench's 161 ps input ramp (96.6 ps from 20% to
         80%) 134.5 ps
   hand A1 rise to Y fall, A2=1 B1=0 B2=0: bench 181.5 ps (da22oi_rd_1_a1_0), estimate 166.2 ps, +9.3%,
         tolerance 15%: pass
   hand A1 fall to Y rise, A2=1 B1=0 B2=0: bench 152.9 ps (da22oi_rd_1_a1_1), estimate 134.5 ps, +13.7%,
         tolerance 15%: pass
   hand apart: estimates Y fall 166.2 ps and Y rise 134.5 ps, 23.5% apart; 15% bands part past 35.3%:
         MISS (a swapped edge cannot be told apart)
   hand blind: Y fall twice (+118.5%) and half (-45.4%), Y rise twice (+127.4%) and half (-43.2%) of
         their own estimates, Y fall against the rise estimate (+35.0%) and Y rise against the fall
         estimate (-8.0%) each miss: MISS (rise as fall would pass)
   cemgen.char.second hand: listed miss (signoff/pending: ...)

Both edges lie within 15% of their own estimates, but the estimates lie only 23.5% apart. A rise
taken as a fall lands 8.0% under the fall estimate and would pass, so the apart and blind lines
miss. The cause is the gate's own sizing: k = 2 in both networks, as the kit twin's, balances it,
and the nFET stack is 7606 ohm against 5694 ohm for the rise path. The area loop's shrink of the
nFETs from 0.74 to 0.59 um took the stack from 6064 to 7606 ohm. By the same arithmetic (not a run)
that moved the estimates apart from about 5% to 23.5%, but not to 35.3%. We keep the case and have
not widened the tolerance or changed the estimate to fit.

Listed misses
~~~~~~~~~~~~~

When a kind ends in MISS and signoff/pending holds a row whose key is exactly
``miss:char:second_KIND``, the command's last line is ``cemgen.char.second KIND: listed miss
(signoff/pending: REASON)`` and it exits 0, so ``make char`` goes on. A kind that passes while its
row is listed exits 1 and says that the row must go, as a strict xfail does. An error (a crash, a
missing or garbled file, an ngspice error) exits 1 whether or not the kind is listed. The command
reads the file as tests/conftest.py does, key then reason, and fails on a garbled file: a miss: row
without a reason, an indented miss: row, or a key listed twice. ``--pending`` names another file.
The rows of this case:

- ``miss:char:second_hand``: the real run's figures above and the cause.
- ``miss:second:test_hand_command``: ``test_hand_command`` runs ``hand`` on the schematic netlist and
  asks every line to pass, so tests/conftest.py marks it a strict xfail. The schematic, without
  capacitors, gives Y fall 186.3 ps against 163.0 ps (+14.3%) and Y rise 156.8 ps against 132.2 ps
  (+18.6%, a miss), 23.4% apart, and a rise taken as a fall at -3.8% (``pytest
  tests/test_second.py``, 2026-12-21). ``test_hand_command_figures`` pins these figures within 5%,
  so a change shows.

The Q0-stage trial
~~~~~~~~~~~~~~~~~~

We tried moving the case to the output inverter of bit 0 of cem_lat2_1 (Q0 from X0, nFET and pFET
both 0.55 um), whose two edges lie apart by construction, with X0's own 20% to 80% time from the
bench run as the input ramp. That trial was not kept: the a22oi case fails, so it stays in as a
listed miss rather than being swapped for another stage. The trial's run of 2026-12-21 (``python3
-m cemgen.char.second hand`` of the trial, on the extracted cem_lat2_1) gave estimates 52.6% apart,
but both edges missed: Q0 fall 128.8 ps against 97.0 ps (+32.8%) and Q0 rise 177.9 ps against
148.1 ps (+20.2%). A waveform dump of the schematic bench (a scratch run of the same day, not kept)
showed three things that the estimate leaves out. Q0 first rose 12 mV through the
gate overlap and started to fall only about 20 ps after X0's 50% point. X0 then crept from 1.13 V to
1.17 V over 90 ps, so the nFET never saw its full gate voltage. Q0's fall at mid-swing, 6.7 mV/ps
into 23.4 fF, took about 157 uA, against the 220 uA of I_Dsat of 0.55 um.

Setup entry against two transients
----------------------------------

``setup`` reads cem_lat2_1's setup_falling entry for D0 against WE, rise_constraint, at grid point
(1, 0): D0 516.36 ps and WE 18.6 ps. We chose unequal slews on purpose. A data edge placed by its start
rather than its 50% point would then be 430 ps off, while equal slews would cancel such an error. It
runs two plain transients of the extracted cell at typ, written apart from ``cemgen.char.constraint``.
WE is high from the start and falls, D1 is held at 0, each output carries 1 fF (the least load of
the characterisation's copies), and the maximum step is 5 ps. Q0 is read 2 ns after the last edge and
must be within a quarter supply of a rail.

- D0 crosses 50% s before WE does: Q0 must store 1. This says the entry is safe.
- D0 crosses s - max(30% of \|s\|, 10 ps) before WE: Q0 must store 0. This says the entry is not too
  loose. The 10 ps floor applies where \|s\| is under 33.3 ps.
- Q0 must read 0 before D0 moves, or the run tells nothing.

The default input is build/views/lib/cemgen_typ_1p20V_25C.lib, which ``make char`` writes and then
checks with this command. tests/cases/second/lat2_setup_typ.lib is a case file in the writer's
format. Its D0 rise_constraint values come from one ``constraint.search`` run of the extracted
cem_lat2_1 at typ with D0 rising and D1 falling, made while the constraint runs still took steps of
up to 50 ps. At (1, 0) its value is s = 168.5 ps.

Results
-------

Runs of 2026-12-20 on the working tree at 2e32252, with cemgen/char/ not yet committed, ngspice-45,
IHP SG13G2 models from $PDK_ROOT. The run folders are under build/char/second/. The last
two rows are from the ``make update-views`` run of 2026-12-21, on the Liberty of the worst-case
search (doc/char.rst, section "Setup and hold"); the entry is now taken at 23.4 fF on Q, and at
1 fF the cell stores from 196 ps (a search of 2026-12-21 at 1 fF alone, not kept). The four ``hand`` rows are from the run of
2026-12-21 in section "Hand RC estimate", on the extracted cem_a22oi_rd_1 of that day.

.. list-table::
   :header-rows: 1

   * - what
     - first figure
     - second figure
     - tolerance
     - verdict
     - command
   * - buf_2 A->X rise, typ
     - bench 150.3 ps
     - kit 164.7 ps
     - 15%
     - pass, -8.7%
     - ``kit``
   * - buf_2 A->X fall, typ
     - bench 146.1 ps
     - kit 160.1 ps
     - 15%
     - pass, -8.7%
     - ``kit``
   * - bench/kit, rise against fall, typ
     - 0.913
     - 0.913
     - 2 points
     - pass, 0.0
     - ``kit``
   * - buf_2 A->X rise, slow
     - bench 215.3 ps
     - kit 238.0 ps
     - 15%
     - pass, -9.5%
     - ``kit``
   * - buf_2 A->X fall, slow
     - bench 211.3 ps
     - kit 231.7 ps
     - 15%
     - pass, -8.8%
     - ``kit``
   * - bench/kit, rise against fall, slow
     - 0.905
     - 0.912
     - 2 points
     - pass, 0.8
     - ``kit``
   * - load, both corners
     - bench 46.8 fF
     - kit index 46.8 fF
     - equal
     - pass
     - ``kit``
   * - a22oi_rd_1 A1 rise to Y fall, A2=1 B1=0 B2=0, typ (2026-12-21)
     - bench 181.5 ps
     - estimate 166.2 ps
     - 15%
     - pass, +9.3%
     - ``hand``
   * - a22oi_rd_1 A1 fall to Y rise, A2=1 B1=0 B2=0, typ (2026-12-21)
     - bench 152.9 ps
     - estimate 134.5 ps
     - 15%
     - pass, +13.7%
     - ``hand``
   * - a22oi_rd_1 Y estimates apart, typ (2026-12-21)
     - fall 166.2 ps
     - rise 134.5 ps
     - over 35.3%
     - **miss**, 23.5% (listed)
     - ``hand``
   * - a22oi_rd_1 Y rise against the fall estimate, typ (2026-12-21)
     - bench 152.9 ps
     - estimate 166.2 ps
     - must miss 15%
     - **miss**, -8.0% passes (listed)
     - ``hand``
   * - lat2_1 D0 setup at (1, 0), at s
     - s = 168.5 ps (case file)
     - Q0 stores 0, must store 1
     - none
     - **miss**
     - ``setup --lib tests/cases/second/lat2_setup_typ.lib``
   * - lat2_1 D0 setup at (1, 0), 50.5 ps later
     - s - 50.5 = 117.9 ps
     - Q0 stores 0, must store 0
     - none
     - pass
     - ``setup --lib tests/cases/second/lat2_setup_typ.lib``
   * - lat2_1 D0 setup at (1, 0), at s
     - s = 264.0 ps (make char)
     - Q0 stores 1, must store 1
     - none
     - pass
     - ``setup``
   * - lat2_1 D0 setup at (1, 0), 79.2 ps later
     - s - 79.2 = 184.8 ps
     - Q0 stores 0, must store 0
     - none
     - pass
     - ``setup``

Every command is ``python3 -m cemgen.char.second`` with the sub-command shown, run on 2026-12-20
(the ``hand`` rows and the last two on 2026-12-21).

The setup miss is real. We bisected the same plain deck at several maximum steps. D0 must lead WE
by 171.8 to 172.0 ps at 1, 2, 5 and 10 ps steps, by 171.0 ps at 20 ps, and by 167.4 ps at 50 ps.
With D1 falling as in the characterisation, the 5 ps boundary is 172.1 ps. A ``constraint.search``
run with ``STEP_PS`` set to 5 gives 175.1 ps at (1, 0), within its 3.3 ps window above the
boundary. At other points the entry moves by up to 11 ps either way: D1 at (3, 1) goes from 273.7
to 262.3 ps, and D0 at (2, 0) from 240.8 to 246.6 ps. So the 50 ps step of the constraint runs put
this entry 3.5 ps on the unsafe side. Those bisections and the 5 ps search were one-off scripts,
not kept. cemgen.char.constraint then took a quarter of the faster ramp, 2 to 10 ps, and on the
Liberty of that run the entry was 175.1 ps and both transients passed.

What was not run here: ``signoff run``; its arcs check re-simulates every setup and hold at one grid
point on its own.

Setup and hold at the loads Liberty allows
------------------------------------------

``load`` runs three entries, at typ and slow, each in plain transients written apart from
``cemgen.char.constraint``: cem_lat2_1's D0 setup_falling, rise_constraint and fall_constraint at
grid point (0, 0) (D0 and WE 18.6 ps), and cem_lat2rd_1's D0 hold_falling fall_constraint at
(0, 3) (D0 18.6 ps, WE 2507.4 ps), from build/views/lib/ (``--lib-dir``).

- Loads: every output at the specification's load (23.4 fF times the drive), then every output at
  the max_capacitance that the Liberty gives it.
- D1: at 0 (as the runs that found the fault held it), at 1, rising with D0 and falling with D0
  (50% at the same instant). RE is 1 in cem_lat2rd_1.
- WE is high from the start and falls. D0 crosses 50% the entry plus 5% or 2 ps (the brief's
  tolerance for Liberty against ngspice) before WE does for setup, after it for hold. A setup entry
  must then store D0's new value, a hold entry keep the written one, read at Q0 or RBL0 2 ns plus
  46 ns per pF of load after the last edge (4.6 RC at 10 ns per pF; the calibrations of 2026-12-21
  gave 6.8 for RBL and 5.8 for Q0 at typ), with a largest step of 2 ps. The output must show the
  written value before D0 moves, or the run tells nothing.
- The tolerance: our run takes a finer step than the constraint search's. With D1 rising with it at
  23.4 fF, the search's 7.5 ps step at (0,0) stores D0 at 130 ps, a 1 or 2 ps step only from 132 ps
  (doc/char.rst, section "Setup and hold").

That is 48 transients (about 70 s on 2 cores).

On the Liberty committed before the worst-case search (lib/ at 2745273, ``taskset -c 0,1 python3 -m
cemgen.char.second load --lib-dir lib -j 2``, 2026-12-21), 44 of 48 missed. cem_lat2_1 missed in all
32 at both corners (entries 68 and 72 ps at typ, 106 and 112 ps at slow), and cem_lat2rd_1's hold
(6 ps at typ, -10 ps at slow) held only with D1 falling with D0.

On the Liberty of this commit (``make update-views`` of 2026-12-21, which runs ``load``), all 48
pass:

.. list-table::
   :header-rows: 1

   * - entry
     - typ (ps)
     - slow (ps)
   * - cem_lat2_1 D0 setup_falling rise_constraint at (0, 0)
     - 130
     - 202
   * - cem_lat2_1 D0 setup_falling fall_constraint at (0, 0)
     - 118
     - 182
   * - cem_lat2rd_1 D0 hold_falling fall_constraint at (0, 3)
     - 14
     - 2

Step rule
---------

``step`` checks the largest step of the delay sessions ("cemgen architecture", section "Characterisation
and Liberty"). It is too long for CI, so it is not in ``make char``; it is to be run outside CI after a change of
the rule in cemgen/char/deck.py. On the netlists in build/extracted/, for cem_a22oi_rd_1's A1 program and
cem_lat2_1's WE program, at typ and slow, it runs three sessions on the same slots, points and
calibration RC:

- reference: trap, a largest step of 1 ps (times OFF_GRID, 0.9731 ps);
- old: gear, a third of the faster of the input ramp and the guess at the output edge, at least 3 ps,
  the rule of doc/char.rst before this change;
- new: ``deck.METHOD``, ``deck.tmax_ps`` and ``deck.FLOOR`` as ``make char`` runs them. At this run
  that is trap and half the guess at the output edge (5 ps plus 1.2 ps/fF over the drive), at least
  3 ps, and after the first point (0,0) no less than a sixth of the fastest output edge there.

The points are (slew index, load index) (0,0), (0,6), (1,1), (2,4), (3,6), (4,2), (6,0) and (6,6). We
kept (3,6) on purpose: on cem_wdrv_2's A program the old rule, and a step of two thirds of the guess,
each used just over half of the tolerance there. Every delay and slew of every event is compared
with the reference, one event at a time. Side states are not merged, so this is stricter than the
Liberty's slowest-event entries. The share used is \|value - reference\| / max(5% of \|reference\|,
2 ps), the tolerance of signoff's arcs check. The command fails when the new rule uses more than
0.5 anywhere. It also fails unless a factor 2 either way and exchanged rise and fall entries in the
reference would each use more than 1. Sessions run in threads, one ngspice each, 4 at once (``-j``).

Run of 2026-12-21, ``taskset -c 4-7 python3 -m cemgen.char.second step -j 4``, on the working tree
before commit (the rule of this commit, with the floor), ngspice-45, IHP SG13G2 models from
$PDK_ROOT. Run folders are under build/char/second/step/. It passed in 3 minutes 17 s of wall time.
No session stopped on a collapsed step. The largest shares are the same as in a first run of the
same day without the floor, since the floor sets the step of (6,0) alone among these points.

.. list-table::
   :header-rows: 1

   * - arc
     - corner
     - rule
     - largest share of 5%/2 ps
     - entry (value against reference)
   * - cem_a22oi_rd_1 A1
     - typ
     - old
     - 0.246
     - (3,6) delay A1 rise to Y fall, A2=1 B1=0 B2=0: 1114.98 against 1128.87 ps
   * - cem_a22oi_rd_1 A1
     - typ
     - new
     - 0.127
     - (3,6) delay A1 rise to Y fall, A2=1 B1=0 B2=1: 1122.71 against 1129.91 ps
   * - cem_a22oi_rd_1 A1
     - slow
     - old
     - 0.167
     - (3,6) delay A1 rise to Y fall, A2=1 B1=0 B2=0: 1768.99 against 1783.87 ps
   * - cem_a22oi_rd_1 A1
     - slow
     - new
     - 0.095
     - (3,6) delay A1 rise to Y fall, A2=1 B1=0 B2=1: 1777.13 against 1785.58 ps
   * - cem_lat2_1 WE
     - typ
     - old
     - 0.398
     - (3,6) delay WE rise to Q1 fall, D0=0 D1=0, Q0 and Q1 were 1: 1120.87 against 1143.61 ps
   * - cem_lat2_1 WE
     - typ
     - new
     - 0.342
     - (3,6) delay WE rise to Q1 fall, D0=0 D1=0, Q0 and Q1 were 1: 1124.03 against 1143.61 ps
   * - cem_lat2_1 WE
     - slow
     - old
     - 0.236
     - (3,6) delay WE rise to Q1 fall, D0=1 D1=0, Q0 was 0 and Q1 1: 1837.74 against 1859.72 ps
   * - cem_lat2_1 WE
     - slow
     - new
     - 0.241
     - (3,6) delay WE rise to Q1 fall, D0=1 D1=0, Q0 was 0 and Q1 1: 1837.34 against 1859.72 ps

Each largest share falls at (3,6): a 329 ps slew into the largest load, where the output edge is long
and the delay about 1.1 ns (typ) or 1.8 ns (slow). The new rule's worst is 0.342 of the tolerance,
cem_lat2_1 at typ, and the old rule's 0.398 at the same entry. The errors in the reference use
about 10 (twice), 20.1 to 20.7 (half) and 15.1 to 31.2 (exchanged edges) of the tolerance.

CPU-s of each session at the 8 points (ngspice's own CPU time, from the same run):

.. list-table::
   :header-rows: 1

   * - arc
     - corner
     - calibration
     - reference
     - old
     - new
   * - cem_a22oi_rd_1 A1
     - typ
     - 2.2
     - 49.1
     - 4.9
     - 2.9
   * - cem_a22oi_rd_1 A1
     - slow
     - 2.1
     - 66.0
     - 6.6
     - 3.1
   * - cem_lat2_1 WE
     - typ
     - 2.4
     - 149.7
     - 12.1
     - 9.1
   * - cem_lat2_1 WE
     - slow
     - 2.7
     - 192.6
     - 15.8
     - 9.4

The new rule takes 0.62 of the old rule's CPU-s here (24.5 against 39.4 CPU-s). The references take
457.4 CPU-s. The calibration runs once for each cell and corner and serves all three rules.

Runs beyond the command (2026-12-21, our own scripts outside the repository, not repeatable from it):
all 49 points of cem_wdrv_2's A program and cem_a22oi_rd_1's A1 program at typical against a 1 ps
step, with the rule before the floor: 0.41 and 0.18 of the tolerance; two thirds of the guess gave
0.51 and 0.30. The least-load column (7 points) and the 23.4 fF column of cem_lat2_1's WE program
and cem_lat2rd_1's RE program at typical: 0.13 and 0.12 (WE, with a floor of a third of the cell's
fastest edge), 0.06 and 0.48 (RE). The 0.48 is a disable delay at (0,1), 26.42 against 27.38 ps;
at (3,6) a disable delay misses by 1.54 of the tolerance (listed miss
test_disable_events_step_follows_the_gate_net, doc/char.rst).

What was run and what was not:

- 8 of the 49 table points, typ and slow (not fast, which has no Liberty yet), and two programs: the
  A1 program of cem_a22oi_rd_1 and the WE program of cem_lat2_1. The command does not run the
  a22oi's other inputs, cem_lat2_1's data program, cem_lat2rd_1, cem_wdrv_2 or cem_wlbuf_4; the
  runs beyond it above cover cem_wdrv_2 and part of cem_lat2rd_1 at typical only.
- Delays and slews only. The check does not compare energy or leakage. The constraint runs have their
  own step (doc/char.rst, "Setup and hold"), and this check does not cover them.
- The old rule ran on the slots that the sessions use now, not on the slots it was committed with.
- We took the 1 ps reference as the truth and did not compare it with a finer step.
