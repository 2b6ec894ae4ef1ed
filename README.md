# cemgen

cemgen generates double-height latch-array and register-file cells for IHP SG13G2. We write one TOML
spec per cell. The generator builds the cell's transistor network from it: the pull-down comes from the
output-low condition and the pull-up is its dual. A switch-level checker tries every input state on that
network. The generator then orders the device columns so that diffusion is shared, plans the Metal1
tracks, and writes a Magic Tcl script that Magic 8.3 runs in batch. A LEF abstract and a functional
Verilog model come from the same build. The cells are for library maintainers who need small register
files that take less area than flip-flops and muxes from sg13g2_stdcell. A cell only counts once it is
clean in the kit's DRC and LVS, works after extraction, abuts kit cells, and routes in a real block.

## Set-up

| command | what it does |
|---|---|
| `make cells` | builds the library: netlists, Magic layouts, LEF in build/, the switch-level check, `signoff extract`, and `make char`: the characterisation of both corners, Liberty, the delay bench decks and Verilog with specify delays |
| `make corners` | runs signoff's logic, spec and arcs checks at every corner of the specification (`signoff run signoff/cemgen.toml --only logic,spec,arcs`), on the views of `make cells`; it passes on SIGNOFF PARTIAL and fails on SIGNOFF FAIL or SIGNOFF ERROR |
| `make check` | passes the tests: pytest, `make cells`, `make cases` (our layout test cases through the switch check and signoff's drc, lvs and pex), `make size-check` (one real area loop), `make block` (the routed 4x4 register file), `make gls` (its gate-level simulation), then `signoff run signoff/cemgen.toml`, which must end in SIGNOFF PASS or SIGNOFF OPEN; it then prints signoff/pending |

`make update-views` runs `make cells` and copies the built LEF, Liberty, Verilog and delay bench decks
into lef/, lib/, verilog/ and benches/ for a commit. `make size CELL=NAME` runs the area loop of one
cell outside CI: it shrinks device groups while every delay row holds with 1% to spare, records each
step in doc/runs/size-NAME.csv and writes the kept widths into the spec's `shrink` table
(doc/area_loop.rst); `make check` runs cem_wdrv_2's loop once and requires the widths of its spec.
`make clean` removes build/.

The project needs these tools on PATH, with `PDK_ROOT` pointing at a folder that holds ihp-sg13g2:
- `signoff`, the project's tested sign-off command (`signoff help`). Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- Magic 8.3, KLayout, netgen and ngspice, which signoff and the generator call.
- Yosys, OpenROAD and Icarus Verilog (iverilog, vvp) for the block, and OpenROAD-flow-scripts at
  `FLOW_HOME` for the platform's extraction rules (rcx_patterns.rules), which flow/pnr.tcl reads
  where they lie.
- Python 3.11 with pytest and the klayout package (for the tests of flow/def2gds.py), GNU make, patch
  and awk. .ci/run installs the Debian and Python packages.

## Template

Every cell uses these numbers.

| item | value |
|---|---|
| cell height | 7.56 um, two rows of 3.78 um |
| site | `cemgen_dh`, CLASS CORE, SIZE 0.48 BY 7.56, SYMMETRY X Y, in lef/cemgen_dh.lef |
| cell width | a multiple of 0.48 um |
| rails | Metal1, 0.44 um wide, across the full width; VSS centred on y = 0 and y = 7.56, VDD centred on y = 3.78 |
| NWell | one band from y = 1.75 to y = 5.81 um around the VDD rail, extended 0.24 um past both sides |
| devices | sg13_lv_nmos and sg13_lv_pmos with l = 0.13 um; NMOS next to the VSS rails, PMOS next to the VDD rail |
| ties | ptap under each VSS rail and ntap under the VDD rail, as the kit's cells tie them (no tap cell) |
| pins | Metal1 pins on y = 0.42·k, Metal2 pins centred on x = 0.48·k; only the rails touch the cell sides |
| rows in a block | `initialize_floorplan -site CoreSite -additional_sites cemgen_dh`; a double-height row sits on a pair of kit rows, R0 below and MX above, so the core starts with VSS at its bottom |

The lower half is drawn like a kit row and the upper half is its mirror. Rules that the generator keeps:
- pFET Activ near a side starts 0.15 um from it, or 0.56 um or more away. An end node within 0.18 um of a
  side carries a 0.12 um Activ tab, so the pSD that Magic grows stays level with a kit neighbour's.
- Metal2 stays 0.5 um or more from each rail's centre line. A net that must reach the other half
  crosses the VDD rail in GatPoly or in pFET Activ, through a gap in the ntap strip.
- nFETs start 0.33 um from the ptap Activ and pFETs end 0.33 um from the ntap Activ (pSD.i, pSD.j).
- Channel Metal1 lies on the tech LEF's Metal1 tracks (y = 0.42·k) and is 0.24 um high. Each signal pin
  holds a Via1 landing under a Metal2 track (x = 0.48·k).
- Where a wide and a narrow finger share a node, the wide finger's Activ runs 0.04 um past the node's
  centre, so that it holds 0.23 um past its own gate (Act.c).
- The ntap strip leaves 0.37 um around a GatPoly crossing. With pFETs on both sides of a lone
  crossing, Magic fills pSD into the gap, and a 0.27 um gap left a 0.21 um pSD neck (pSD.a).

## Cells

Bit 0 of a two-bit cell is in the lower half and bit 1 is in the upper half. In the ROM cell
cem_rom4_1_pPPPP, the leftmost digit of the pattern is BL0, and 1 means that the bit's drain contact is
present, so that bit reads 0 while WL is 1.

| cell | release | function | built | size (um) | kit twin, area (um²) |
|---|---|---|---|---|---|
| cem_a22oi_rd_1 | 1 | Y = !(A1&A2 \| B1&B2) | yes | 2.88 x 7.56 = 21.77 | sg13g2_a22oi_1, 10.89 |
| cem_wdrv_2 | 1 | X = A, write-bitline driver | yes | 1.92 x 7.56 = 14.52 | sg13g2_buf_2, 9.07 |
| cem_wlbuf_4 | 1 | X = A, word-line buffer | yes | 2.40 x 7.56 = 18.14 | sg13g2_buf_4, 14.52 |
| cem_lat2_1 | 1 | two latches, one WE | yes | 3.84 x 7.56 = 29.03 | 2 x sg13g2_dlhq_1, 61.69 |
| cem_lat2rd_1 | 1 | two latches with tri-state read drivers | yes | 5.76 x 7.56 = 43.55 | 2 x (sg13g2_dlhq_1 + sg13g2_ebufn_2), 97.98 |
| cem_lat2rd_2, cem_wldec2_1, cem_a22oi_rd_2, cem_wdrv_4 | 2 | | no | | |
| cem_rom4_1_p1010, cem_camb_1 | 3 | | no | | |

The sizes are the cell widths of the area loop's runs (`make size CELL=NAME` of 2026-12-21, records
in doc/runs/size-NAME.csv, each naming its commit: 5598603 for cem_wdrv_2, 518688c for the other
four). The device widths are in each spec: its first sizes, and the `shrink` table that the loop
kept (doc/area_loop.rst). The five built cells
pass signoff's drc, abutment (beside sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and
sg13g2_fill_1), lvs, pex, lef, original and logic at both corners (`signoff run` of 2026-12-21 after
`make update-views`). cem_lat2_1 meets its area goal of 30.84 um² (8 sites). cem_lat2rd_1 misses its
goal of 36.29 um² (10 sites) by two sites; signoff/pending says where the area goes. The three gates
still take 1.25 to 2.0 times the area of their kit twins. Three sites (1.44 um) hold one contacted
gate column a half, and a net of diffusion that must cross the VDD rail costs columns of its own.
The area loop gave cem_wlbuf_4 one site (6 to 5); it gave the other cells none, and cem_lat2rd_1
keeps its first size. cem_a22oi_rd_1 fits
5 sites on both halves (tests/cases/ly_a22oi_both.toml, at the sizes of issue 14), but its output's
diffusion and wiring grow and its typical delay would miss its limit (229.1 against 226 ps), so it
stays in one half.

Delays at the specification's point (96.6 ps, 23.4 fF times the drive), from our delay bench in the
`make update-views` run of 2026-12-21 on the committed sizes; doc/char.rst gives the method
and doc/area_loop.rst the first sizes that made the nine rows that missed hold:

| row | typ (ps) | limit | slow (ps) | limit |
|---|---|---|---|---|
| cem_lat2_1 D to Q | 252.7 | 277 | 387.3 | 417 |
| cem_lat2_1 WE to Q | 243.6 | 252 | 372.3 | 384 |
| cem_lat2rd_1 RE to RBL | 228.9 | 232 | 348.3 | 378 |
| cem_lat2rd_1 D to RBL | 322.5 | 405 | 504.7 | 622 |
| cem_lat2rd_1 WE to RBL | 332.6 | 379 | 521.0 | 582 |
| cem_a22oi_rd_1 any input to Y | 212.7 | 226 | 318.7 | 334 |
| cem_wdrv_2 A to X | 159.9 | 165 | 231.8 | 238 |
| cem_wlbuf_4 A to X | 184.2 | 189 | 269.1 | 273 |

All sixteen rows hold, each by 1% or more.

### The latch cells

Each bit of cem_lat2_1 is a clocked inverter that writes X = !D while WE is 1, an output inverter
Q = !X, and a keeper: a clocked inverter from Q that holds X while WE is 0. One WE inverter serves both
bits. The keeper is drawn at the least contacted width, 0.30 um (design review B3). The other devices
start at 0.55 um, so that four channel tracks stay free, except the WE inverter at 0.825 um; the area
loop then kept the write stack's nFETs at 0.44 um (doc/area_loop.rst). The keeper reads the output pin Q, which saves an
inverter a bit; sg13g2_dlhq_1 buffers its output instead, so here a heavy disturbance on Q reaches the
stored node, and the setup a bit needs grows with Q's load. Liberty therefore allows Q0 and Q1 at most
23.4 fF (max_capacitance), and each setup and hold entry is the worst at 1 fF and at 23.4 fF, with
the other bit moving either way or standing at either level. A stored node that Q cannot reach needs a
seventh column in the lower half, 9 sites against the 8 of the area goal (doc/char.rst, section
"Setup and hold"). cem_lat2rd_1's entries are the worst at 1 fF and 0.3 pF on RBL.

cem_lat2rd_1 adds, per bit, a clocked inverter from X that drives RBL = Q while RE is 1. Its enable
devices sit next to RBL, so that RBL in three-state sees no inner node, and the stack is tapered: pFETs
of 1.12 um (X) and 0.825 um (RE_N), nFETs of 0.955 um (X) and 0.55 um (RE). Each half has its own RE
inverter (nFET 0.55 um, pFET 0.30 um): the two RE gates line up as one poly line through the VDD rail,
which is how RE reaches both read drivers without a crossing of its own. The cell is committed at its
first size: with the widths its area loop kept, signoff's arcs found its hold tables short of an RBL
that stands (listed miss miss:char:hold_glitch_at_rbl, doc/area_loop.rst).

In both cells the write clock's nFET and the keeper clock's pFET share a column, and the other way
round, so that WE and WE_N each run through both halves as one pFET gate line. In each half, WE's
nFET gate joins the WE line by a GatPoly bar, and WE_N's two gates take contacts above and below that
bar. The stick order is given in each spec's `[layout]` table.

| cell | Metal2 straps (nodes whose nFET and pFET contacts share a column) |
|---|---|
| cem_lat2_1 | WE_N and X0 below, X1 and Q1 above |
| cem_lat2rd_1 | WE_N, X0, RE_N0 and RBL0 below, X1, Q1, RE_N1 and RBL1 above |

## Layout

- Each half has an nFET row beside its VSS rail, a pFET row beside the VDD rail, and a channel between
  them. A stage sits in the half its spec names, or with `half = "both"` its columns are shared
  between the halves: parallel fingers, parallel branches or series groups go one way or the other.
  The planner tries every share (at most 256, else the cell fails with the count), the evenest
  first, and keeps the narrowest plan; build/layout/NAME.txt says which devices each half holds.
- The two halves may start one grid column (0.255 um) apart, and up to three empty grid columns may
  stand at either side, where a crossing can pass beside both halves' devices. A pFET end node one
  column in from a side runs its Activ on to 0.15 um from that side, as the right-hand node already
  did. The planner also tries each column order mirrored.
- Fingers: each device is split into the fewest fingers that fit its row, with a width of its own,
  so a 0.30 um keeper sits in one row with 0.55 um devices.
- Order (cemgen.order): a column holds an nFET and a pFET finger of one gate, or of two gates (a split
  column). The search follows Euler paths through each row's graph: it continues a diffusion run
  wherever a column shares the run's end net, and after a break starts the next run at a net of
  odd degree in what is left of the row. It is exact within those rules, pruned by the runs that
  the rest of the graph still needs; past 20,000 steps a half fails with an error that names the
  cell and the count.
- The automatic order pairs fingers of one gate only; split columns come from a `[layout]` table.
  Without their tables the two latch cells find no plan that routes.
- A spec's `[layout]` table gives the stick order instead: `lower` and `upper` list the columns from
  the left, "G" for an nFET and a pFET gated by G, "N/P" for a split column, "G/" or "/P" for one
  row, "" for an empty column; `tracks.lower.NET = 1.68` puts a net's trunk on a track. The
  generator then only fills the columns (trying up to four ways of flipping source and drain that
  join) and routes.
- Channel (cemgen.channel): trunks lie on the Metal1 tracks (y = 0.42·k) that the devices leave;
  each net is cut at its terminal columns (doglegs), a constraint graph orders the segments where
  strips rise and fall, and tracks fill from one side in left-edge order, with backtracking over at
  most 600 placements. Gate contacts sit on a segment's track in the gate's column, hung on the node
  beside it, or on another track with a Metal1 stub. A segment between two gates may be a GatPoly
  bar, which passes under Metal1.
- A node with its nFET and pFET contacts in one column is joined by a Metal1 strip, split (each strip
  to its own trunk, joined through the net's gate), or by a vertical Metal2 strap, fewest straps
  first. A net met only by contacts of one row may run on Metal2 over that row.
- Crossings: pFET gates of one net in one column of both halves form one poly line through the VDD
  rail. A net with a pFET node in one column of both halves may cross in pFET Activ: a 0.15 um strip
  from one pFET row to the other under the rail, with the ntap cut back 0.29 um around it, and at
  least a whole ntap piece (0.41 um) left at each side of the cell so that its pSD keeps off a
  neighbour's ntap. A net that pFET Activ alone joins (no gate, no port) gets no contacts. A net that
  needs to cross otherwise (a drain net as well as a gate net) runs its pFET gate on into the other
  half, or crosses in GatPoly in a column free of pFET Activ in both halves. A plan in which a net
  has no crossing fails, naming the net.
- A net with diffusion in both halves (the output or an inner node of a stage on both halves) puts
  its crossing's GatPoly in series with the devices of one half. Its run, from the VDD rail to the
  pad in each half, is at most 5.0 um (38 squares of 0.13 um poly); a plan past it is dropped, and a
  cell left with none fails, naming the net, its column and its run.
- Pin access (cemgen.layout.choose_landings): every pin gets a Via1 landing on its trunk under a
  Metal2 track that a router can use beside the other pins: clear of the cell's Metal2 (M2.b) and
  Via1 (V1.b), off the side tracks, and no two pins of a half on one track; a trunk grows by up to
  four columns to reach one. A pin with Metal2 of its own may be reached there. The LEF lists every
  Via1 of the cell as an obstruction. A pin's Metal2 strap lies on its contact column, which is not
  always on x = 0.48·k (RBL0 and RBL1 of cem_lat2rd_1 are centred on 5.40 um), so the template's
  Metal2 pin rule is not met there; the block still routed, and passed DRC and LVS, with them.
- build/layout/NAME.txt prints each cell's plan.

## The register file block

`make block` builds a 4-word by 4-bit register file from all five release-1 cells: cemgen.array
writes the storage array, Yosys maps the control to sg13g2_stdcell, OpenROAD places and routes it on
kit rows and cemgen_dh rows, and KLayout merges one GDS. signoff's `routed` check runs DRC and LVS
on it. doc/rf.rst gives the organisation, the write scheme and its hold margin, the flow and the
block's figures; doc/write_hold.rst the write-path bench.

## Repository

| path | contents |
|---|---|
| cemgen/ | spec, boolean, network, switch (checker), template, order, channel, layout (the plan), geometry, magic, lef, liberty, verilog, views (the `make views` driver), size (the area loop), array (the register file's storage array), writepath (the write-path bench) |
| cells/ | one TOML spec per cell |
| flow/ | the register file: rf4x4.v (control RTL), rf4x4.toml (array size), gen/ (the array, generated), synth.tcl, pnr.tcl, def2gds.py, tb_rf4x4.v and gls.mk |
| cemgen/char/ | characterisation: ngspice sessions, programs, constraint search, tables, the delay bench writer, second calculations |
| lef/, lib/, verilog/ | committed views, generated, held to the build by signoff's `[[rebuilt]]` |
| benches/ | delay.sp (signoff's delay bench) and its corner decks, generated; write_hold.sp (the write-path template) |
| signoff/ | cemgen.limits.toml (the locked specification), cemgen.toml, pending, cases.toml (layout test cases through signoff's drawn checks, `make cases`) |
| tests/ | pytest; cases/ holds our inputs, fixtures/ files taken from runs (each says which in its first line), faults/ the planted-fault patches |
| doc/ | design_review.rst, char.rst (characterisation), char_checks.rst (second calculations), area_loop.rst (first sizing and the area loop), rf.rst, write_hold.rst, and run records in doc/runs/ |
