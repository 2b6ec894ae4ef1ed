Second calculations of the characterisation figures
===================================================

Figures that signoff does not re-simulate are compared once with a second calculation, tightly enough to
catch a factor of 2 or a swapped edge ("cemgen architecture", section "Proof").
``python3 -m cemgen.char.second kit|hand|setup|step`` runs one check each; ``make char`` runs the first
three, and ``step`` runs outside CI (section "Step rule"). Each prints a line per comparison
and exits 1 on a miss or an error: a missing or garbled Liberty, netlist or ngspice log, or a measure that
does not cross. Each ngspice run has a folder of its own under build/char/second/, with a .spiceinit
that holds ngspice to one thread. tests/test_second.py covers the tolerance arithmetic and the readers,
and runs kit, hand and setup on their cases (about 17 s on one core); ``step`` is tested with ngspice
stubbed out.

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

``hand``. The textbook case of "Chapter 5: Static CMOS Logic Gates", section 16: cem_a22oi_rd_1's Y falls
through two series nFETs, with t_p ≈ 0.69 R_stack C_L and R_stack ≈ k R_unit.

- Edge: A1 rises with A2 = 1 and B1 = B2 = 0. A2's nFET is already on, so the node between the two
  nFETs is already low, and only Y discharges (section 18 of the same chapter, internal nodes and
  input order).
- R_unit: R_eq = 0.75 VDD / I_Dsat of 1 um of sg13_lv_nmos (l = 0.13 um). I_Dsat comes from one
  ngspice operating point with gate and drain at 1.2 V, mos_tt, 25 C. 0.75 VDD / I_Dsat is the mean
  of V_DS / I_Dsat over the output's swing from VDD to VDD/2. The point gives 401.1 uA, so R_unit
  is 2244 ohm um (sg13_lv_pmos: 211.7 uA, 4251 ohm um).
- Widths, from build/extracted/cem_a22oi_rd_1.spice: the chain from Y to VSS is A1 then A2, 0.90 um
  each. R_stack = 2 x 2244 / 0.90 = 4986 ohm.
- C_L: the 23.4 fF load plus every capacitor of the netlist with one end on Y, 0.64 fF. Device
  capacitance on Y is left out because it sits in the models, not in the netlist: drain junctions of
  about 1 fF, from the models' zero-bias cjorbot, cjorsti and cjorgat, and gate overlap of about
  2 fF, with A1's Miller share. Both make the estimate low by about 12%.
- Input ramp: the step estimate is 0.69 x 4986 ohm x 24.04 fF = 82.7 ps. We treat the 161 ps ramp
  (96.6 ps from 20% to 80%) as a drive that grows linearly from nothing at the input's 50% point to
  full at the ramp's end. That drive lags a step by a quarter of the ramp, 40.3 ps, when the output
  crosses after the ramp's end, as here. The estimate is 123.0 ps. It ignores conduction below the
  input's 50% point, which makes it high.
- Tolerance: 15% of the estimate. The estimate runs about 12% low on capacitance and high on the
  ramp, and the stack's body effect is first order only (the same section 16). The bench's figure
  for the other edge of the same input and side state (Y rise, 155.8 ps) is +26.7%, and a factor 2
  is +113% or -47%. All three miss, and the command fails if any of them would pass.

The rise and fall figures differ enough here: 130.8 against 155.8 ps. We have not estimated the rise.
Its pull-up is A1's pFET in series with B1 and B2 in parallel, and the same method gives 134.7 ps,
13.5% under 155.8 ps. That rise estimate is not a check.

Setup entry against two transients
----------------------------------

``setup`` reads cem_lat2_1's setup_falling entry for D0 against WE, rise_constraint, at grid point
(1, 0): D0 516.36 ps and WE 18.6 ps. We chose unequal slews on purpose. A data edge placed by its start
rather than its 50% point would then be 430 ps off, while equal slews would cancel such an error. It
runs two plain transients of the extracted cell at typ, written apart from ``cemgen.char.constraint``.
WE is high from the start and falls, D1 is held at 0, each output carries 1 fF (as in the
characterisation's runs), and the maximum step is 5 ps. Q0 is read 2 ns after the last edge and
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
two rows are from the ``make char`` run of the same day, on the Liberty it wrote, after the
constraint runs' largest step came down to 10 ps.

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
   * - a22oi_rd_1 A1 rise to Y fall, typ
     - bench 130.8 ps
     - estimate 123.0 ps
     - 15%
     - pass, +6.4%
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
     - s = 175.1 ps (make char)
     - Q0 stores 1, must store 1
     - none
     - pass
     - ``setup``
   * - lat2_1 D0 setup at (1, 0), 52.5 ps later
     - s - 52.5 = 122.6 ps
     - Q0 stores 0, must store 0
     - none
     - pass
     - ``setup``

Every command is ``python3 -m cemgen.char.second`` with the sub-command shown, run on 2026-12-20.

The setup miss is real. We bisected the same plain deck at several maximum steps. D0 must lead WE
by 171.8 to 172.0 ps at 1, 2, 5 and 10 ps steps, by 171.0 ps at 20 ps, and by 167.4 ps at 50 ps.
With D1 falling as in the characterisation, the 5 ps boundary is 172.1 ps. A ``constraint.search``
run with ``STEP_PS`` set to 5 gives 175.1 ps at (1, 0), within its 3.3 ps window above the
boundary. At other points the entry moves by up to 11 ps either way: D1 at (3, 1) goes from 273.7
to 262.3 ps, and D0 at (2, 0) from 240.8 to 246.6 ps. So the 50 ps step of the constraint runs put
this entry 3.5 ps on the unsafe side. Those bisections and the 5 ps search were one-off scripts,
not kept. cemgen.char.constraint now takes a quarter of the faster ramp, 2 to 10 ps, and on the
Liberty of that run the entry is 175.1 ps and both transients pass (the last two rows).

What was not run here: ``signoff run``; its arcs check re-simulates every setup and hold at one grid
point on its own.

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
