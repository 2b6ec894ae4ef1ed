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
- Slot length: the ramp, 0.2 ns a stage (times 1.6 at the slow corner), and 4.6 RC of the load. A
  calibration run of each session at the largest load and 96.6 ps measures the slowest output edge,
  which gives the RC. cem_lat2rd_1's read bitline is the slowest output: 4.8 ns 20-80% at 0.3 pF.
- Largest step: a third of the faster of the input ramp and a guess at the output edge (5 ps plus
  1.2 ps/fF over the drive), at least 3 ps. Against 1 ps steps on cem_wdrv_2's 49 points this used
  a quarter of the 5% or 2 ps tolerance at worst with trap, and half of it with gear. In signoff's
  arcs check of 2026-12-20 every delay, slew, setup and hold entry of the five cells that it drew
  passed (within 5% or 2 ps of its own ngspice runs).
- Sessions integrate by gear. A session stopped on "timestep too small" (a step of 3.75e-24 s) at
  a ramp's end, with gear and with trap alike, where the largest step divided the ramp evenly
  (2.5074 ns / 0.6 is 1393 steps of 3 ps): time points then land a rounding error from the ramp's
  end. Every largest step is therefore scaled by 0.9731, and a session that still stops so runs
  again with it 7% and then 13% shorter.
- three_state_disable has no output edge at a pin. We take the time from the control's 50% point to
  the 50% point of the gate of the enable device that was conducting: RE_N for the pull-up (1 to Z),
  RE itself for the pull-down (0 to Z, which gives 0). The transition of a disable arc repeats its
  delay, as the kit's sg13g2_ebufn_2 tables do.

Setup and hold
--------------

- Setup: D moves to the new value s before WE falls (50% to 50%) and the latch must keep it. Hold: D
  leaves the written value h after WE falls and the latch must keep the written value. The entry is
  the least offset tried that stores right, on the kit's 4x4 constraint grid.
- Each run holds one cell with both bits, each bit with its own offset, at all 16 points. Two runs
  try the ends of each window (widened up to twice where they agree), then 9 runs halve it.
- The plan names staggered copies of the cell in one run plus a refining run. We measured that on
  cem_lat2rd_1 at typ: 16 copies and three rounds took 597 s for one search, 8 copies 140 s, and
  bisection of one cell 48 s, because each copy's edge shortens the steps of the whole circuit.
- Largest step: a quarter of the faster ramp, 2 to 10 ps. At 50 ps one setup entry came out 4.5 ps
  short of the value at 1 to 10 ps (doc/char_checks.rst).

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

Budget
------

`make char` prints its job count and point-edges and fails above the architecture's cap of 9,000
(`--count` prints them and stops). A measured slot is one point-edge whatever number of bits
switches in it; a constraint run at a grid point is one. The count is an upper bound: it includes
both widenings of every constraint window.

- Release 1 counts 8,936 point-edges (delays 5,096, constraints 3,840), so the release-2 cells will
  not fit under the cap as the programs stand: cem_a22oi_rd_2 alone adds 2,352. The budget or the
  programs (the a22oi's 24 edges a point, the constraint runs) must change before release 2.
- `make char` took 592 s on this machine with 8 ngspice runs at once (60.8 CPU-minutes,
  2026-12-20), and 1,810 s in the 2-core CI run at cf77e94, whose whole .ci/run took 2,622 s
  (43.7 minutes of the 60); doc/runs/ci-times.csv. The characterisation is now two thirds of CI.

Delay bench
-----------

benches/delay.sp is the `[[bench]]` named delay that signoff runs at each corner; it holds every
release cell's programs at 96.6 ps and 23.4 fF times the drive in one transient and prints, for each
of the specification's delay rows, the slowest edge, input and side state, and each cell's load.
benches/delay_typ_1p20V_25C.sp and delay_slow_1p08V_125C.sp are the same deck with the corner's models
and the extracted netlists; `make char` runs them. Figures of the `make char` run on 2026-12-20 (our
decks; signoff's runs of benches/delay.sp are in its report):

.. list-table::
   :header-rows: 1

   * - row
     - typ (ps)
     - limit
     - slow (ps)
     - limit
     - kit twin
   * - cem_lat2_1 D to Q
     - 241.3
     - 277
     - 367.6
     - 417
     - sg13g2_dlhq_1 D->Q
   * - cem_lat2_1 WE to Q
     - 256.3 (miss)
     - 252
     - 396.3 (miss)
     - 384
     - sg13g2_dlhq_1 GATE->Q
   * - cem_lat2rd_1 RE to RBL
     - 346.1 (miss)
     - 232
     - 537.6 (miss)
     - 378
     - sg13g2_ebufn_2 enable at 46.8 fF
   * - cem_lat2rd_1 D to RBL
     - 418.3 (miss)
     - 405
     - 651.8 (miss)
     - 622
     - dlhq_1 into ebufn_2
   * - cem_lat2rd_1 WE to RBL
     - 411.9 (miss)
     - 379
     - 638.2 (miss)
     - 582
     - dlhq_1 into ebufn_2
   * - cem_a22oi_rd_1 any input to Y
     - 222.9
     - 226
     - 334.5 (miss)
     - 334
     - sg13g2_a22oi_1
   * - cem_wdrv_2 A to X at 46.8 fF
     - 148.5
     - 165
     - 213.9
     - 238
     - sg13g2_buf_2
   * - cem_wlbuf_4 A to X at 93.6 fF
     - 150.9
     - 189
     - 217.4
     - 273
     - sg13g2_buf_4

Causes of the misses, read from the cells' specs and the tables (no resizing was tried in this issue):

- cem_lat2rd_1 RE to RBL: the read driver is a clocked inverter of two 0.55 um devices in series
  each side, so at drive 1 it drives 23.4 fF through about twice the resistance of an inverter of
  that width, and RBL rising waits on the RE inverter as well. The kit's twin is sg13g2_ebufn_2.
- cem_lat2rd_1 D and WE to RBL: the same driver after the latch; the latch alone (cem_lat2_1 D to Q)
  holds its limit.
- cem_lat2_1 WE to Q: 4.3 ps over at typ and 12.3 ps at slow; WE reaches the clocked inverters of
  both bits through one WE inverter of 0.55 um devices.
- cem_a22oi_rd_1 at slow: 0.5 ps over; its slowest arc is a rising Y through the pFET stack.
