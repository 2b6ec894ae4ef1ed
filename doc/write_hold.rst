Write-path hold margin of rf4x4
===============================

The write bitline of rf4x4 moves only after the CLK rising edge that follows WE closing on CLK
falling, so a cell's hold margin is about half a period plus the data path delay minus the WE path
delay. We measure it on the routed block at three corners and check it against a hand estimate at
the typical corner.

What is run
-----------

``python3 -m cemgen.writepath`` reads the block's SPEF and routed netlist and picks where hold is
tightest: the word line of most extracted C, which closes WE last, and the bitline of least C,
where the data move first. It fills the template benches/write_hold.sp once per corner and runs
the three decks one after another, each as one ngspice in batch on one thread. Its run folder is
$SIGNOFF_DIR under signoff, else build/writepath/. It refuses a CLK net that reaches anything but
the clock gates' and flops' CLK pins, and a SPEF that gives one net twice.

- Path: ideal CLK (4 ns period, 50% duty, 96.6 ps 20-80% edges) through the CLK net into the word's
  sg13g2_lgcp_1 and the bit's sg13g2_dfrbpq_1, the other three clock gates and three flops loading
  CLK too; GCLK net, cem_wlbuf_4, word line, every cell on the word line; flop Q net, cem_wdrv_2,
  bitline, every cell on the bitline.
- Nets: a pi of the SPEF net, half its total C (ground and coupling) at each end and the sum of its
  resistor segments between, with all loads at the far end. Cells are the extracted netlists
  (``signoff extract``, or $SIGNOFF_NETLIST under signoff).
- Sequence: edges at 6 and 10 ns write 1 then 0; at 14 ns D rises with WE off; 18 ns writes 1; at
  22 ns D falls with WE off. The other words' WE pins are held low.
- Hold margin: the first 50% crossing of the cell's D pin after WE closes, minus WE falling through
  50% at the cell's WE pin; the smaller of the two data directions. ``write_ok`` is 1 when both
  writes took, ``held_ok`` when the stored bit survived both data moves.
- The command fails on an ngspice error, a measure that did not cross, a missing or garbled log, a
  write or hold that did not take, or a margin under 1500 ps, the block's stated minimum at a 4 ns
  clock.

Results
-------

Run: ``signoff run signoff/cemgen.toml`` on the tree of the commit that adds these figures
(2026-12-21, issue 15: the first sizes and the area loop's widths, cem_wlbuf_4 at 2.40 um),
ngspice-45, on the block of ``make block`` of that tree (8 kit rows by 80 sites). The pick was word
line array_wl[3] (5.921 fF) and bitline array_bl[2] (2.751 fF); the measured cell is
array_lat_w3_b2, pin D0. Decks and logs:
build/signoff/cemgen/spec/write_hold/typ_1p20V_25C/.

.. list-table::
   :header-rows: 1

   * - corner
     - models, supply, temperature
     - D rising (ps)
     - D falling (ps)
     - margin (ps)
     - write_ok, held_ok
   * - typ
     - mos_tt, 1.20 V, 25 C
     - 2076.3
     - 2084.2
     - 2076.3
     - 1, 1
   * - slow
     - mos_ss, 1.08 V, 125 C
     - 2124.6
     - 2138.3
     - 2124.6
     - 1, 1
   * - fast
     - mos_ff, 1.32 V, -40 C
     - 2050.5
     - 2056.4
     - 2050.5
     - 1, 1

The least margin, ``margin_ps``, is 2050.5 ps at the fast corner, 551 ps above the 1500 ps minimum.
On the block of issue 14 (2026-12-21) the same bench gave 2071.4, 2116.5 and 2047.6 ps; at f782b14
(2026-12-20, before issue 14) it gave 2076.5, 2124.7 and 2050.8 ps, with array_wl[0] (4.595 fF) and
array_bl[3] (3.197 fF) picked.

The fast corner is the worst because the data path leads the WE path by a fixed share of the
delays, which shrink there.

Before f782b14 the bench picked the bitline of most C, which is the best case for hold, not the
worst; on the same block it gave 2077.5, 2126.2 and 2051.6 ps (bitline array_bl[2], 4.417 fF), so
the pick moves the margin by about 1 ps here.

Earlier runs of ``python3 -m cemgen.writepath`` with that pick, on blocks of 10 kit rows by 80
sites, gave 2082.2, 2133.6 and 2054.5 ps (word line array_wl[1], bitline array_bl[2]) and 2085.7,
2138.6 and 2057.1 ps (array_wl[2], array_bl[0], cell array_lat_w2_b0); the hand estimate below was
made against the second of these.

Hand estimate
-------------

We add stage delays along each path: for a driver, an intrinsic delay plus 0.69 R_eff C_load; for a
net, the Elmore delay 0.69 R (C/2 + pin C) to the far end of its pi.

- sg13g2_lgcp_1 and sg13g2_dfrbpq_1: the kit's typical Liberty library (1.20 V, 25 C), the
  CLK-to-GCLK and CLK-to-Q tables, at the 96.6 ps row, taken linearly between the 1 fF and
  23.4 fF columns; R_eff is that slope over 0.69. CLK pin capacitances come from the same library.
- cem_wlbuf_4 and cem_wdrv_2: the driver deck below gives the delay at no load and at 20 fF, with
  input ramps of the Liberty output slews above (30.1 ps GCLK fall, 26.9 ps and 21.8 ps Q rise and
  fall); R_eff is the difference over 0.69 x 20 fF. The same deck gives the pin capacitances from
  the charge a 100 ps ramp draws.

.. list-table:: Driver and pin figures (driver deck, typical, run once on 2026-12-20)
   :header-rows: 1

   * - figure
     - value
   * - sg13g2_lgcp_1 CLK to GCLK fall at 5.47 fF (0.66 net + 4.81 pin)
     - 108.3 ps, R_eff 3.72 kOhm (Liberty)
   * - sg13g2_dfrbpq_1 CLK to Q rise, fall at 3.53 fF (0.92 net + 2.61 pin)
     - 201.3 ps, 198.0 ps; R_eff 4.26, 3.56 kOhm (Liberty)
   * - cem_wlbuf_4 A to X fall
     - 56.9 ps + 0.69 x 1.31 kOhm x C
   * - cem_wdrv_2 A to X rise, fall
     - 48.4 ps + 0.69 x 2.35 kOhm x C; 51.9 ps + 0.69 x 2.22 kOhm x C
   * - pins: wlbuf_4 A, wdrv_2 A, lat2_1 WE, lat2rd_1 WE, D0 of either latch
     - 4.81, 2.61, 5.73, 5.76, 1.79 fF
   * - CLK pins, 4 clock gates and 4 flops (Liberty), falling, rising
     - 29.75, 31.79 fF

The simulated stage times come from the typical log of that second earlier run (10 kit rows,
array_wl[2] and array_bl[0]) (its ``clk_fall``,
``gclk_fall``, ``wl_fall``, ``clk_rise``, ``q_move`` and ``bl_move`` measures). Both edges are
measured from the ideal source's 50% point.

.. list-table:: Typical corner, estimate against simulation (ps)
   :header-rows: 1

   * - stage
     - estimate
     - simulated, D rising
     - simulated, D falling
   * - CLK net RC, falling
     - 6.3
     - 8.3
     - 8.3
   * - lgcp CLK to GCLK fall
     - 108.3
     - 97.0
     - 97.0
   * - GCLK RC and wlbuf_4 into 15.35 fF
     - 70.9
     - 71.0
     - 71.7
   * - word line RC
     - 1.2
     - 1.4
     - 1.6
   * - **WE path**
     - **186.8**
     - **177.7**
     - **178.6**
   * - CLK net RC, rising
     - 6.7
     - 8.2
     - 8.2
   * - flop CLK to Q
     - 201.3 rise, 198.0 fall
     - 176.7
     - 188.0
   * - Q RC and wdrv_2 into 15.20 fF
     - 73.2 rise, 75.2 fall
     - 75.5
     - 76.9
   * - bitline RC
     - 2.2
     - 3.0
     - 3.1
   * - **data path**
     - **283.3 rise, 282.1 fall**
     - **263.4**
     - **276.2**
   * - **hold margin**, 2000 + data - WE
     - **2096.5 rise, 2095.3 fall**
     - **2085.7**
     - **2097.7**

Comparison:

- The estimate is 5% over the simulated WE path and 8% and 2% over the data path; the worse margin
  is 2095.3 ps estimated against 2085.7 ps simulated, 10 ps apart. Most of the gap is the Liberty
  figures of the two kit cells, 5 to 14% over their extracted netlists at these loads.
- A factor of 2 in the WE path would move the margin by 180 ps, in the data path by 270 ps, and in
  the smallest driver stage (wlbuf_4, 71 ps) by 71 ps; a swapped edge (WE closing on CLK rising, or
  the flop launching on CLK falling) would move it by about 2000 ps. Each is many times the 10 ps
  gap, so the bench has neither.
- The two data directions come out within 1 ps in the estimate and 12 ps apart in simulation, so
  the estimate does not tell which direction is worse; the bench reports both.

Limits of the bench
-------------------

- The pi takes the sum of every resistor of a net, with all loads at its far end. On CLK this is
  271 Ohm where the clock gate and flop sit behind about 70 and 79 Ohm, so both see CLK about 6 ps
  late; both paths start from the same net, so the margin moves by well under 1 ps. Each other net
  adds under 4 ps.
- Coupling C is grounded; no aggressor switches. Other data pins follow the bitline through an
  ideal copy and 1 kOhm, not through their own flops and drivers; the other words' WE pins are tied
  low rather than driven through their clock gates.
- One sample at each corner, no mismatch; res, cap and hbt models are typical at every corner.
- Without a 5 ps step limit ngspice-45 stops on "timestep too small" at CLK edges, even for a
  clock gate alone; the template sets it.

Driver deck
-----------

Run once from the project root after the bench, with $PDK_ROOT written out:
``SPICE_USERINIT_DIR=build/writepath ngspice -b -o drivers.log drivers.sp``.

.. code-block:: none

   driver and pin figures for the write-hold hand estimate, mos_tt 1.2 V 25 C
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .temp 25
   .param vdd=1.2
   .include "build/writepath/cells.spice"
   vdd vdd 0 'vdd'
   * PIN CAPACITANCE: charge drawn by a 100 ps ramp at 1 ns
   va1 a1 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc1 a1 x1 vdd 0 cem_wlbuf_4
   va2 a2 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc2 a2 x2 vdd 0 cem_wdrv_2
   va3 a3 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc3 0 0 a3 vdd r30 r31 vdd 0 cem_lat2rd_1
   va4 a4 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc4 a4 0 0 vdd r40 r41 vdd 0 cem_lat2rd_1
   va5 a5 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc5 a5 0 0 q50 q51 vdd 0 cem_lat2_1
   va6 a6 0 pwl(0 0 1n 0 1.1n 'vdd')
   xc6 0 0 a6 q60 q61 vdd 0 cem_lat2_1
   * DRIVERS: input ramps of the Liberty output slews, 20-80% over 0.6 of the ramp
   .param slg=30.1p slr=26.9p slf=21.8p
   vw w 0 pwl(0 'vdd' 1n 'vdd' '1n+slg/0.6' 0)
   xw0 w wx0 vdd 0 cem_wlbuf_4
   xw1 w wx1 vdd 0 cem_wlbuf_4
   cw1 wx1 0 20f
   vr r 0 pwl(0 0 1n 0 '1n+slr/0.6' 'vdd')
   xr0 r rx0 vdd 0 cem_wdrv_2
   xr1 r rx1 vdd 0 cem_wdrv_2
   cr1 rx1 0 20f
   vf f 0 pwl(0 'vdd' 1n 'vdd' '1n+slf/0.6' 0)
   xf0 f fx0 vdd 0 cem_wdrv_2
   xf1 f fx1 vdd 0 cem_wdrv_2
   cf1 fx1 0 20f
   .tran 1p 3n 0 2p
   .meas tran q1 integ i(va1) from=0.9n to=3n
   .meas tran q2 integ i(va2) from=0.9n to=3n
   .meas tran q3 integ i(va3) from=0.9n to=3n
   .meas tran q4 integ i(va4) from=0.9n to=3n
   .meas tran q5 integ i(va5) from=0.9n to=3n
   .meas tran q6 integ i(va6) from=0.9n to=3n
   .meas tran c_wlbuf_a_ff param='-q1/vdd*1e15'
   .meas tran c_wdrv_a_ff param='-q2/vdd*1e15'
   .meas tran c_lat2rd_we_ff param='-q3/vdd*1e15'
   .meas tran c_lat2rd_d_ff param='-q4/vdd*1e15'
   .meas tran c_lat2_d_ff param='-q5/vdd*1e15'
   .meas tran c_lat2_we_ff param='-q6/vdd*1e15'
   .meas tran tw0 trig v(w) val='vdd/2' fall=1 targ v(wx0) val='vdd/2' fall=1
   .meas tran tw1 trig v(w) val='vdd/2' fall=1 targ v(wx1) val='vdd/2' fall=1
   .meas tran tr0 trig v(r) val='vdd/2' rise=1 targ v(rx0) val='vdd/2' rise=1
   .meas tran tr1 trig v(r) val='vdd/2' rise=1 targ v(rx1) val='vdd/2' rise=1
   .meas tran tf0 trig v(f) val='vdd/2' fall=1 targ v(fx0) val='vdd/2' fall=1
   .meas tran tf1 trig v(f) val='vdd/2' fall=1 targ v(fx1) val='vdd/2' fall=1
   .meas tran r_wlbuf_fall param='(tw1-tw0)/(0.69*20f)'
   .meas tran r_wdrv_rise param='(tr1-tr0)/(0.69*20f)'
   .meas tran r_wdrv_fall param='(tf1-tf0)/(0.69*20f)'
   .end
