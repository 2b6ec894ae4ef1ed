"""What a cell does, from its spec's function alone, and the input sequences that exercise each arc.

A program is a list of slots. Each slot holds every input's value; between two slots the inputs that
differ ramp at the start of the later slot. A slot that changes one input is measured: every output
that the function says changes there gives one event. Slots that change several inputs set up a
state and are never measured.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from .. import boolean
from .. import spec as specmod

Z = "Z"
COMB, EDGE, ENABLE, DISABLE = "combinational", "rising_edge", "three_state_enable", "three_state_disable"
# program kinds, each with its own CPU-s per point-edge in the budget
LOGIC, DATA, ENABLE_KIND, THREE_STATE, CALIBRATE = "logic", "data", "enable", "three_state", "calibrate"


class ProgramError(ValueError):
    pass


@dataclass(frozen=True)
class Event:
    slot: int
    related: str
    edge: str          # rise or fall of the related input
    output: str
    out_edge: str      # rise or fall; Z to 1 and 0 to Z are rise, Z to 0 and 1 to Z are fall
    kind: str
    side: str          # the other inputs and stored bits, for reports

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.output, self.related, self.kind, self.out_edge)


@dataclass
class Program:
    cell: str
    name: str
    slots: list[dict[str, int]]
    measured: list[bool]
    kind: str = ""
    levels: list[dict[str, object]] = field(default_factory=list)    # outputs after each slot
    events: list[Event] = field(default_factory=list)
    moves: list[bool] = field(default_factory=list)    # an output leaves its driven level in the slot

    def edges(self) -> int:
        """Point-edges of one table point: each measured input edge in one side state counts once."""
        return sum(1 for k, m in enumerate(self.measured) if m and any(e.slot == k for e in self.events))


class Cell:
    """The function and latches of a spec, stepped slot by slot."""

    def __init__(self, sp: specmod.Spec):
        self.sp = sp
        self.name = sp.name
        self.inputs = list(sp.inputs)
        self.outputs = list(sp.outputs)
        self.latches = list(sp.latches)
        self.enables = list(dict.fromkeys(x.enable for x in self.latches))
        self.data = [x.data for x in self.latches]
        self.controls = list(dict.fromkeys(n for e in sp.three_state.values() for n in boolean.names(e)))

    @property
    def drive(self) -> float:
        return self.sp.sizing.drive

    def step(self, state: dict[str, int], inputs: dict[str, int]) -> dict[str, int]:
        """Stored bits after the inputs have settled: a latch follows its data while enabled."""
        new = dict(state)
        for x in self.latches:
            if inputs[x.enable]:
                new[x.q] = inputs[x.data]
        return new

    def levels(self, state: dict[str, int], inputs: dict[str, int]) -> dict[str, object]:
        values = {**inputs, **state}
        out: dict[str, object] = {}
        for o in self.outputs:
            if o in self.sp.three_state and boolean.evaluate(self.sp.three_state[o], values):
                out[o] = Z
            elif o in self.sp.function:
                out[o] = boolean.evaluate(self.sp.function[o], values)
            else:
                out[o] = state[o]          # a latch q that is a cell output
        return out

    def enabled(self) -> dict[str, int]:
        """Values of the three-state controls that drive every output."""
        for values in itertools.product((0, 1), repeat=len(self.controls)):
            v = dict(zip(self.controls, values))
            if not any(boolean.evaluate(e, {**self.any_state(), **v}) for e in self.sp.three_state.values()):
                return v
        raise ProgramError(f"{self.name}: no values of {', '.join(self.controls)} drive every output")

    def any_state(self) -> dict[str, int]:
        return {n: 0 for n in [*self.inputs, *(x.q for x in self.latches)]}

    def support(self, output: str) -> set[str]:
        """Inputs that an output reads, through the latches it shows."""
        names = set(boolean.names(self.sp.function[output])) if output in self.sp.function else {output}
        if output in self.sp.three_state:
            names |= set(boolean.names(self.sp.three_state[output]))
        for x in self.latches:
            if x.q in names:
                names |= {x.data, x.enable}
        return names & set(self.inputs)

    def cause(self, output: str, changed: list[str]) -> str | None:
        """The one changed input that moves this output, where several change at once."""
        mine = [p for p in changed if p in self.support(output)]
        return mine[0] if len(mine) == 1 else None

    def combinational(self) -> list[str]:
        return [p for p in self.inputs if p not in self.enables and p not in self.data and p not in self.controls]


def _edge(before: int, after: int) -> str:
    return "rise" if after > before else "fall"


def _out_edge(before, after) -> str | None:
    if before == after:
        return None
    if before == Z:
        return "rise" if after == 1 else "fall"
    if after == Z:
        return "rise" if before == 0 else "fall"
    return _edge(before, after)


def _side(values: dict[str, int], skip: str) -> str:
    return " ".join(f"{k}={v}" for k, v in values.items() if k != skip) or "-"


def build(cell: Cell, name: str, slots: list[dict[str, int]], measured: list[bool], kind: str = "") -> Program:
    """Step the cell through the slots and list the events of each measured slot."""
    if len(slots) != len(measured) or not slots:
        raise ProgramError(f"{cell.name} {name}: {len(slots)} slots against {len(measured)} flags")
    prog = Program(cell.name, name, slots, measured, kind)
    state = {x.q: 0 for x in cell.latches}
    state = cell.step(state, slots[0])
    prog.levels.append(cell.levels(state, slots[0]))
    prog.moves.append(False)
    # a floating output keeps the level it was last driven to
    held = {o: v for o, v in prog.levels[0].items() if v != Z}
    for k in range(1, len(slots)):
        before, after = slots[k - 1], slots[k]
        changed = [p for p in cell.inputs if before[p] != after[p]]
        state_before = dict(state)
        state = cell.step(state, after)
        prog.levels.append(cell.levels(state, after))
        was = dict(held)
        held.update({o: v for o, v in prog.levels[k].items() if v != Z})
        prog.moves.append(held != was)
        if not measured[k]:
            continue
        if not changed:
            raise ProgramError(f"{cell.name} {name}: measured slot {k} changes no input")
        for o in cell.outputs:
            oe = _out_edge(prog.levels[k - 1][o], prog.levels[k][o])
            if oe is None:
                continue
            pin = cell.cause(o, changed)
            if pin is None:
                raise ProgramError(f"{cell.name} {name}: slot {k} changes {', '.join(changed)}, and no one of them "
                                   f"alone moves {o}")
            if prog.levels[k - 1][o] == Z:
                if was.get(o) == prog.levels[k][o]:
                    continue           # enabled onto the level it floats at: no edge
                kind = ENABLE
            elif prog.levels[k][o] == Z:
                kind = DISABLE
            elif pin in cell.enables:
                kind = EDGE
            else:
                kind = COMB
            side = _side({**after, **{f"{q}(was)": v for q, v in state_before.items()}}, pin)
            prog.events.append(Event(k, pin, _edge(before[pin], after[pin]), o, oe, kind, side))
    return prog


# PROGRAMS
def combinational(cell: Cell, pin: str) -> Program:
    """A logic input: each side state where an output follows it, the pin rising then falling."""
    others = [p for p in cell.inputs if p != pin]
    slots, measured = [], []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if cell.latches:
            raise ProgramError(f"{cell.name}: a logic input beside a latch has no program yet")
        lo = cell.levels({}, {**side, pin: 0})
        hi = cell.levels({}, {**side, pin: 1})
        if lo == hi:
            continue
        for v, m in ((0, False), (1, True), (0, True)):
            slots.append({**side, pin: v})
            measured.append(m)
    if not slots:
        raise ProgramError(f"{cell.name}: no output follows {pin}")
    return build(cell, pin, slots, measured, LOGIC)


def data(cell: Cell) -> Program:
    """Latch data pins while their enable is 1 and every output is driven: all data pins switch in one
    edge, in every pair of directions."""
    fixed = {**{e: 1 for e in cell.enables}, **cell.enabled()}
    slots, measured = [], []
    for new in itertools.product((0, 1), repeat=len(cell.data)):
        old = tuple(1 - v for v in new)
        slots.append({**fixed, **dict(zip(cell.data, old))})
        measured.append(False)
        slots.append({**fixed, **dict(zip(cell.data, new))})
        measured.append(True)
    return build(cell, "data", slots, measured, DATA)


ORDER = ((1, 1), (0, 0), (1, 0), (0, 1))


def _news(n: int) -> list[tuple[int, ...]]:
    """New values of n bits, each pair of directions once, ordered so that every second one starts
    from the last one's values and needs no write of its own."""
    if n == 2:
        return list(ORDER)
    return list(itertools.product((0, 1), repeat=n))


def _chain(slots: list, measured: list, first: dict, steps: list[tuple[dict, bool]]):
    """Append steps, after a slot of first inputs unless the last slot already is one."""
    if not slots or slots[-1] != first:
        steps = [(first, False), *steps]
    for inputs, m in steps:
        slots.append(inputs)
        measured.append(m)


def enable(cell: Cell, en: str) -> Program:
    """A latch enable rising with outputs driven: every bit on it changes, in every pair of directions,
    so both bits switch in one edge."""
    bits = [x for x in cell.latches if x.enable == en]
    fixed = cell.enabled()
    slots, measured = [], []
    for new in _news(len(bits)):
        old = tuple(1 - v for v in new)
        d_old = {x.data: v for x, v in zip(bits, old)}
        d_new = {x.data: v for x, v in zip(bits, new)}
        _chain(slots, measured, {**fixed, en: 1, **d_old},
               [({**fixed, en: 0, **d_old}, False), ({**fixed, en: 0, **d_new}, False), ({**fixed, en: 1, **d_new}, True)])
    return build(cell, en, slots, measured, ENABLE_KIND)


def three_state(cell: Cell, control: str) -> Program:
    """A three-state control: outputs leave their old levels for Z, the bits are written to the other
    levels while the outputs float, and the outputs are enabled onto them from the other rail; every
    pair of directions. The enable stays 1 while the outputs are enabled, one of its side states."""
    on = cell.enabled()
    off = {**on, control: 1 - on[control]}
    bits = cell.latches
    if not bits:
        raise ProgramError(f"{cell.name}: a three-state output with no latch behind it has no program yet")
    en = cell.enables[0]
    slots, measured = [], []
    for new in _news(len(bits)):
        old = tuple(1 - v for v in new)
        d_old = {x.data: v for x, v in zip(bits, old)}
        d_new = {x.data: v for x, v in zip(bits, new)}
        _chain(slots, measured, {**on, en: 1, **d_old},
               [({**off, en: 1, **d_old}, True), ({**off, en: 1, **d_new}, False), ({**on, en: 1, **d_new}, True)])
    return build(cell, control, slots, measured, THREE_STATE)


def calibration(cell: Cell) -> Program:
    """Every program of the cell one after the other, for the one calibration run of a cell and corner."""
    slots, measured = [], []
    for prog in programs(cell):
        slots += prog.slots
        measured += prog.measured
    return build(cell, "calibrate", slots, measured, CALIBRATE)


def programs(cell: Cell) -> list[Program]:
    """Every delay program of a cell: one session each."""
    progs = [combinational(cell, p) for p in cell.combinational()]
    if cell.latches:
        progs.append(data(cell))
        progs += [enable(cell, en) for en in cell.enables]
    progs += [three_state(cell, c) for c in cell.controls]
    return progs
