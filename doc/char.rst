Characterisation, Liberty and the delay bench
=============================================

`make char` (part of `make cells`) measures the five release-1 cells at the typical and slow corners
on the netlists that `signoff extract` writes, writes one Liberty file a corner, writes the delay
bench decks, and writes the Verilog models with specify delays from the typical Liberty.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - writes
   * - tables
     - ``python3 -m cemgen.char cells/*.toml``
     - build/char/CORNER.json, one run folder a job under build/char/CORNER/CELL/
   * - Liberty
     - ``python3 -m cemgen.liberty build/char/CORNER.json -o build/views/lib/cemgen_CORNER.lib``
     - build/views/lib/
   * - delay bench
     - ``python3 -m cemgen.char.bench --run cells/*.toml``
     - build/views/benches/delay.sp (signoff's deck) and delay_CORNER.sp (ours), and runs ours
   * - Verilog
     - ``python3 -m cemgen.verilog --liberty build/views/lib/cemgen_typ_1p20V_25C.lib ...``
     - build/views/verilog/ with specify blocks

`make update-views` copies lib/, verilog/ and benches/delay*.sp for a commit, and signoff's
`[[rebuilt]]` holds each to the build.

Sessions
--------

- One ngspice session per cell, program and corner sweeps the kit's 7x7 slew and load indices with
  alterparam and reset; loads are the kit's drive-1 index times the cell's drive. Each session has
  its own run folder, whose .spiceinit sets one thread (design review B5).
- A program is a list of slots, each holding every input's value; inputs that change ramp at the
  slot's start (a straight ramp, 20-80% slew = 0.6 of the ramp). The function and the latches of the
  spec, never the transistors, say which outputs move in each slot.
- Programs: each logic input in every side state that lets an output follow it; latch data with the
  enable at 1; the latch enable rising; the three-state control. In the latch programs both bits
  switch in one edge, in all four pairs of directions, so each bit meets the other switching either
  way. An enabled output is measured only where it leaves the level it floated at.
- Each table entry is the slowest event of its arc and output edge (design review S1); the
  transition and the energy come from that same event.
- Slots: a measured slot moves one input at the point's slew; a slot that only sets up a state moves
  its inputs at the kit's fastest slew (18.6 ps). A slot in which an output leaves its driven level
  lasts the ramp, 0.2 ns a stage (times 1.6 at the slow corner) and 4.6 RC of the load; any other
  slot ends after the ramp and the stages. Each of the four kinds of slot is a session parameter
  that alterparam sets at each point. Before this, every slot ran the full 4.6 RC, and 8 of the 14
  slots of a latch's enable program move no output.
- One calibration run per cell and corner: every program of the cell in a row at the largest load
  and 96.6 ps. Its slowest output edge gives the RC. cem_lat2rd_1's read bitline is the slowest
  output: 4.8 ns 20-80% at 0.3 pF.
- History: an inner stack node that floats keeps the charge that the last input edges left on it,
  so the set-up edges' slew reaches into the next measured delay. On cem_lat2_1's WE program at
  (6,0), typical, the fast set-up edges move the WE-to-Q delays by about 4 ps (210.0 against
  205.9 ps), 0.4 of the 5%/2 ps tolerance; elsewhere on the points we ran (2,6), (3,6), (2,4),
  (0,0) and (6,6) by less. Shortening the slots that move no output changed no delay there by more
  than 0.02 of the tolerance (runs of 2026-12-21 outside the repository).
- Largest step: half a guess at the output edge (5 ps plus 1.2 ps/fF over the drive), at least
  3 ps, integrated by trap; the input ramp's corners are PWL breakpoints and set no step of their
  own. At the least load the guess (6.2 ps) is below most of our edges, so a session whose first
  point is (0,0) measures its fastest output edge there, and every later point takes no step under
  a sixth of it (half of a third), set in ngspice's control language from that point's measures.
  doc/char_checks.rst, section "Step rule", holds the accuracy against a 1 ps step.
- Two thirds of the guess, which we tried first, used 0.51 of the 5%/2 ps tolerance on cem_wdrv_2's
  A program at (3,6), where half uses 0.41 (all 49 points against a 1 ps step, typical). A floor
  from a second calibration point at (0,0) cost 9 to 21 CPU-s a cell and corner, more than it saved
  on most cells; the floor from the session's own first point costs nothing. On cem_lat2_1's WE
  program it cut 54.4 to 48.4 CPU-s (typical) and 75.3 to 54.5 CPU-s (slow), and at the least load
  it used 0.13 of the tolerance against a 1 ps step (typical, 7 points). (Runs of 2026-12-21
  outside the repository.)
- A disable delay is read on an inner net that the load does not slow, but its session's step
  follows the loaded read bitline. At (3,6) of cem_lat2rd_1 typical the disable delay came out
  91.75 ps against 99.43 ps at a 1 ps step, 1.54 of the tolerance (listed miss
  test_disable_events_step_follows_the_gate_net). signoff's arcs check does not simulate disable
  entries; a session of their own (design review T3) is to mend it.
- A session stopped on "timestep too small" (a step of 3.75e-24 s) at a ramp's end, with gear and
  with trap alike, where the largest step divided the ramp evenly (2.5074 ns / 0.6 is 1393 steps of
  3 ps): time points then land a rounding error from the ramp's end. Every largest step is therefore
  scaled by 0.9731, and a session that still stops so runs again with it 7% and then 13% shorter.
- three_state_disable has no output edge at a pin. We take the time from the control's 50% point to
  the 50% point of the gate of the enable device that was conducting: RE_N for the pull-up (1 to Z),
  RE itself for the pull-down (0 to Z, which gives 0). The transition of a disable arc repeats its
  delay, as the kit's sg13g2_ebufn_2 tables do.

Setup and hold
--------------

- Setup: D moves to the new value s before WE falls (50% to 50%) and the latch must keep it. Hold: D
  leaves the written value h after WE falls and the latch must keep the written value. Liberty gives
  both without a load axis and for one pin at a time, so each entry must hold at every load that
  Liberty allows on the outputs and whatever the other bit does.
- One search a data pin and direction, at all 16 points of the kit's 4x4 constraint grid, runs
  copies of the cell that share every source. The other data pin moves either way at the same
  instant or stands at either level, and every output carries the least load of the delay tables
  (1 fF times the drive) or max_capacitance: eight copies. Setup is the least offset at which every
  copy stores the new value; hold is minus the greatest at which every copy keeps the old one. Each
  copy's latch is read at its q: the output pin Q0 of cem_lat2_1, the inner net q0 of cem_lat2rd_1
  (so a 0.3 pF read bitline adds no settle).
- Not covered: the other bit moving at any instant but the same one, and more than two data pins
  (each other pin then takes the same condition in a copy, not every combination).
- Searched and checked copies. The four in which the other bit moves the same way or stands at the
  new value are bisected. Each of the other four must then store the new value at the setup and keep
  the old one at minus the hold (two runs); a point where one does not is bisected again with all
  eight. In searches of 2026-12-21 before this scheme (each bit at its own offset, 1 fF, typ and
  slow, cem_lat2rd_1's D0 falling), the first two set all 32 entries but three setups, at (2,0) and
  (3,0), where moving the other way or standing at the old value came out one 2 ps step later.
- Which copy sets an entry (run E): in cem_lat2rd_1 at (0,3), typical, D0 falling, the other bit
  falling with it sets the setup, 18 ps; standing at 0 with 0.3 pF on RBL sets the hold, 14 ps (6 ps
  in the Liberty before this). In cem_lat2_1 the load sets both: at (0,0), typical, D0 rising, setup
  130 ps at 23.4 fF on Q against 68 ps at 1 fF, and hold -66 ps at 1 fF.
- Two windows a point: every (past it every copy stores the new value; its high end is the setup)
  and some (past it some copy does; its low end is minus the hold). They are one window while each
  run finds the copies agreeing. Every offset is a whole multiple of 2 ps. Two runs try the ends of
  a window (widened up to twice where an end stores the wrong value), then halvings at the grid
  point below the middle take it to one 2 ps step; every first, then some. One bisection may use 34
  runs.
- Warm start: each search first tries lib/cemgen_CORNER.lib (``--prior``, default lib; ``none``
  runs cold), rounded outward to the grid. A point's prior stands where all eight copies store the
  new value at the setup and keep the old one at minus the hold, and, where the two lie more than a
  step apart, some searched copy keeps the old value a step below the setup and some stores the new
  one a step above minus the hold (the checked copies are tried there only where no searched one
  does). That is 2 runs of eight copies and 2 of four; a point whose prior does not stand is
  bisected. A Liberty file that cannot be read stops the run.
- The committed Liberty must be a fixed point, or ``[[rebuilt]]`` fails on the next CI run. After a
  change to a latch cell: ``make update-views``, then ``make char`` again; commit when the second
  Liberty equals the first.
- Copies that share every edge cost about their number in single runs (five copies of
  cem_lat2rd_1 took 4.4 times one, 2026-12-21). Staggered copies, each at its own offset, cost
  more: on cem_lat2rd_1 at typ, 16 copies and three rounds took 597 s for one search, 8 copies
  140 s, and bisection of one cell 48 s, because each copy's edge shortens the steps of the whole
  circuit.
- Largest step: a quarter of the faster ramp, 2 to 10 ps. At 50 ps one setup entry came out 4.5 ps
  short of the value at 1 to 10 ps (doc/char_checks.rst). At 7.5 ps, the step at the fastest
  ramps, cem_lat2_1's D0 rising at (0,0) (23.4 fF, D1 rising with it) stored the new value at
  130 ps, where a run at a 1 or 2 ps step stored it only from 132 ps: an entry may lie up to one
  grid step early against a finer step, inside the brief's 5% or 2 ps.

max_capacitance of cem_lat2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cem_lat2_1's keeper is a clocked inverter fed from the output pin Q. When WE falls before the output
inverter has carried the new value across the keeper's threshold, the keeper drives the old value
back into the stored node, so the setup a bit needs grows with Q's load. At (0,0), typical, D0
rising: 68 ps at 1 fF, 130 ps at 23.4 fF, 194 ps at 39 fF (searches of 2026-12-21).

A circuit whose stored node does not see Q needs one more inverter a bit, or a transmission-gate
write, whose D node leaves four odd nodes in each half's nFET row and so a diffusion break. Either
way the lower half needs a seventh column: 9 sites or more, against the 8 sites (30.84 um²) of the
cell's area goal. We keep the circuit, take every entry at the least load and at max_capacitance,
and set max_capacitance of Q0 and Q1 to 23.4 fF (``[liberty]`` in cells/cem_lat2_1.toml), the
specification's load of a drive-1 cell, at which its delay limits are set. The delay tables still
run to 0.3 pF. cem_lat2rd_1's read bitlines keep 0.3 pF: their load reaches the latch only through
the read driver.

Pins, leakage and energy
------------------------

- Input capacitance: each input alone rises and then falls from all inputs at 0 with the 96.6 ps
  ramp; the charge that its source gives over each edge, over the swing, rising and falling apart.
- Three-state outputs: a source ramps each output with every output off; charge over swing.
- Leakage: a DC operating point in every input state, and where a latch holds, in every stored
  value. A holding latch has a third, metastable operating point, which a plain `op` finds (Q at
  0.53 V), and a nodeset on Q itself did not hold; a nodeset on the storage net (X, the input of the
  inverter that drives Q) does, and each run checks that Q came out on the side asked for. `when`
  names the inputs only; the value is the mean over the stored values. A first version read the
  current 60 ns into a transient and gave 422.6 pW where signoff's operating points give 161.6 to
  192.1 pW (cem_lat2_1, !D0&!D1&!WE at typ).
- Internal energy of an event: the supply's charge over the slot times VDD, less the leakage over the
  slot, less C V^2 of each load that the slot charges; an event where both bits switch gives each
  output half. A first version took C V^2 of both loads where one bit rose and the other fell, and
  signoff's arcs check read -202 fJ against its 11 fJ.
- signoff's arcs check does not simulate three_state_disable entries (its note says so), so the
  disable tables stand on the definition above alone.

Budget and progress
-------------------

The architecture's budget bounds projected time, not a bare count, because CPU-s per point-edge vary
about tenfold between kinds of job (design review T5). Each job has a kind (calibrate, logic, data,
enable, three_state, pins, constraint, constraint_warm) and a count of point-edges: a measured slot
at a table point; a constraint run of one copy of the cell at a grid point; for pins, each operating
point, input edge and three-state swing; for calibrate, the measured slots of its one point. The
projection is the sum over jobs of point-edges times the measured CPU-s per point-edge of the job's
corner and kind, from cemgen/char/rates.toml. The cap is 25 minutes of 2 cores, 3,000 CPU-s.
``python3 -m cemgen.char --count`` prints the jobs, point-edges and projection and fails above the
cap before any run; ``make char`` does the same first.

- A setup and hold search counts as constraint_warm when the committed Liberty holds a window for
  every point of its pin and direction: 2 runs of all eight copies and 2 of the four searched ones a
  point. Else it counts as constraint: the most runs a bisection may use (34) of the four searched
  copies and 2 runs of the four checked ones. A prior that does not stand, or a checked copy that
  disagrees, costs a bisection more, which the projection does not foresee.
- rates.toml is written by ``--rates-out FILE --run-name NAME``: the kind's CPU-s over its
  point-edges in that run, with the run's name; kinds the run did not measure keep their entries.
  CPU-s are each ngspice run's own (wait4), summed per job in the thread that ran it. Each run
  writes build/char/jobs.csv; the committed ones are doc/runs/char-jobs-E.csv (cold) and
  doc/runs/char-jobs-G.csv (warm).
- Progress: a line as each job ends, with jobs done of all, point-edges done of all, CPU-s so far,
  seconds since the start, the job and its own CPU-s. Calibrations start first, then the other jobs
  in order of projected cost, the costliest first, so that the last job to end is a short one.

Runs that set the rates (2026-12-21, this machine, Xeon 2.0 GHz, one thread a core, 6 ngspice runs
at once on cores 2-7):

.. list-table::
   :header-rows: 1

   * - run
     - setup and hold
     - wall (s)
     - CPU-s
     - by kind (CPU-s)
   * - E
     - cold (``--prior none``), the four searched copies only
     - 1,214
     - 6,668
     - constraint 6,253, enable 106, three_state 106, data 95, logic 72, calibrate 18, pins 17
   * - G
     - warm, from run F's Liberty (a fixed point)
     - 461
     - 2,701
     - constraint_warm 2,169, enable 155, three_state 137, data 118, logic 85, pins 21, calibrate 15

Run E had no checked copies yet; rates.toml keeps only its cold constraint rate, and run G's for
every other kind. Run F (warm from E, with the checked copies and an earlier warm start that
bisected a point again wherever the copies disagreed by more than a step) took 6,491 CPU-s; its
Liberty is the one committed, and G reproduced it.

In the 2-core CI run at ed615fa (a clean clone with an empty HOME under ``taskset -c 0,1``;
doc/runs/ci-times.csv) the ``make char`` stage took 1,375.3 s: cemgen.char 2,571 CPU-s against 2,701
projected, then Liberty, the delay bench decks, Verilog and the second calculations. Every prior
stood, and signoff's rebuilt check passed on lib/. The stages summed to 1,909.3 s (31 min 51 s for
the whole .ci/run).

Where the time goes (run G): the 16 setup and hold searches take 80% of the CPU-s, cem_lat2rd_1's
1,358 and cem_lat2_1's 810. A warm search runs each point in up to 24 single-copy runs: 2 of all
eight copies and, where a window is wider than a step, 2 of the four searched ones.

Projections of ``--count`` with these rates (release 2 and 3 cells are not drawn, so release 2 is
counted from stand-in specs in tests/cases/char/: cem_lat2rd_1 and cem_a22oi_rd_1 at drive 2, cem_wdrv_2
at drive 4, an AND2 for cem_wldec2_1):

.. list-table::
   :header-rows: 1

   * - cells
     - setup and hold
     - projected CPU-s
     - of the 3,000 cap
   * - release 1
     - warm (CI)
     - 2,701
     - 0.90
   * - release 1
     - cold
     - 6,454
     - 2.15
   * - releases 1 and 2
     - warm, cem_lat2rd_2 cold (not yet in lib/)
     - 6,057
     - 2.02
   * - releases 1 and 2
     - cold
     - 9,811
     - 3.27

Releases 1 and 2 do not fit the cap, warm or cold: one more two-bit latch adds about 1,400 CPU-s
of searches warm (cem_lat2rd_1's in run G) and 3,400 cold (in run E, without checked copies). tests/test_char.py's
``test_release_2_within_budget`` stands as a listed miss. A cold characterisation of release 1
alone, outside CI, takes ``--cap`` above its projection. Release 3 has no programs yet
(cem_rom4_1_pPPPP's open-drain bitlines and cem_camb_1's logic input beside a latch are listed
misses).

Delay bench
-----------

benches/delay.sp is the `[[bench]]` named delay that signoff runs at each corner; it holds every
release cell's programs at 96.6 ps and 23.4 fF times the drive in one transient and prints, for each
of the specification's delay rows, the slowest edge, input and side state, and each cell's load.
benches/delay_typ_1p20V_25C.sp and delay_slow_1p08V_125C.sp are the same deck with the corner's models
and the extracted netlists; `make char` runs them. Figures of the `make update-views` run of
2026-12-21, on the committed sizes of issue 15 (our decks; signoff's runs of
benches/delay.sp are in its report):

.. list-table::
   :header-rows: 1

   * - row
     - typ (ps)
     - limit
     - slow (ps)
     - limit
     - kit twin
   * - cem_lat2_1 D to Q
     - 252.7
     - 277
     - 387.3
     - 417
     - sg13g2_dlhq_1 D->Q
   * - cem_lat2_1 WE to Q
     - 243.6
     - 252
     - 372.3
     - 384
     - sg13g2_dlhq_1 GATE->Q
   * - cem_lat2rd_1 RE to RBL
     - 228.9
     - 232
     - 348.3
     - 378
     - sg13g2_ebufn_2 enable at 46.8 fF
   * - cem_lat2rd_1 D to RBL
     - 322.5
     - 405
     - 504.7
     - 622
     - dlhq_1 into ebufn_2
   * - cem_lat2rd_1 WE to RBL
     - 332.6
     - 379
     - 521.0
     - 582
     - dlhq_1 into ebufn_2
   * - cem_a22oi_rd_1 any input to Y
     - 212.7
     - 226
     - 318.7
     - 334
     - sg13g2_a22oi_1
   * - cem_wdrv_2 A to X at 46.8 fF
     - 159.9
     - 165
     - 231.8
     - 238
     - sg13g2_buf_2
   * - cem_wlbuf_4 A to X at 93.6 fF
     - 184.2
     - 189
     - 269.1
     - 273
     - sg13g2_buf_4

All sixteen rows hold. The nine that missed at the 0.55 um devices of the ``make char`` run of
2026-12-20 (cem_lat2_1 WE to Q, cem_lat2rd_1's three rows, cem_a22oi_rd_1 at slow) were mended by the
first sizes of doc/area_loop.rst: the WE inverter at drive 3, a tapered read driver with its enable
devices next to RBL, and nFETs of 0.74 um in cem_a22oi_rd_1.
