"""Second calculations of figures that signoff does not re-simulate, each compared once.

kit: the kit twin of cem_wdrv_2 (sg13g2_buf_2, schematic netlist) through our delay bench at both corners,
against the kit's Liberty. hand: first-order RC estimates of both Y edges of cem_a22oi_rd_1 from A1 with
A2=1 B1=0 B2=0, each against the delay bench: Y fall through the A1 and A2 nFETs in series, Y rise through
the A1 pFET in series with B1 || B2, with the bench's input ramp; the two estimates must lie far enough
apart that a swapped edge misses. setup: one setup_falling entry of cem_lat2_1 against two plain
transients. step: the delay sessions' step rule against a 1 ps largest step, at 8 table points of one gate
and one latch arc (outside CI). Each prints a line per comparison and exits 1 on a miss or an error. A miss
of a kind whose row miss:char:second_KIND is in signoff/pending is a listed miss and exits 0; a pass while
the row is listed exits 1, since the row must go.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import liberty
from .. import spec as specmod
from . import bench, deck, ngspice, program, run
from .deck import LOADS, RAMP, SLEWS, SPEC_LOAD, SPEC_SLEW, node
from .ngspice import TYP, Corner, NgspiceError

CELLS = run.ROOT / "cells"
RUNS = run.RUNS / "second"
LIB = run.ROOT / "build" / "views" / "lib" / "cemgen_typ_1p20V_25C.lib"
PENDING = run.ROOT / "signoff" / "pending"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
EDGES = ("rise", "fall")
PS = 1e12

# TOLERANCES
# the kit's schematic twin ran 9% faster than its tables; a factor 2 is -50% or +100%
TWIN_TOL = 0.15           # each edge, of the kit's figure
# the kit's rise and fall differ by under 3%, so only the two edges' ratios to the kit tell an exchange
TWIN_BIAS = 0.02
HAND_TOL = 0.15           # of the estimate
SETUP_SHIFT = 0.3         # of |s|
SETUP_LEAST_NS = 0.010    # the shift where 30% of |s| is less
SETTLE_NS = 2.0

# THE CASES
TWIN_OF = "cem_wdrv_2"
# the stage the area loop shrank (Y nFETs 0.74 to 0.59 um); its estimates lie 23.5% apart, a listed miss
HAND_CELL, HAND_PROG, HAND_IN, HAND_OUT = "cem_a22oi_rd_1", "A1", "A1", "Y"
# output edge: input edge, devices, rail and the path's stages from the output; a tuple is gates in parallel
HAND_PATHS = {"fall": ("rise", NMOS, "VSS", ("A1", "A2")),
              "rise": ("fall", PMOS, "VDD", ("A1", ("B1", "B2")))}
HAND_SIDE = {"A2": 1, "B1": 0, "B2": 0}
SETUP_CELL, SETUP_PIN = "cem_lat2_1", "D0"
# unequal slews: a data edge placed by its start, not its 50% point, would be off by half its ramp (430 ps)
SETUP_POINT = (1, 0)      # D0 516.36 ps, WE 18.6 ps


class SecondError(ValueError):
    pass


# COMPARISON
def within(first: float, second: float, tol: float) -> bool:
    """first lies within tol (a fraction) of second, bounds included."""
    return abs(first - second) <= tol * abs(second)


def off(first: float, second: float) -> str:
    return f"{(first / second - 1) * 100:+.1f}%"


def verdict(ok: bool) -> str:
    return "pass" if ok else "MISS"


def twin_misses(got: dict[str, float], kit: dict[str, float], tol: float = TWIN_TOL,
                bias: float = TWIN_BIAS) -> list[str]:
    """Each edge within tol of the kit's, and both edges off the kit by the same ratio within bias."""
    misses = [e for e in EDGES if not within(got[e], kit[e], tol)]
    if abs(got["rise"] / kit["rise"] - got["fall"] / kit["fall"]) > bias:
        misses.append("bias")
    return misses


def twin_unseen(got: dict[str, float], kit: dict[str, float]) -> list[str]:
    """Errors that the twin check would let through: a factor 2 either way, rise and fall exchanged."""
    tries = {"twice": {e: 2 * v for e, v in got.items()}, "half": {e: v / 2 for e, v in got.items()},
             "exchanged edges": {"rise": got["fall"], "fall": got["rise"]}}
    return [name for name, x in tries.items() if not twin_misses(x, kit)]


def hand_unseen(got: dict[str, float], estimate: dict[str, float]) -> list[str]:
    """Errors that the hand check would let through: each edge's figure twice or half against its own
    estimate, and against the other edge's estimate (a swapped edge)."""
    flip = {"rise": "fall", "fall": "rise"}
    tries = {}
    for e in EDGES:
        tries[f"{e} twice"] = (2 * got[e], e)
        tries[f"{e} half"] = (got[e] / 2, e)
        tries[f"{e} as {flip[e]}"] = (got[e], flip[e])
    return [name for name, (x, e) in tries.items() if within(x, estimate[e], HAND_TOL)]


def hand_apart(estimate: dict[str, float]) -> bool:
    """The two estimates' tolerance bands do not meet, so no figure within tolerance of one estimate can
    pass for the other edge."""
    lo, hi = sorted(estimate.values())
    return hi * (1 - HAND_TOL) > lo * (1 + HAND_TOL)


# KIT LIBERTY
def kit_spice() -> Path:
    return Path(ngspice.pdk_root(), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def kit_lib(corner: Corner, folder=None) -> Path:
    folder = Path(folder) if folder else Path(ngspice.pdk_root(), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
    return folder / f"sg13g2_stdcell_{corner.name}.lib"


def read_cell(path, name: str) -> liberty.Cell:
    cells = liberty.read(path)
    if name not in cells:
        raise SecondError(f"{path}: no cell {name}")
    return cells[name]


def interpolate(index: list[float], row: list[float], x: float, where: str) -> float:
    """Linear between the two index values around x; x outside the index is an error."""
    if len(index) != len(row) or not index:
        raise SecondError(f"{where}: {len(row)} values against an index of {len(index)}")
    eps = 1e-12
    if not index[0] - eps <= x <= index[-1] + eps:
        raise SecondError(f"{where}: {x:g} lies outside the index, {index[0]:g} to {index[-1]:g}")
    for k in range(len(index) - 1):
        a, b = index[k], index[k + 1]
        if a - eps <= x <= b + eps:
            return row[k] + (row[k + 1] - row[k]) * (x - a) / (b - a)
    return row[0]


def table_at(t: liberty.Table, slew: float, load: float, where: str) -> float:
    """A delay table at one slew and load, each on the table's own index."""
    if not t.index_2:
        raise SecondError(f"{where}: a table of one index, not slew by load")
    rows = [interpolate(t.index_2, r, load, f"{where} load") for r in t.values]
    return interpolate(t.index_1, rows, slew, f"{where} slew")


def edges_at(cell: liberty.Cell, where: str, slew: float, load: float, types=("combinational",),
             related: str | None = None, output: str | None = None) -> dict[str, float]:
    """cell_rise and cell_fall (ps) at one point, each the greatest over the arcs that match, when arcs
    included."""
    arcs = [a for a in cell.arcs if a.type in types and related in (None, a.related) and output in (None, a.output)]
    if not arcs:
        raise SecondError(f"{where}: {cell.name} has no {' or '.join(types)} arc"
                          f"{f' from {related}' if related else ''}{f' to {output}' if output else ''}")
    got = {}
    for edge in EDGES:
        key = f"cell_{edge}"
        values = [table_at(a.tables[key], slew, load, f"{where}: {cell.name} {a.related}->{a.output} {key}") * 1e3
                  for a in arcs if key in a.tables]
        if not values:
            raise SecondError(f"{where}: {cell.name} has no {key} table on its {types[0]} arcs")
        got[edge] = max(values)
    return got


# BENCH EVENTS
MEAS = re.compile(r"(?m)^\.meas tran (\w+) trig v\((\w+)\) val='vdd/2' td=\S+ (rise|fall)=1 "
                  r"targ v\((\w+)\) val='vdd/2' td=\S+ (rise|fall)=1$")


@dataclass(frozen=True)
class Edge:
    name: str                # the bench's measure
    prog: str
    event: program.Event


def bench_edges(cell: program.Cell, text: str) -> list[Edge]:
    """Each event of the cell that the bench deck times, with its measure; the measure's own nodes and
    edges must be the event's."""
    found = {m.group(1): m.groups()[1:] for m in MEAS.finditer(text)}
    short = cell.name.removeprefix("cem_")
    got = []
    for prog in program.programs(cell):
        tag = f"{short}_{prog.name.lower()}"
        for n, e in enumerate(prog.events):
            name = f"d{tag}_{n}"
            if name not in found:
                continue         # an event of no delay row
            want = (f"{tag}_{node(e.related)}", e.edge, f"{tag}_{node(e.output)}", e.out_edge)
            if found[name] != want:
                trig, edge, targ, out = found[name]
                raise SecondError(f"the bench times {name} from {trig} {edge} to {targ} {out}, but its event is "
                                  f"{e.related} {e.edge} to {e.output} {e.out_edge}")
            got.append(Edge(name, prog.name, e))
    if not got:
        raise SecondError(f"the bench deck times no event of {cell.name}")
    return got


def side(e: program.Event) -> dict[str, int]:
    return {k: int(v) for k, v in (w.split("=") for w in e.side.split())} if e.side != "-" else {}


# KIT TWIN
def twin_ports(path: Path, kit_cell: str, cell: program.Cell) -> list[str]:
    """The kit cell's .subckt ports, which must be our cell's pins and the rails."""
    if not Path(path).is_file():
        raise SecondError(f"{path}: no such kit netlist")
    ports = run.subckt_ports(path, kit_cell)
    if sorted(ports) != sorted([*cell.inputs, *cell.outputs, "VDD", "VSS"]):
        raise SecondError(f"{path}: .subckt {kit_cell} has ports {' '.join(ports)}, not the pins of {cell.name}")
    return ports


def twin_deck(cell: program.Cell, ports: list[str], kit_cell: str, spice: Path, corner: Corner) -> str:
    """The bench's own body for cell, with cell standing for the kit's netlist of kit_cell."""
    lines, _ = bench.body([cell], {cell.name: ports})
    title = (f"kit twin {kit_cell} through the delay bench as {cell.name}, 96.6 ps and 23.4 fF times the drive, "
             f"at {corner.name}; written by cemgen.char.second")
    wrap = [f"* {cell.name} here is the kit's {kit_cell} from its schematic netlist, so that the bench's "
            f"{cell.name} row times it",
            f".subckt {cell.name} {' '.join(ports)}", f"xkit {' '.join(ports)} {kit_cell}", f".ends {cell.name}"]
    return "\n".join([title, ngspice.header(corner), f".include {spice}", *wrap, *lines, ".end"]) + "\n"


def load_name(cell: program.Cell) -> str:
    return f"{cell.name.removeprefix('cem_')}_load_ff"


def read_twin(log: Path, edges: list[Edge], load: str) -> tuple[dict[str, float], float]:
    """Each output edge's figure (ps), the greatest of its events, and the load the bench printed (fF)."""
    values = ngspice.read_log(log, [e.name for e in edges] + [load])
    got: dict[str, float] = {}
    for x in EDGES:
        mine = [values[e.name.lower()] * PS for e in edges if e.event.out_edge == x]
        if not mine:
            raise SecondError(f"{log}: no {x} event is timed")
        got[x] = max(mine)
    return got, values[load.lower()]


def kit(a) -> bool:
    sp = specmod.load(CELLS / f"{TWIN_OF}.toml")
    cell = program.Cell(sp)
    twin = sp.reference
    (inp,), (out,) = cell.inputs, cell.outputs
    slew, load = SLEWS[SPEC_SLEW], LOADS[SPEC_LOAD] * cell.drive
    tables = {}
    for corner in ngspice.CORNERS:
        path = kit_lib(corner, a.kit_lib)
        tables[corner.name] = edges_at(read_cell(path, twin), str(path), slew, load, related=inp, output=out)
    spice = Path(a.kit_spice).resolve() if a.kit_spice else kit_spice()
    ports = twin_ports(spice, twin, cell)
    ok = True
    for corner in ngspice.CORNERS:
        text = twin_deck(cell, ports, twin, spice, corner)
        edges = bench_edges(cell, text)
        folder = Path(a.runs) / "kit" / corner.name
        bench.run_deck(text, [e.name for e in edges] + [load_name(cell)], spice.parent, folder)
        got, load_ff = read_twin(folder / "delay.log", edges, load_name(cell))
        ref = tables[corner.name]
        head = f"kit {corner.name}"
        print(f"{head}: {twin} {inp}->{out} in {folder}, {slew * 1e3:g} ps")
        same = abs(load_ff - load * 1e3) < 0.01
        print(f"{head} load: bench {load_ff:g} fF, kit index {load * 1e3:g} fF: {verdict(same)}")
        misses = twin_misses(got, ref)
        for e in EDGES:
            print(f"{head} {e}: bench {got[e]:.1f} ps, kit {ref[e]:.1f} ps, {off(got[e], ref[e])}, "
                  f"tolerance {TWIN_TOL:.0%}: {verdict(e not in misses)}")
        r = {e: got[e] / ref[e] for e in EDGES}
        print(f"{head} bias: rise {r['rise']:.3f} and fall {r['fall']:.3f} of the kit, "
              f"{abs(r['rise'] - r['fall']):.1%} apart, tolerance {TWIN_BIAS:.0%}: {verdict('bias' not in misses)}")
        unseen = twin_unseen(got, ref)
        print(f"{head} blind: twice, half and exchanged edges each miss: {verdict(not unseen)}"
              + (f" ({', '.join(unseen)} would pass)" if unseen else ""))
        ok &= same and not misses and not unseen
    return ok


# EXTRACTED NETLIST
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\Z")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float             # um


def spice_number(word: str, where: str) -> float:
    m = NUMBER.match(word)
    if not m:
        raise SecondError(f"{where}: {word!r} is not a number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def read_netlist(path: Path, cell: str) -> tuple[list[Device], list[tuple[str, str, float]]]:
    """The MOSFETs and the capacitors (fF) of one .subckt."""
    text = ngspice.read_text(path, "extracted netlist")
    lines: list[tuple[int, str]] = []
    for k, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((k, line))
    inside, seen = False, False
    devices, caps = [], []
    for k, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}: line {k}"
        if head == ".subckt":
            inside = words[1:2] == [cell]
            seen |= inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5:
                raise SecondError(f"{where}: expected drain, gate, source, bulk and model, got {' '.join(nodes)}")
            if nodes[4] not in (NMOS, PMOS):
                continue
            if "w" not in params:
                raise SecondError(f"{where}: {words[0]} has no w")
            d, g, s, _, model = nodes
            devices.append(Device(words[0], model, d, g, s, round(spice_number(params["w"], where) * 1e6, 6)))
        elif inside and head[0] == "c":
            if len(words) < 4:
                raise SecondError(f"{where}: expected a capacitor's two nodes and value")
            caps.append((words[1], words[2], spice_number(words[3], where) * 1e15))
    if not seen:
        raise SecondError(f"{path}: no .subckt {cell}")
    if not devices:
        raise SecondError(f"{path}: no {NMOS} or {PMOS} in {cell}")
    return devices, caps


def stage_name(gates: tuple[str, ...]) -> str:
    return " || ".join(gates)


def stack(devices: list[Device], path: Path, out: str, stages, model: str,
          rail: str) -> list[tuple[tuple[str, ...], float]]:
    """The stages in series from out to the rail, nearest the output first: (gates, width). A stage is a
    gate or a tuple of gates in parallel between the same two nodes; parallel gates and fingers add."""
    want = [(s,) if isinstance(s, str) else tuple(s) for s in stages]
    name = f"the {model} path of {', '.join(stage_name(s) for s in want)} from {out} to {rail}"
    left, at, got = list(want), out, []
    while left:
        asked = {g for s in left for g in s}
        here = [d for d in devices if d.model == model and d.g in asked and at in (d.d, d.s)]
        gates = {d.g for d in here}
        found = [s for s in left if gates & set(s)]
        if len(found) != 1:
            raise SecondError(f"{path}: {name}: no single stage of "
                              f"{' or '.join(stage_name(s) for s in left)} on {at}")
        s = found[0]
        missing = [g for g in s if g not in gates]
        if missing:
            raise SecondError(f"{path}: {name}: no {model} of {' or '.join(missing)} beside "
                              f"{stage_name(tuple(g for g in s if g in gates))} on {at}")
        nxt = {d.s if d.d == at else d.d for d in here}
        if len(nxt) != 1:
            raise SecondError(f"{path}: {name}: {stage_name(s)} on {at} goes on to "
                              f"{' and '.join(sorted(nxt))}, not to one node")
        got.append((s, sum(d.w for d in here)))
        left.remove(s)
        at = nxt.pop()
    if at != rail:
        raise SecondError(f"{path}: {name} ends on {at}")
    return got


def net_capacitance(caps: list[tuple[str, str, float]], net: str) -> float:
    """Every capacitor with one end on net, to whatever the other end is (fF)."""
    return sum(c for a, b, c in caps if net in (a, b) and a != b)


# HAND ESTIMATE
def op_deck(corner: Corner) -> str:
    return "\n".join([
        f"saturation current of 1 um {NMOS} and {PMOS} with gate and drain at the rails, at {corner.name}; "
        f"written by cemgen.char.second",
        ngspice.header(corner),
        "vdn dn 0 'vdd'", "vgn gn 0 'vdd'", f"xn dn gn 0 0 {NMOS} w=1u l=0.13u",
        "vsp sp 0 'vdd'", "vdp dp 0 0", "vgp gp 0 0", f"xp dp gp sp sp {PMOS} w=1u l=0.13u",
        ".control", "op", "let idsat_n = -i(vdn)", "let idsat_p = i(vdp)",
        'echo "idsat_n = $&idsat_n"', 'echo "idsat_p = $&idsat_p"', ".endc", ".end"]) + "\n"


def r_units(log: Path, vdd: float) -> dict[str, float]:
    """R_eq = 0.75 VDD / I_Dsat of 1 um of each device (ohm um)."""
    values = ngspice.read_log(log, ["idsat_n", "idsat_p"])
    got = {}
    for model, key in ((NMOS, "idsat_n"), (PMOS, "idsat_p")):
        if not values[key] > 0:
            raise SecondError(f"{log}: {key} is {values[key]:g} A, not a current into the device")
        got[model] = 0.75 * vdd / values[key]
    return got


def ramp_delay(step_ps: float, ramp_ps: float) -> float:
    """The step delay with the input ramp: the drive grows linearly from nothing at the input's 50% point to
    full at the ramp's end, so it lags a step by a quarter of the ramp once the output crosses after the
    ramp's end, and by sqrt(ramp x step) from the 50% point before."""
    if step_ps >= ramp_ps / 4:
        return step_ps + ramp_ps / 4
    return math.sqrt(ramp_ps * step_ps)


def step_delay(r_ohm: float, c_ff: float) -> float:
    """t_p = 0.69 R C (ps)."""
    return 0.69 * r_ohm * c_ff * 1e-3


def pick(edges: list[Edge], prog: str, related: str, edge: str, output: str, state: dict[str, int]) -> Edge:
    """The one event of prog with these edges whose side state holds state; the rest of its side may be
    anything."""
    found = [e for e in edges if e.prog == prog and e.event.related == related and e.event.edge == edge
             and e.event.output == output and state.items() <= side(e.event).items()]
    if len(found) != 1:
        raise SecondError(f"the bench has {len(found)} events of {related} {edge} to {output} with "
                          f"{' '.join(f'{k}={v}' for k, v in state.items())} in its {prog} program, expected one")
    return found[0]


def hand(a) -> bool:
    sp = specmod.load(CELLS / f"{HAND_CELL}.toml")
    cell = program.Cell(sp)
    extracted = Path(a.extracted).resolve()
    netlist = extracted / f"{cell.name}.spice"
    devices, caps = read_netlist(netlist, cell.name)
    chains = {e: stack(devices, netlist, HAND_OUT, stages, model, rail)
              for e, (_, model, rail, stages) in HAND_PATHS.items()}
    c_load = LOADS[SPEC_LOAD] * cell.drive * 1e3
    c_net = net_capacitance(caps, HAND_OUT)
    slew_ps = SLEWS[SPEC_SLEW] * 1e3
    ramp_ps = slew_ps / RAMP

    folder = Path(a.runs) / "hand" / "op"
    ngspice.prepare(folder)
    (folder / "op.sp").write_text(op_deck(TYP))
    ngspice.run(folder / "op.sp", folder / "op.log", ["idsat_n", "idsat_p"])
    r = r_units(folder / "op.log", TYP.vdd)
    r_stack = {e: sum(r[HAND_PATHS[e][1]] / w for _, w in chains[e]) for e in HAND_PATHS}
    t_step = {e: step_delay(r_stack[e], c_load + c_net) for e in HAND_PATHS}
    estimate = {e: ramp_delay(t_step[e], ramp_ps) for e in HAND_PATHS}
    print(f"hand: R_eq = 0.75 VDD / I_Dsat at {TYP.name}: {NMOS} {r[NMOS]:.0f} ohm um, {PMOS} {r[PMOS]:.0f} ohm um, "
          f"in {folder}")
    for e in HAND_PATHS:
        print(f"hand: {HAND_OUT} {e} through " + " and ".join(f"{stage_name(g)} {w:.2f} um" for g, w in chains[e])
              + (" in series" if len(chains[e]) > 1 else "")
              + f", {r_stack[e]:.0f} ohm; C_L {c_load:g} fF load + {c_net:.2f} fF on {HAND_OUT} in {netlist}")
        print(f"hand: {HAND_OUT} {e}: 0.69 R_stack C_L = {t_step[e]:.1f} ps, with the bench's {ramp_ps:.0f} ps "
              f"input ramp ({slew_ps:g} ps from 20% to 80%) {estimate[e]:.1f} ps")

    ports = run.subckt_ports(netlist, cell.name)
    text, _ = bench.deck([cell], {cell.name: ports}, TYP, extracted)
    edges = bench_edges(cell, text)
    events = {e: pick(edges, HAND_PROG, HAND_IN, HAND_PATHS[e][0], HAND_OUT, HAND_SIDE) for e in HAND_PATHS}
    folder = Path(a.runs) / "hand" / "bench"
    names = [events[e].name for e in HAND_PATHS]
    bench.run_deck(text, names, extracted, folder)
    values = ngspice.read_log(folder / "delay.log", names)
    got = {e: values[events[e].name.lower()] * PS for e in HAND_PATHS}

    state = " ".join(f"{k}={v}" for k, v in HAND_SIDE.items())
    ok = True
    for e in HAND_PATHS:
        mine = within(got[e], estimate[e], HAND_TOL)
        print(f"hand {HAND_IN} {HAND_PATHS[e][0]} to {HAND_OUT} {e}, {state}: bench {got[e]:.1f} ps "
              f"({events[e].name}) in {folder}, estimate {estimate[e]:.1f} ps, {off(got[e], estimate[e])}, "
              f"tolerance {HAND_TOL:.0%}: {verdict(mine)}")
        ok &= mine
    apart = hand_apart(estimate)
    lo, hi = sorted(estimate.values())
    print(f"hand apart: estimates {HAND_OUT} fall {estimate['fall']:.1f} ps and {HAND_OUT} rise "
          f"{estimate['rise']:.1f} ps, {hi / lo - 1:.1%} apart; {HAND_TOL:.0%} bands part past "
          f"{(1 + HAND_TOL) / (1 - HAND_TOL) - 1:.1%}: {verdict(apart)}"
          + ("" if apart else " (a swapped edge cannot be told apart)"))
    unseen = hand_unseen(got, estimate)
    print("hand blind: " + ", ".join(f"{HAND_OUT} {e} twice ({off(2 * got[e], estimate[e])}) and half "
                                     f"({off(got[e] / 2, estimate[e])})" for e in HAND_PATHS)
          + " of their own estimates, " + " and ".join(
              f"{HAND_OUT} {e} against the {x} estimate ({off(got[e], estimate[x])})"
              for e, x in (("fall", "rise"), ("rise", "fall")))
          + f" each miss: {verdict(not unseen)}" + (f" ({', '.join(unseen)} would pass)" if unseen else ""))
    return ok and apart and not unseen


# SETUP
def setup_entry(path, cell: str, pin: str, related: str, point: tuple[int, int]) -> tuple[float, float, float]:
    """One rise_constraint value of a setup_falling entry and its two slews (ns)."""
    return entry_value(read_cell(path, cell), path, Entry(cell, pin, "setup_falling", "rise", point), related)


def setup_shift(s: float) -> float:
    """How much later the data moves in the run that must store wrong (ns)."""
    return max(SETUP_SHIFT * abs(s), SETUP_LEAST_NS)


def setup_deck(cell: str, ports: list[str], netlist: Path, corner: Corner, pin: str, related: str,
               outputs: list[str], s: float, data_slew: float, en_slew: float) -> tuple[str, float]:
    """One plain transient: related high from the start and falling, pin rising with its 50% point s ns
    before related's; the other inputs at 0. Returns the deck and the time the data starts to move."""
    dr, er = data_slew / RAMP, en_slew / RAMP
    t_en = 0.2 + max(er / 2, s + dr / 2)
    t_data = t_en - s
    start = t_data - dr / 2
    stop = max(t_en + er / 2, t_data + dr / 2) + SETTLE_NS
    lines = [f"{cell}: {pin} rises {s * 1e3:.1f} ps before {related} falls (50% to 50%), {pin} "
             f"{data_slew * 1e3:g} ps, {related} {en_slew * 1e3:g} ps, at {corner.name}; written by cemgen.char.second",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}", "vdd vdd 0 'vdd'",
             f"v{node(related)} {node(related)} 0 pwl(0 'vdd' {t_en - er / 2:.6g}n 'vdd' {t_en + er / 2:.6g}n 0)",
             f"v{node(pin)} {node(pin)} 0 pwl(0 0 {start:.6g}n 0 {t_data + dr / 2:.6g}n 'vdd')"]
    inputs = [p for p in ports if p not in outputs and p not in ("VDD", "VSS", pin, related)]
    lines += [f"v{node(p)} {node(p)} 0 0" for p in inputs]
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell}")
    # 1 fF on each output, the least load of the characterisation's constraint copies
    lines += [f"c{node(o)} {node(o)} 0 1f" for o in outputs]
    lines += [f".tran 1p {stop:.6g}n 0 5p",
              *(f".meas tran {o.lower()}_{k} find v({node(o)}) at={t:.6g}n"
                for o in outputs for k, t in (("before", start - 0.01), ("end", stop - 0.01))), ".end"]
    return "\n".join(lines) + "\n", start


def stored(level: float, vdd: float, where: str) -> int:
    """A rail level as a bit; within a quarter supply of half supply is an error."""
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise SecondError(f"{where}: ends at {level:.3g} V, between the rails")
    return int(level > vdd / 2)


def setup(a) -> bool:
    lib = Path(a.lib)
    sp = specmod.load(CELLS / f"{SETUP_CELL}.toml")
    latch = next((x for x in sp.latches if x.data == SETUP_PIN), None)
    if latch is None:
        raise SecondError(f"{sp.path}: no latch takes {SETUP_PIN}")
    related, q = latch.enable, latch.q
    s, data_slew, en_slew = setup_entry(lib, SETUP_CELL, SETUP_PIN, related, SETUP_POINT)
    netlist = Path(a.extracted).resolve() / f"{SETUP_CELL}.spice"
    ports = run.subckt_ports(netlist, SETUP_CELL)
    outputs = list(sp.outputs)
    print(f"setup: {lib} {SETUP_CELL} {SETUP_PIN} setup_falling rise_constraint at {SETUP_POINT}, {SETUP_PIN} "
          f"{data_slew * 1e3:g} ps and {related} {en_slew * 1e3:g} ps: s = {s * 1e3:.1f} ps")
    ok = True
    shift = setup_shift(s)
    for tag, offset, want in (("at_s", s, 1), ("past_s", s - shift, 0)):
        folder = Path(a.runs) / "setup" / tag
        text, _ = setup_deck(SETUP_CELL, ports, netlist, TYP, SETUP_PIN, related, outputs, offset, data_slew, en_slew)
        ngspice.prepare(folder)
        (folder / "setup.sp").write_text(text)
        names = [f"{q.lower()}_before", f"{q.lower()}_end"]
        ngspice.run(folder / "setup.sp", folder / "setup.log", names)
        values = ngspice.read_log(folder / "setup.log", names)
        log = folder / "setup.log"
        if stored(values[names[0]], TYP.vdd, f"{log}: {q} before {SETUP_PIN} moves") != 0:
            raise SecondError(f"{log}: {q} is 1 before {SETUP_PIN} rises, so the run tells nothing")
        got = stored(values[names[1]], TYP.vdd, f"{log}: {q}")
        print(f"setup {SETUP_PIN} rises {offset * 1e3:.1f} ps before {related} falls"
              + ("" if tag == "at_s" else f" (s less {shift * 1e3:.1f} ps)")
              + f": {q} stores {got}, must store {want}, in {folder}: {verdict(got == want)}")
        ok &= got == want
    return ok


# LOAD
# 4.6 RC at 10 ns per pF; the calibrations of 2026-12-21 gave 6.8 (RBL) and 5.8 (Q0) at typical
LOAD_SETTLE_NS_PER_PF = 46.0
LOAD_STEP_PS = 2.0        # the least largest step of the constraint runs
# each other data pin: still at 0, as the runs hold it, at 1, or moving with the pin either way
LOAD_OTHERS = (0, 1, "rise", "fall")
LOAD_SHOWN = {0: "at 0", 1: "at 1", "rise": "rising with it", "fall": "falling with it"}
LOAD_ROW = "miss:char:constraints_at_output_load"
LOAD_JOBS = 4
LOAD_TOL, LOAD_FLOOR_NS = 0.05, 0.002     # 5% or 2 ps, whichever is larger


@dataclass(frozen=True)
class Entry:
    """One setup or hold entry of a data pin against its latch enable: edge is the data pin's edge,
    point the (data slew, enable slew) indices of the kit's constraint grid."""
    cell: str
    pin: str
    kind: str                 # setup_falling or hold_falling
    edge: str                 # rise or fall
    point: tuple[int, int]

    def label(self) -> str:
        return f"{self.cell} {self.pin} {self.kind} {self.edge}_constraint at {self.point}"


LOAD_ENTRIES = (Entry("cem_lat2_1", "D0", "setup_falling", "rise", (0, 0)),
                Entry("cem_lat2_1", "D0", "setup_falling", "fall", (0, 0)),
                Entry("cem_lat2rd_1", "D0", "hold_falling", "fall", (0, 3)))


def entry_value(c: liberty.Cell, path, e: Entry, related: str) -> tuple[float, float, float]:
    """The entry (ns) and its data and enable slews (ns)."""
    found = [x for x in c.constraints if x.pin == e.pin and x.related == related and x.type == e.kind]
    if len(found) != 1:
        raise SecondError(f"{path}: {c.name} has {len(found)} {e.kind} entries of {e.pin} against {related}, "
                          f"expected one")
    key = f"{e.edge}_constraint"
    t = found[0].tables.get(key)
    if t is None:
        raise SecondError(f"{path}: {c.name} {e.pin} {e.kind} has no {key}")
    i, j = e.point
    if i >= len(t.index_1) or j >= len(t.index_2) or i >= len(t.values) or j >= len(t.values[i]):
        raise SecondError(f"{path}: {c.name} {e.pin} {e.kind} {key} has no point ({i},{j})")
    return t.values[i][j], t.index_1[i], t.index_2[j]


def entry_tolerance(value: float) -> float:
    """ns past an entry that our run allows: the brief's 5% or 2 ps for Liberty against ngspice, since
    our run takes a finer step than the search's."""
    return max(LOAD_TOL * abs(value), LOAD_FLOOR_NS)


def max_load(c: liberty.Cell, path, pin: str) -> float:
    """max_capacitance of an output pin (pF); a pin without one is an error."""
    p = c.pins.get(pin)
    if p is None:
        raise SecondError(f"{path}: {c.name} has no pin {pin}")
    v = p.attrs.get("max_capacitance")
    if v is None:
        raise SecondError(f"{path}: {c.name} pin {pin} has no max_capacitance")
    try:
        x = float(v)
    except ValueError:
        raise SecondError(f"{path}: {c.name} pin {pin} max_capacitance {v!r} is not a number") from None
    if not x > 0:
        raise SecondError(f"{path}: {c.name} pin {pin} max_capacitance {v} is not above 0")
    return x


def entry_deck(cell: str, ports: list[str], netlist: Path, corner: Corner, pin: str, related: str,
               old: int, x: float, data_slew: float, en_slew: float, loads: dict[str, float],
               fixed: dict[str, int | str]) -> tuple[str, float, float]:
    """One plain transient: related high from the start and falling; pin moves from old to its other
    level, crossing 50% x ns before related does (x < 0: after); each output loaded as loads gives
    (pF); each other input as fixed gives: 0 or 1, or "rise" or "fall" with pin, at the same instant.
    Returns the deck, the time the data starts to move and the stop."""
    for p, v in fixed.items():
        if not ((type(v) is int and v in (0, 1)) or v in ("rise", "fall")):
            raise SecondError(f"{cell}: {p} must be 0, 1, rise or fall, got {v!r}")
    dr, er = data_slew / RAMP, en_slew / RAMP
    t_en = 0.2 + max(er / 2, x + dr / 2)
    t_data = t_en - x
    start = t_data - dr / 2
    stop = max(t_en + er / 2, t_data + dr / 2) + SETTLE_NS + LOAD_SETTLE_NS_PER_PF * max(loads.values())
    when = f"{x * 1e3:.1f} ps before" if x >= 0 else f"{-x * 1e3:.1f} ps after"
    lines = [f"{cell}: {pin} {'falls' if old else 'rises'} {when} {related} falls (50% to 50%), "
             f"{pin} {data_slew * 1e3:g} ps, {related} {en_slew * 1e3:g} ps, "
             + ", ".join(f"{o} {c * 1e3:g} fF" for o, c in loads.items())
             + "".join(f", {p} {LOAD_SHOWN[v]}" for p, v in fixed.items())
             + f", at {corner.name}; written by cemgen.char.second",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}", "vdd vdd 0 'vdd'",
             f"v{node(related)} {node(related)} 0 pwl(0 'vdd' {t_en - er / 2:.6g}n 'vdd' {t_en + er / 2:.6g}n 0)"]

    def ramp(p: str, a: int) -> str:
        return f"v{node(p)} {node(p)} 0 pwl(0 {_v(a)} {start:.6g}n {_v(a)} {t_data + dr / 2:.6g}n {_v(1 - a)})"

    lines.append(ramp(pin, old))
    inputs = [p for p in ports if p not in loads and p not in ("VDD", "VSS", pin, related)]
    missing = [p for p in inputs if p not in fixed]
    if missing:
        raise SecondError(f"{cell}: no level for {', '.join(missing)}")
    for p in inputs:
        v = fixed[p]
        if v in ("rise", "fall"):
            lines.append(ramp(p, int(v == "fall")))
        else:
            lines.append(f"v{node(p)} {node(p)} 0 {_v(v)}")
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell}")
    lines += [f"c{node(o)} {node(o)} 0 {c * 1e3:.6g}f" for o, c in loads.items()]
    lines += [f".tran 1p {stop:.6g}n 0 {LOAD_STEP_PS:g}p", ".end"]
    return "\n".join(lines) + "\n", start, stop


def _v(v: int) -> str:
    return "'vdd'" if v else "0"


def load_cases(sp: specmod.Spec, c: liberty.Cell, lib) -> list[tuple[str, dict[str, float]]]:
    """The loads of one cell: each output at the specification's load (23.4 fF times the drive), then
    each at the max_capacitance that its Liberty cell c (read from lib) gives it."""
    spec_load = LOADS[SPEC_LOAD] * sp.sizing.drive
    return [("spec load", {o: spec_load for o in sp.outputs}),
            ("max_capacitance", {o: max_load(c, lib, o) for o in sp.outputs})]


def load_check(e: Entry, corner: Corner, lib: Path, extracted: Path, runs: Path) -> list[tuple[str, bool]]:
    """The entry at each load of load_cases, with every other data pin at 0, at 1, rising with the pin
    or falling with it: with the data 5% or 2 ps past the entry (more time before the enable falls for
    setup, more after it for hold), a setup entry must store the new value and a hold entry keep the
    written one. Returns a line and a verdict per load and condition."""
    sp = specmod.load(CELLS / f"{e.cell}.toml")
    cell = program.Cell(sp)
    latch = next((x for x in sp.latches if x.data == e.pin), None)
    if latch is None:
        raise SecondError(f"{sp.path}: no latch takes {e.pin}")
    c = read_cell(lib, e.cell)
    value, data_slew, en_slew = entry_value(c, lib, e, latch.enable)
    shown_out = next(o for o in cell.outputs if e.pin in cell.support(o))
    netlist = Path(extracted).resolve() / f"{e.cell}.spice"
    ports = run.subckt_ports(netlist, e.cell)
    old = 0 if e.edge == "rise" else 1
    setup = e.kind == "setup_falling"
    tol = entry_tolerance(value)
    x, want = (value + tol, 1 - old) if setup else (-(value + tol), old)
    others = [d for d in cell.data if d != e.pin]
    got = []
    for tag, loads in load_cases(sp, c, lib):
        for how in LOAD_OTHERS:
            fixed = {**{d: how for d in others}, **cell.enabled()}
            folder = (runs / "load" / corner.name /
                      f"{e.cell}_{e.pin}_{e.kind}_{e.edge}_{tag.replace(' ', '_')}_others_{how}")
            text, start, stop = entry_deck(e.cell, ports, netlist, corner, e.pin, latch.enable, old, x, data_slew,
                                           en_slew, loads, fixed)
            text = text.replace(".end\n", f".meas tran before find v({node(shown_out)}) at={start - 0.01:.6g}n\n"
                                           f".meas tran after find v({node(shown_out)}) at={stop - 0.01:.6g}n\n.end\n")
            ngspice.prepare(folder)
            (folder / "entry.sp").write_text(text)
            log = folder / "entry.log"
            ngspice.run(folder / "entry.sp", log, ["before", "after"])
            values = ngspice.read_log(log, ["before", "after"])
            if stored(values["before"], corner.vdd, f"{log}: {shown_out} before {e.pin} moves") != old:
                raise SecondError(f"{log}: {shown_out} is not {old} before {e.pin} moves, so the run tells nothing")
            end = stored(values["after"], corner.vdd, f"{log}: {shown_out}")
            line = (f"load {corner.name} {e.label()}: table {value * 1e3:.1f} ps ({e.pin} {data_slew * 1e3:g} ps, "
                    f"{latch.enable} {en_slew * 1e3:g} ps), run at {(value + tol) * 1e3:.1f} ps; {tag}, "
                    + ", ".join(f"{o} {c * 1e3:g} fF" for o, c in loads.items())
                    + "".join(f", {p} {LOAD_SHOWN[v]}" for p, v in fixed.items())
                    + f": {shown_out} stores {end}, must store {want}, in {folder}: {verdict(end == want)}")
            got.append((line, end == want))
    return got


def load(a) -> bool:
    lib_dir = Path(a.lib_dir)
    jobs = [(e, corner) for e in LOAD_ENTRIES for corner in ngspice.CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        results = list(pool.map(lambda j: load_check(j[0], j[1], lib_dir / f"cemgen_{j[1].name}.lib",
                                                     Path(a.extracted), Path(a.runs)), jobs))
    ok = True
    for lines in results:
        for line, good in lines:
            print(line)
            ok &= good
    return ok


# STEP RULE
STEP_ARCS = (("cem_a22oi_rd_1", "A1"), ("cem_lat2_1", "WE"))
# (slew, load) indices; at (3,6) cem_wdrv_2's A program used just over half the tolerance with the old
# rule and with two thirds of the guess
STEP_POINTS = ((0, 0), (0, 6), (1, 1), (2, 4), (3, 6), (4, 2), (6, 0), (6, 6))
STEP_TOL, STEP_FLOOR_PS = 0.05, 2.0      # signoff's arcs check: 5% or 2 ps, whichever is larger
STEP_LIMIT = 0.5                          # of that tolerance, for the rule that make char uses
REF_STEP_PS = 1.0
STEP_JOBS = 4
TIMED = ("delay", "slew")


@dataclass(frozen=True)
class Rule:
    name: str
    method: str
    tmax: Callable             # ps, of the point and the drive
    held: bool                 # the rule that make char uses, held to STEP_LIMIT


def ref_tmax_ps(p: deck.Point, drive: float) -> float:
    return round(REF_STEP_PS * deck.OFF_GRID, 4)


def new_tmax_ps(p: deck.Point, drive: float) -> float:
    """make char's rule, read at run time; the session adds deck.FLOOR of its fastest edge."""
    return deck.tmax_ps(p, drive)


def old_tmax_ps(p: deck.Point, drive: float) -> float:
    """The rule before trap: a third of the faster of the input ramp and the guess at the output edge."""
    return round(max(3.0, min(p.ramp * 1000, 5 + 1200 * p.load / drive) / 3) * deck.OFF_GRID, 4)


def rules() -> tuple[Rule, ...]:
    """The reference first; deck's own rule is read at run time, so a change there is what gets checked."""
    return (Rule("reference", "trap", ref_tmax_ps, False), Rule("old", "gear", old_tmax_ps, False),
            Rule("new", deck.METHOD, new_tmax_ps, True))


def share(got_ps: float, ref_ps: float) -> float:
    """The share of signoff's tolerance (5% or 2 ps, whichever is larger) that got uses."""
    return abs(got_ps - ref_ps) / max(STEP_TOL * abs(ref_ps), STEP_FLOOR_PS)


def largest(items: list[tuple[float, str]]) -> tuple[float, str]:
    """The greatest share and its entry; the first where two are equal."""
    if not items:
        raise SecondError("no entry to compare")
    best = items[0]
    for x in items[1:]:
        if x[0] > best[0]:
            best = x
    return best


def step_values(log: Path, ms: list[deck.Measure]) -> dict[str, float]:
    """Every delay and slew of a session's log (ps)."""
    names = [m.name for m in ms if m.what in TIMED]
    if not names:
        raise SecondError(f"{log}: the session has no delay or slew measure")
    values = ngspice.read_log(log, names)
    return {n: values[n.lower()] * PS for n in names}


def entry(m: deck.Measure, e: program.Event) -> str:
    return f"({m.point.i},{m.point.j}) {m.what} {e.related} {e.edge} to {e.output} {e.out_edge}, {e.side}"


def shares(ref: dict[str, float], got: dict[str, float], ms: list[deck.Measure],
           events: list[program.Event]) -> list[tuple[float, str]]:
    """The share used at each delay and slew, with its entry and both figures."""
    items = []
    for m in ms:
        if m.what not in TIMED:
            continue
        if m.name not in ref or m.name not in got:
            raise SecondError(f"no figure for {m.name} in both runs")
        r, g = ref[m.name], got[m.name]
        items.append((share(g, r), f"{entry(m, events[m.event])}: {g:.2f} ps against {r:.2f} ps"))
    return items


def table(values: dict[str, float], ms: list[deck.Measure], events: list[program.Event]) -> dict[tuple, float]:
    """The Liberty's view: each point, arc and output edge gives the slowest event's delay, and that
    event's slew."""
    delays: dict[tuple, tuple[float, int]] = {}
    by = {(m.point.i, m.point.j, m.event, m.what): values[m.name] for m in ms if m.what in TIMED}
    for (i, j, n, what), v in by.items():
        key = (i, j, events[n].key)
        if what == "delay" and (key not in delays or v > delays[key][0]):
            delays[key] = (v, n)
    got = {}
    for (i, j, k), (v, n) in delays.items():
        got[(i, j, k, "delay")] = v
        if (i, j, n, "slew") in by:
            got[(i, j, k, "slew")] = by[(i, j, n, "slew")]
    return got


def exchanged(entries: dict[tuple, float]) -> dict[tuple, float]:
    """The same table with each arc's rise and fall entries swapped; an arc of one edge drops out."""
    flip = {"rise": "fall", "fall": "rise"}
    got = {}
    for (i, j, k, what), v in entries.items():
        other = (i, j, (k[0], k[1], k[2], flip[k[3]]), what)
        if other in entries:
            got[other] = v
    return got


def step_unseen(ref: dict[str, float], got: dict[str, float], ms: list[deck.Measure],
                events: list[program.Event]) -> dict[str, float]:
    """The largest share of each error in the reference: twice, half and exchanged rise and fall. Each
    must be over 1, or the check could not see it."""
    seen = {"twice": largest(shares({n: 2 * v for n, v in ref.items()}, got, ms, events))[0],
            "half": largest(shares({n: v / 2 for n, v in ref.items()}, got, ms, events))[0]}
    mine, theirs = table(got, ms, events), exchanged(table(ref, ms, events))
    pairs = [share(mine[k], theirs[k]) for k in theirs]
    seen["exchanged edges"] = max(pairs) if pairs else 0.0
    return seen


@dataclass
class Session:
    cell: program.Cell
    prog: program.Program
    corner: Corner
    rule: Rule
    folder: Path
    measures: list[deck.Measure] | None = None
    cpu: float = 0.0
    factor: float = 1.0        # the retry's step factor that ran


def step_points(cell: program.Cell) -> list[deck.Point]:
    return [deck.points(cell.drive, ij)[0] for ij in STEP_POINTS]


def run_step(s: Session, netlist: Path, rc: float) -> Session:
    """One session of a rule on the run's slots and RC, in a thread of the pool."""
    ngspice.reset_cpu()
    ports = run.subckt_ports(netlist, s.cell.name)
    ngspice.prepare(s.folder)

    def text(factor):
        s.factor = factor
        return deck.session(s.prog, ports, str(netlist), s.corner, ngspice.header(s.corner), s.cell.drive,
                            run.stages(s.cell), step_points(s.cell), run.disable_gates(s.cell), rc, factor,
                            s.rule.method, s.rule.tmax,
                            floor=deck.FLOOR if s.rule.held else 0.0)
    try:
        _, s.measures = run.run_session(text, s.folder / "session.sp", s.folder / "session.log")
    finally:
        s.cpu = ngspice.cpu_seconds()
    return s


def calibrate_step(cell: program.Cell, corner: Corner, netlist: Path, folder: Path) -> tuple[float, float]:
    ngspice.reset_cpu()
    rc = run.calibrate(cell, corner, run.subckt_ports(netlist, cell.name), netlist, folder)
    return rc, ngspice.cpu_seconds()


def in_pool(pool, calls: list) -> list:
    """Each call on the pool; the first failure cancels the rest."""
    futures = [pool.submit(*c) for c in calls]
    try:
        return [f.result() for f in futures]
    except BaseException:
        for f in futures:
            f.cancel()
        raise


def step_range(rule: Rule, cell: program.Cell) -> str:
    steps = [rule.tmax(p, cell.drive) for p in step_points(cell)]
    return f"{min(steps):g} ps" if min(steps) == max(steps) else f"{min(steps):g} to {max(steps):g} ps"


def step(a) -> bool:
    if not 1 <= a.jobs:
        raise SecondError(f"-j {a.jobs}: at least one run at once")
    extracted = Path(a.extracted).resolve()
    root = Path(a.runs) / "step"
    arcs = []
    for name, prog_name in STEP_ARCS:
        cell = program.Cell(specmod.load(CELLS / f"{name}.toml"))
        progs = [x for x in program.programs(cell) if x.name == prog_name]
        if len(progs) != 1:
            raise SecondError(f"{name}: {len(progs)} programs named {prog_name}, expected one")
        arcs.append((cell, progs[0], extracted / f"{name}.spice"))
    where = [(cell, prog, netlist, corner) for cell, prog, netlist in arcs for corner in ngspice.CORNERS]
    ok = True
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        cal = in_pool(pool, [(calibrate_step, cell, corner, netlist, root / corner.name / cell.name / "calibrate")
                             for cell, _, netlist, corner in where])
        for (cell, _, _, corner), (rc, cpu) in zip(where, cal):
            print(f"step {cell.name} {corner.name}: calibration RC {rc:.4g} ns/pF, {cpu:.1f} CPU-s, in "
                  f"{root / corner.name / cell.name / 'calibrate'}", flush=True)
        # the 1 ps references are the long ones, so they go first
        sessions = [(Session(cell, prog, corner, rule, root / corner.name / cell.name / prog.name / rule.name),
                     netlist, rc) for rule in rules() for (cell, prog, netlist, corner), (rc, _) in zip(where, cal)]
        done = in_pool(pool, [(run_step, *x) for x in sessions])
    for cell, prog, _, corner in where:
        mine = {s.rule.name: s for s in done if s.cell is cell and s.corner is corner}
        head = f"step {cell.name} {prog.name} {corner.name}"
        ref_s = mine["reference"]
        values = {n: step_values(s.folder / "session.log", s.measures) for n, s in mine.items()}
        ref = values["reference"]
        for s in mine.values():
            line = (f"{head} {s.rule.name}: {s.rule.method}, largest step {step_range(s.rule, cell)}"
                    + (f" times {s.factor:g} after a collapsed step" if s.factor != 1.0 else "")
                    + f", {len(STEP_POINTS)} points, {s.cpu:.1f} CPU-s, in {s.folder}")
            if s is ref_s:
                print(line)
                continue
            worst, at = largest(shares(ref, values[s.rule.name], s.measures, prog.events))
            line += f"; largest share {worst:.3f} of {STEP_TOL:.0%}/{STEP_FLOOR_PS:g} ps at {at}"
            if s.rule.held:
                held = worst <= STEP_LIMIT
                print(f"{line}; limit {STEP_LIMIT:g}: {verdict(held)}")
                ok &= held
                seen = step_unseen(ref, values[s.rule.name], s.measures, prog.events)
                unseen = [n for n, v in seen.items() if not v > 1]
                print(f"{head} blind: in the reference, " + ", ".join(f"{n} shows {v:.3g}" for n, v in seen.items())
                      + f", each over 1: {verdict(not unseen)}"
                      + (f" ({', '.join(unseen)} would pass)" if unseen else ""))
                ok &= not unseen
            else:
                print(f"{line}; not held")
    return ok


# LISTED MISSES
def pending_misses(path) -> dict[str, str]:
    """The miss: rows of a pending file, key then reason; tests/conftest.py reads its xfails here too. A miss: row
    without a reason, indented, or with a key seen before makes the file garbled."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SecondError(f"{path}: no such pending file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise SecondError(f"{path}: expected a readable pending file: {e}") from None
    rows: dict[str, str] = {}
    for k, line in enumerate(text.splitlines(), 1):
        key, _, why = line.partition(" ")
        if line[:1].isspace() and line.lstrip().startswith("miss:"):
            raise SecondError(f"{path}: line {k}: an indented miss: row")
        if not key.startswith("miss:") or key == "miss:*":
            continue
        if not why.strip():
            raise SecondError(f"{path}: line {k}: {key} has no reason")
        if key in rows:
            raise SecondError(f"{path}: line {k}: {key} is listed twice")
        rows[key] = why.strip()
    return rows


def miss_key(what: str) -> str:
    return LOAD_ROW if what == "load" else f"miss:char:second_{what}"


def shown(path) -> str:
    """The pending file as the repository names it."""
    p = Path(path).resolve()
    return str(p.relative_to(run.ROOT)) if p.is_relative_to(run.ROOT) else str(path)


def outcome(what: str, ok: bool, listed: str | None, pending) -> tuple[str, int]:
    """The last line and exit code: a miss listed in pending exits 0, a pass while listed exits 1."""
    head = f"cemgen.char.second {what}"
    if listed is None:
        return f"{head}: {verdict(ok)}", 0 if ok else 1
    if ok:
        return f"{head}: pass, but {shown(pending)} lists {miss_key(what)}: the row must go", 1
    return f"{head}: listed miss ({shown(pending)}: {listed})", 0


# COMMAND
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.char.second", description=__doc__)
    sub = ap.add_subparsers(dest="what", required=True)
    k = sub.add_parser("kit", help="sg13g2_buf_2 through the delay bench against the kit's Liberty")
    k.add_argument("--kit-spice", help="the kit's schematic netlist (default: in PDK_ROOT)")
    k.add_argument("--kit-lib", help="folder of the kit's Liberty files (default: in PDK_ROOT)")
    h = sub.add_parser("hand", help="RC estimates of both Y edges of cem_a22oi_rd_1 from A1 against the bench")
    s = sub.add_parser("setup", help="one cem_lat2_1 setup entry against two plain transients")
    s.add_argument("--lib", default=str(LIB), help="our typical Liberty")
    t = sub.add_parser("step", help="the delay sessions' step rule against a 1 ps step, 8 points of two arcs")
    t.add_argument("-j", "--jobs", type=int, default=min(STEP_JOBS, run.workers()), help="ngspice runs at once")
    ld = sub.add_parser("load", help="setup and hold entries of both latch cells at the loads Liberty allows")
    ld.add_argument("--lib-dir", default=str(LIB.parent), help="folder of our Liberty files, one a corner")
    ld.add_argument("-j", "--jobs", type=int, default=min(LOAD_JOBS, run.workers()), help="ngspice runs at once")
    for p in (h, s, t, ld):
        p.add_argument("--extracted", default=str(run.EXTRACTED))
    for p in (k, h, s, t, ld):
        p.add_argument("--runs", default=str(RUNS), help="run folders go under this")
        p.add_argument("--pending", default=str(PENDING),
                       help=f"the listed misses: miss:char:second_KIND rows, and {LOAD_ROW} for load")
    a = ap.parse_args(argv)
    try:
        listed = pending_misses(a.pending).get(miss_key(a.what))
        ok = {"kit": kit, "hand": hand, "setup": setup, "step": step, "load": load}[a.what](a)
    except (SecondError, NgspiceError, run.CharError, liberty.LibertyError, specmod.SpecError,
            program.ProgramError) as e:
        # an error is never a listed miss
        print(f"cemgen.char.second {a.what}: {e}", file=sys.stderr)
        return 1
    line, rc = outcome(a.what, ok, listed, a.pending)
    print(line)
    return rc


if __name__ == "__main__":
    sys.exit(main())
