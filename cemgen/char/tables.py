"""From measured events to Liberty tables: the slowest side state of each arc and edge at each point."""
from __future__ import annotations

import math
from collections import defaultdict

from .deck import CONSTRAINT_SLEWS, LOADS, SLEWS, Measure
from .program import DISABLE, EDGE, ENABLE, Event

PS = 1e12


class TableError(ValueError):
    pass


def slowest(delays: dict[int, float], what: str) -> int:
    """The event of largest delay; equal delays keep the first."""
    if not delays:
        raise TableError(f"{what}: no event was measured")
    return max(delays, key=lambda n: (delays[n], -n))


def sense(kind: str, edges: set[tuple[str, str]]) -> str:
    """Timing sense from the (input edge, output edge) pairs seen."""
    if kind in (ENABLE, DISABLE):
        rel = {a for a, _ in edges}
        if len(rel) != 1:
            raise TableError(f"a {kind} arc moves on both edges of its control")
        return "positive_unate" if rel == {"rise"} else "negative_unate"
    if kind == EDGE:
        return "non_unate"
    if all(a == b for a, b in edges):
        return "positive_unate"
    if all(a != b for a, b in edges):
        return "negative_unate"
    return "non_unate"


def arcs(events: list[Event], measures: list[Measure], values: dict[str, float], vdd: float,
         counts: dict[int, int], where: str) -> list[dict]:
    """Tables of every arc of one program. counts: outputs that switch in each event's slot, which
    share its energy."""
    # outputs that charge their load from 0 to vdd in each slot
    risers = defaultdict(int)
    for e in events:
        if e.out_edge == "rise" and e.kind != DISABLE:
            risers[e.slot] += 1
    by_arc: dict[tuple, dict] = defaultdict(lambda: defaultdict(dict))
    seen: dict[tuple, set] = defaultdict(set)
    index = {(m.event, m.point.i, m.point.j, m.what): m for m in measures}
    loads = {}
    for n, e in enumerate(events):
        arc = (e.output, e.related, e.kind)
        seen[arc].add((e.edge, e.out_edge))
        by_arc[arc][e.out_edge][n] = e
    got = []
    for arc, edges in by_arc.items():
        out, rel, kind = arc
        entry = {"output": out, "related": rel, "type": kind, "sense": sense(kind, seen[arc])}
        for edge, evs in edges.items():
            tab = {"cell": _grid(), "transition": _grid(), "power": _grid()}
            for i in range(len(SLEWS)):
                for j in range(len(LOADS)):
                    delays = {}
                    for n in evs:
                        m = index.get((n, i, j, "delay"))
                        if m is None:
                            raise TableError(f"{where}: event {n} has no delay at ({i},{j})")
                        delays[n] = _value(values, m, where)
                        loads[j] = m.point.load
                    n = slowest(delays, f"{where} {out} {rel} {kind} {edge}")
                    d = max(0.0, delays[n]) * 1e9
                    tab["cell"][i][j] = d
                    if kind != DISABLE:
                        tab["transition"][i][j] = _value(values, index[(n, i, j, "slew")], where) * 1e9
                    else:
                        # a released output does not move; its Z edge takes the delay, as the kit's tables do
                        tab["transition"][i][j] = d
                    tab["power"][i][j] = energy(values, index, n, i, j, risers[events[n].slot], vdd,
                                                counts.get(n, 1), where)
            entry[f"cell_{edge}"] = tab["cell"]
            entry[f"{edge}_transition"] = tab["transition"]
            entry[f"{edge}_power"] = tab["power"]
        entry["loads"] = [loads[j] for j in range(len(LOADS))]
        got.append(entry)
    return got


def energy(values, index, n, i, j, risers, vdd, share, where) -> float:
    """Internal energy (pJ) of one event: the supply's charge over the slot times vdd, less leakage
    over the slot and C V^2 of each load that the slot charges; shared among the outputs that switch."""
    q = -_value(values, index[(n, i, j, "energy")], where)
    leak = -_value(values, index[(n, i, j, "leak")], where)
    m = index[(n, i, j, "energy")]
    e = vdd * (q - leak * m.per * 1e-9) - risers * m.point.load * 1e-12 * vdd * vdd
    return e / share * 1e12


def _grid(n: int = len(SLEWS), m: int = len(LOADS)) -> list[list[float]]:
    return [[math.nan] * m for _ in range(n)]


def _value(values: dict[str, float], m: Measure, where: str) -> float:
    if m.name not in values:
        raise TableError(f"{where}: no value for {m.name}")
    return values[m.name]


def constraint_tables(found: list[tuple[dict, dict]], where: str) -> dict[str, dict[str, dict]]:
    """found: (new value by data pin, {(i, j): {pin: (lo, hi)}}) per search, lo storing the old value
    and hi the new one (ns before the enable falls). Per kind and pin: rise_constraint and
    fall_constraint (ns), [i][j] with i the data slew. Setup is hi; hold of the same edge (data
    leaves the written value) is -lo. Each pin must rise in one search and fall in another."""
    n = len(CONSTRAINT_SLEWS)
    got: dict[str, dict[str, dict]] = {"setup_falling": defaultdict(dict), "hold_falling": defaultdict(dict)}
    for direction, pts in found:
        for pin, value in direction.items():
            key = "rise_constraint" if value == 1 else "fall_constraint"
            if key in got["setup_falling"][pin]:
                raise TableError(f"{where} {pin}: two searches give its {key}")
            setup, hold = _grid(n, n), _grid(n, n)
            for i in range(n):
                for j in range(n):
                    if pin not in pts.get((i, j), {}):
                        raise TableError(f"{where} {pin} {key}: no window at ({i},{j})")
                    lo, hi = pts[(i, j)][pin]
                    if not lo < hi:
                        raise TableError(f"{where} {pin} {key}: the window ({lo:g}, {hi:g}) ns at ({i},{j}) is empty")
                    setup[i][j], hold[i][j] = hi, -lo
            got["setup_falling"][pin][key] = setup
            got["hold_falling"][pin][key] = hold
    for kind, pins in got.items():
        for pin, tabs in pins.items():
            if len(tabs) != 2:
                raise TableError(f"{where} {pin}: {kind} has only its {next(iter(tabs))}; no search moves it the other way")
            pins[pin] = {k: tabs[k] for k in ("rise_constraint", "fall_constraint")}
    return {kind: dict(pins) for kind, pins in got.items()}
