"""Leakage in every state, and the capacitance of three-state outputs with their drivers off."""
from __future__ import annotations

import itertools

from .. import boolean
from . import ngspice
from .deck import OFF_GRID as OFF, node
from .ngspice import Corner

SLOT_NS = 1.0
RAMP_NS = 0.161     # 96.6 ps 20-80%, the specification's slew


def states(cell) -> list[tuple[dict[str, int], dict[str, int]]]:
    """Every input state, and where a latch holds, every stored value: (inputs, stored)."""
    got = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, values))
        holding = [x for x in cell.latches if not inputs[x.enable]]
        for stored in itertools.product((0, 1), repeat=len(holding)):
            got.append((inputs, {x.q: v for x, v in zip(holding, stored)}))
    return got


def cap_slots(cell) -> list[dict[str, int]]:
    """Each input rises and falls alone from all inputs at 0, for its capacitance."""
    zero = {p: 0 for p in cell.inputs}
    got = [zero]
    for p in cell.inputs:
        got += [{**zero, p: 1}, zero]
    return got


def toggles(seq) -> list[tuple[int, str, str]]:
    """(slot, pin, edge) of every slot that moves one input."""
    got = []
    for k in range(1, len(seq)):
        moved = [p for p in seq[k] if seq[k][p] != seq[k - 1][p]]
        if len(moved) == 1:
            got.append((k, moved[0], "rise" if seq[k][moved[0]] else "fall"))
    return got


def when(inputs: dict[str, int]) -> str:
    return "&".join(n if v else f"!{n}" for n, v in inputs.items())


def q_node(cell, q: str) -> str:
    """The node of a latch's stored bit: its pin where it is an output, else the net inside the cell."""
    return node(q) if q in cell.outputs else f"xdut.{q.lower()}"


def storage(cell, q: str) -> tuple[str, int]:
    """The net that holds a latch's bit, and its level for q = 1: the input of the inverter that
    drives q."""
    for st in cell.sp.stages:
        if st.out == q and st.pull_down is not None:
            names = boolean.names(st.pull_down)
            if len(names) == 1:
                return names[0], 0
    raise ngspice.NgspiceError(f"{cell.name}: no inverter drives {q}, so its stored bit has no net to set")


def leak_decks(cell, ports, netlist: str, corner: Corner) -> list[tuple[str, str, list[str], list[str]]]:
    """Leakage in each state, by DC operating points: one deck for the states where no latch holds,
    and one for each set of stored values, whose nodeset on the storage nets picks that side of the
    latches (a nodeset on q itself, or none, gives the wrong or the metastable side).
    Returns (deck name, text, names, whens) each."""
    vdd = corner.vdd
    groups: dict[tuple, list[tuple[int, dict, dict]]] = {}
    for k, (inputs, stored) in enumerate(states(cell)):
        groups.setdefault(tuple(sorted(stored.items())), []).append((k, inputs, stored))
    got = []
    for g, (key, members) in enumerate(groups.items()):
        lines = [f"{cell.name} leakage at {corner.name}, stored {dict(key) or 'none'}, written by cemgen.char",
                 ngspice.header(corner), f".include {netlist}", "vdd vdd 0 'vdd'",
                 ".param " + " ".join(f"v_{node(p)}=0" for p in cell.inputs)]
        lines += [f"v{node(p)} {node(p)} 0 'v_{node(p)}'" for p in cell.inputs]
        pins = {p: node(p) for p in ports}
        pins.update(VDD="vdd", VSS="0")
        lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell.name}")
        lines += [f"c{node(o)} {node(o)} 0 1f" for o in cell.outputs]
        for q, v in key:
            net, level = storage(cell, q)
            lines.append(f".nodeset v(xdut.{net.lower()})={vdd * (v if level else 1 - v):g}")
        lines.append(".control")
        names, whens = [], []
        for k, inputs, stored in members:
            lines += [f"alterparam v_{node(p)}={vdd * v:g}" for p, v in inputs.items()]
            name = f"leak{k}"
            lines += ["reset", "op", f"let {name} = vdd#branch", f'echo "{name} = $&{name}"']
            for x in cell.latches:
                lines += [f"let {name}_{x.q.lower()} = v({q_node(cell, x.q)})",
                          f'echo "{name}_{x.q.lower()} = $&{name}_{x.q.lower()}"']
                names.append(f"{name}_{x.q.lower()}")
            lines.append("destroy all")
            names.append(name)
            whens.append(when(inputs))
        lines += [".endc", ".end"]
        got.append((f"leak{g}", "\n".join(lines) + "\n", names, whens))
    return got


def deck(cell, ports, netlist: str, corner: Corner) -> tuple[str, list[str]]:
    """Input capacitance: each input alone rises and falls from all inputs at 0, charge over swing.
    Three-state outputs: each is driven by a source with every output off, charge over one swing."""
    seq = cap_slots(cell)
    vdd = corner.vdd
    lines = [f"{cell.name} pin capacitance at {corner.name}, written by cemgen.char",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}", "vdd vdd 0 'vdd'"]
    for p in cell.inputs:
        pts = ["0", "0"]
        v = 0
        for k, inputs in enumerate(seq[1:], 1):
            if inputs[p] != v:
                t = k * SLOT_NS
                pts += [f"{t:g}n", f"{vdd * v:g}", f"{t + RAMP_NS:g}n", f"{vdd * inputs[p]:g}"]
                v = inputs[p]
        lines.append(f"v{node(p)} {node(p)} 0 pwl({' '.join(pts)})")
    tri = [o for o in cell.outputs if o in cell.sp.three_state]
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell.name}")
    lines += [f"c{node(o)} {node(o)} 0 1f" for o in cell.outputs]
    # OUTPUT CAPACITANCE
    off = {c: 1 - v for c, v in cell.enabled().items()}
    if tri:
        pins2 = {p: f"{node(p)}_off" for p in ports}
        pins2.update(VDD="vdd", VSS="0")
        for p in cell.inputs:
            lines.append(f"v{node(p)}_off {node(p)}_off 0 {vdd * off.get(p, 0):g}")
        for o in tri:
            lines.append(f"v{node(o)}_off {node(o)}_off 0 pwl(0 0 1n 0 '1n+{RAMP_NS}n' {vdd:g} 3n {vdd:g} "
                         f"'3n+{RAMP_NS}n' 0)")
        lines.append(f"xoff {' '.join(pins2[p] for p in ports)} {cell.name}")
    stop = max(len(seq) * SLOT_NS, 6.0)
    lines += [".control", f"tran 10p {stop:g}n 0 {20 * OFF:g}p"]
    names = []
    for k, pin, edge in toggles(seq):
        name = f"c{edge}_{node(pin)}_{k}"
        lines.append(f"meas tran {name} integ i(v{node(pin)}) from={k * SLOT_NS:g}n to={(k + 1) * SLOT_NS:g}n")
        names.append(name)
    for o in tri:
        for edge, (a, b) in (("rise", (0.9, 2.9)), ("fall", (2.9, 4.9))):
            name = f"q{edge}_{node(o)}"
            lines.append(f"meas tran {name} integ i(v{node(o)}_off) from={a:g}n to={b:g}n")
            names.append(name)
    lines += [f'echo "{n} = $&{n}"' for n in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def check_states(cell, values: dict[str, float], vdd: float, log) -> None:
    """Each operating point holds the stored value it was started at: a nodeset that did not hold
    would give the leakage of the other state."""
    for k, (inputs, stored) in enumerate(states(cell)):
        if f"leak{k}" not in values:
            raise ngspice.NgspiceError(f"{log}: no leakage of state {k} ({when(inputs)})")
        for x in cell.latches:
            want = stored.get(x.q, inputs[x.data])
            got = values[f"leak{k}_{x.q.lower()}"]
            if (got > vdd / 2) != bool(want) or abs(got - vdd / 2) < 0.25 * vdd:
                raise ngspice.NgspiceError(f"{log}: state {k} ({when(inputs)}) holds {x.q} at {got:.3g} V, "
                                           f"not {want}")


def count(cell) -> int:
    """Point-edges of the pins job, for the budget: each operating point, each input edge and each
    three-state output's two swings."""
    tri = [o for o in cell.outputs if o in cell.sp.three_state]
    return len(states(cell)) + len(toggles(cap_slots(cell))) + 2 * len(tri)
