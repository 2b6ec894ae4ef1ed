The 4x4 register file
=====================

We build a 4-word by 4-bit register file from the five release-1 row cells and kit cells, place and
route it with OpenROAD on kit rows and cemgen_dh double-height rows, and let ``signoff run`` judge
its GDS (the ``routed`` check: DRC and LVS). ``make block`` builds it; ``make gls`` simulates the
routed netlist.

Ports
-----

======== ========= ===================================================================
port     direction use
======== ========= ===================================================================
CLK      in        write clock
WEN      in        write enable, active low, sampled on CLK rising
WA[1:0]  in        write address, sampled on CLK rising
WD[3:0]  in        write data, registered on CLK rising
RA[1:0]  in        read address
RD[3:0]  out       read data, combinational from RA
======== ========= ===================================================================

Organisation
------------

cemgen.array writes the storage array (flow/gen/rf_array_4x4.v) from flow/rf4x4.toml, which gives
the word and bit counts; 8x8 and larger need only another configuration. The control in flow/rf4x4.v
is RTL that Yosys maps to sg13g2_stdcell (flow/synth.tcl), with the cemgen cells as black boxes.

============== ====================== ===========================================================
job            cell                   how
============== ====================== ===========================================================
stores, bank T cem_lat2rd_1           words 0 .. W/2-1; bits 2k (lower half) and 2k+1 (upper half)
                                      of one word a cell
stores, bank S cem_lat2_1             words W/2 .. W-1, the same two bits a cell
writes         cem_wdrv_2             one a bit: the registered data onto the write bitline, which
                                      reaches D0 or D1 of every word
drives word    cem_wlbuf_4            one a word: the clock gate's output onto the word's WE line;
lines                                 one a read select: onto RE of a bank T word and the selects
                                      of the bank S a22oi cells
reads, bank T  cem_lat2rd_1           tri-state RBL drivers of a bit's words share its read bitline
reads, bank S  cem_a22oi_rd_1         Y = !(Q_a & sel_a | Q_b & sel_b) over two words; for more
                                      than two bank S words a NAND joins the a22oi outputs
write enable   sg13g2_lgcp_1 (kit)    one a word, latches WEN and the decoded WA while CLK is low
write data     sg13g2_dfrbpq_1 (kit)  one a bit, on CLK rising
read select    kit gates              RA[0] selects word j in both banks at once, so that bank T's
                                      bitline always has one driver; RA[1] picks the bank
============== ====================== ===========================================================

Every release-1 row cell is used, as signoff's ``routed`` check asks. Two banks of different cells
are there for that reason; a block for area alone would use one kind of storage cell.

Write scheme and hold margin
----------------------------

- Each word's WE comes from a kit clock gate (sg13g2_lgcp_1). Its latch is open while CLK is low and
  holds the enable (WEN low and WA equal to the word) while CLK is high, so WE is a clean pulse in
  CLK's high phase, taken from an address that settled before CLK rose.
- The write data are registered on the same rising edge and held for a whole period.
- WE therefore closes on CLK falling, half a period before the data at the cells' D pins can move.
  We state a minimum hold margin of **1.5 ns at a 4 ns clock** (50% duty). The margin is the 2 ns
  low phase plus the data path's delay from CLK rising less the WE path's from CLK falling.
- The write-path bench (``write_hold`` in signoff/cemgen.toml) measures the margin at typical, slow
  and fast on the extracted cells with the routed block's parasitics, and fails under 1.5 ns. Its
  note is doc/write_hold.rst.
- The write itself must finish inside the high phase: clock-to-Q of the data register, cem_wdrv_2 and
  the latch's D to storage node. The bench fails if a write does not take or a stored bit does not
  hold (its write_ok and held_ok figures).

Gate-level simulation
---------------------

``make gls`` runs flow/tb_rf4x4.v in Icarus on the routed netlist (fill cells removed) with the kit's
Verilog models and ours, seed 1. It writes every word with a pattern and then its complement, reads
every word back after each pass, checks that nothing changes while WEN is high, and stops at the
first mismatch. It checks function only: the kit's models carry zero delays and ours no specify
block, so no timing is simulated. The planted fault ``rf_we_swapped`` exchanges the WE lines of
words 1 and 2 in cemgen.array; the simulation then reads a wrong word.

Place and route
---------------

- flow/pnr.tcl reads the tech, kit, cemgen and site LEFs and runs ``initialize_floorplan -site
  CoreSite -additional_sites cemgen_dh -row_parity EVEN``: 8 kit rows, so 4 double-height rows,
  by 80 sites.
- Tracks come from the tech LEF by a bare ``make_tracks`` (Metal1 0.42 um, Metal2 0.48 um).
- The power grid is built before placement: Metal1 followpins on every rail, TopMetal1 straps 2.2 um
  wide at a 22 um pitch, joined to the rails by via stacks, with the block's VDD and VSS pins on
  TopMetal1. The stacks land on the rails only, where every cemgen cell keeps its Metal2 0.5 um
  away (design review O1), so no strap or via meets a cell's Metal2.
- Global and detailed placement, global and detailed routing on Metal2 to Metal5, then
  sg13g2_fill_1 to _8. A detailed route that leaves a violation stops the flow.
- OpenROAD extracts the routed nets (the platform's rcx_patterns.rules) into build/block/rf4x4.spef
  for the write-path bench.
- flow/def2gds.py (KLayout) merges the DEF with the kit's GDS and our cells' GDS from ``signoff
  extract``.

Two things the first routes found:

- **Pin access.** OpenROAD's detailed router found no access to cem_lat2_1's D0 and WE: both
  could take a Via1 only under the Metal2 track at x = 0.96 um, 0.42 um apart. The layout engine
  now gives every pin a landing that a router can use beside the others: a Via1 clear of the
  cell's Metal2 (M2.b) and Via1 (V1.b), off the side tracks, and no two pins of a half on one
  Metal2 track; a trunk may grow by up to four columns to reach one. A pin with Metal2 of its own
  may be reached there instead. The LEF lists every Via1 of a cell as an obstruction: the router
  had put its own Via1 across the Via1 of a cem_lat2rd_1 strap (V1.a).
- **Minimum area.** The detailed router of OpenROAD 26Q2 leaves Metal2 and Metal3 islands of two
  stacked vias under the tech LEF's AREA of 0.144 um² and reports no violation (M2.d, M3.d in the
  kit's DRC). flow/def2gds.py lengthens each such island along its layer's direction where it keeps
  0.21 um from other metal, in the top cell of the GDS, and stops if one has no room. The kit's DRC
  in ``signoff run`` judges the result.

Figures
-------

From build/block/area.rpt of ``make block`` on the tree of the commit that adds these figures
(2026-12-21, OpenROAD 26Q2), after the area loop of issue 15 took cem_wlbuf_4 from 2.88 to 2.40 um
(issue 14's figures in brackets):

========================= ============================
core                      38.40 x 30.24 um (1161.22 um²)
cell area, fill apart     974.33 um² (996.11)
utilisation               83.9% (85.8%)
core area per bit         72.58 um²
cell area per bit         60.90 um² (62.26)
========================= ============================

The core is a fixed value in flow/pnr.tcl, so the smaller cells lower the utilisation, not the core
area per bit.

================= ===== ==========
cell              count area, um²
================= ===== ==========
cem_lat2rd_1      4     174.18
cem_lat2_1        4     116.12
cem_a22oi_rd_1    4     87.09
cem_wdrv_2        4     58.06
cem_wlbuf_4       6     108.86
sg13g2_dfrbpq_1   4     195.96
sg13g2_lgcp_1     4     108.86
sg13g2_a21oi_1    4     36.29
sg13g2_nor2_1     4     29.03
sg13g2_nor3_1     4     36.29
sg13g2_inv_1      3     16.33
sg13g2_tiehi      1     7.26
================= ===== ==========

- ``signoff run signoff/cemgen.toml`` on the same tree passed routed drc (no marker) and lvs (594
  devices match: the read drivers' X devices are wider), and found all five release-1 cells in the
  block as now drawn; the write-hold bench gave 2076.3, 2124.6 and 2050.5 ps at typ, slow and fast
  (doc/write_hold.rst). Its other six items are the release 2 and 3 cells, not drawn yet, each a row
  of signoff/pending.
- At 4x4 the kit cells of the control (flops, clock gates and gates: 430 um²) take more area than the
  storage and read cells together (377 um²). We make no comparison with a register file of kit cells
  alone here; that is the area study's.
- The core size is a fixed value in flow/pnr.tcl, not the result of a search. Probes of this flow on the
  same netlist routed with 10 kit rows by 80 sites (70%), with 8 rows by 80 sites (87%, the one kept)
  and by 76 sites (92%, not taken through signoff); at 74 sites (94%) detailed placement failed. We
  keep 80 sites for room when release 2 cells join the block; the search for the smallest core is the
  area study's.
- Detailed placement first looks for the nearest free site of each cell; where none is found, a
  rip-up step re-places the cells nearby, and its result changes with memory layout (the thread
  count, even the folder's name), while global placement gave the same positions at 1 to 6 threads
  (probes of 2026-12-21). With this issue's LEFs the first search failed for one sg13g2_dfrbpq_1
  and the rip-up step did not rescue it (DPL-0036). Global placement's pin-density inflation had
  left gaps between the double-height cells too short for the 27-site flop; flow/pnr.tcl now sets
  ``-disable_pin_density_adjust``. In the runs below build/block/pnr.log showed "Diamond Move
  Failure: 0", which the flow does not check. Probed on copies: the current LEFs, the LEFs before this issue and the rf_we_swapped fault all
  placed at the first search, at 1, 2, 4 and 6 threads, with byte-identical DEFs; with made-up
  widths of cem_a22oi_rd_1, cem_wlbuf_4 and cem_wdrv_2 from 4 to 8 sites, 175 of 200 netlists did
  (55 without the flag), so much wider cells could bring the failure back.
