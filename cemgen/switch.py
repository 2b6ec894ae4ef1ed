"""Switch-level checker: every input state and stored value, every net resolved."""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass, field

from . import boolean, model, network, spec as specmod
from .spec import SpecError

# FINDINGS
FLOATING_OUTPUT = "floating output"
FLOATING_GATE = "floating gate net"
SHORT = "vdd-vss path"
WRONG_RAIL = "wrong rail"
DRIVEN_HIGH_Z = "driven in three-state"
UNDECIDED = "undecided"

# Net values besides VDD, VSS and input names; '*' keeps them apart from net names.
CONFLICT = "*X"
FLOAT = "*Z"


@dataclass
class Finding:
    cell: str
    state: str
    net: str
    finding: str

    def line(self) -> str:
        return f"{self.cell} {self.state} {self.net} {self.finding}"


@dataclass
class Result:
    values: dict[str, str]          # net -> VDD, VSS, a source name, CONFLICT or FLOAT
    group: dict[str, str]           # net -> its group through conducting devices
    shorts: list[str] = field(default_factory=list)   # source nets joined straight to an unequal source
    passes: int = 0
    settled: bool = True
    changing: list[str] = field(default_factory=list)


def pass_limit(c: model.Circuit) -> int:
    return 2 * len(c.nets())


def states(c: model.Circuit, storage: list[str] = ()) -> list[dict[str, int]]:
    """All input states, then all stored values; first name most significant."""
    names = [*c.inputs, *storage]
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def state_text(env: dict[str, int]) -> str:
    return ",".join(f"{k}={v}" for k, v in env.items()) or "-"


# RESOLVER


def _logic(label: str, env: dict[str, int]) -> int | None:
    if label == model.VDD:
        return 1
    if label == model.VSS:
        return 0
    if label in (CONFLICT, FLOAT):
        return None
    return env[label]


def _groups(nets, sources, devs, on):
    """Groups of non-source nets joined by conducting devices, and the sources each group touches."""
    parent = {n: n for n in nets if n not in sources}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    touch: list[tuple[str, str]] = []
    direct: list[model.Device] = []
    for d, ok in zip(devs, on):
        if not ok:
            continue
        a, b = d.drain, d.source
        if a in sources and b in sources:
            direct.append(d)
        elif a in sources:
            touch.append((b, a))
        elif b in sources:
            touch.append((a, b))
        else:
            ra, rb = find(a), find(b)
            if ra != rb:
                parent[max(ra, rb, key=nets.index)] = min(ra, rb, key=nets.index)
    reach: dict[str, set[str]] = {}
    for n, s in touch:
        reach.setdefault(find(n), set()).add(s)
    return {n: find(n) for n in parent}, reach, direct


def _pick(srcs: set[str], order: list[str]) -> str:
    """Label of a consistently driven net: a rail first, else the earliest source."""
    return min(srcs, key=order.index)


def _step(nets, order, sources, env, devs, old):
    cond = []
    for d in devs:
        g = _logic(old[d.gate], env)
        cond.append(None if g is None else (g == 1) == (d.kind == "nmos"))
    grp, sure, direct = _groups(nets, sources, devs, [x is True for x in cond])
    pgrp, maybe, _ = _groups(nets, sources, devs, [x is not False for x in cond])
    new = dict(old)
    for n in nets:
        if n in sources:
            continue
        ds = sure.get(grp[n], set())
        ps = maybe.get(pgrp[n], set())
        dv = {_logic(s, env) for s in ds}
        pv = {_logic(s, env) for s in ps}
        if len(dv) > 1 or (dv and pv - dv):
            new[n] = CONFLICT
        elif dv:
            new[n] = _pick(ds, order)
        else:
            new[n] = FLOAT
    shorts = list(dict.fromkeys(d.drain for d in direct if _logic(d.drain, env) != _logic(d.source, env)))
    return new, grp, shorts


def _settle(c, nets, order, sources, env, values, limit):
    devs = c.devices()
    grp, shorts, changing = {}, [], list(nets)
    for i in range(1, limit + 1):
        new, grp, shorts = _step(nets, order, sources, env, devs, values)
        if new == values:
            return Result(new, grp, shorts, passes=i)
        changing = [n for n in nets if new[n] != values[n]]
        values = new
    return Result(values, grp, shorts, passes=limit, settled=False, changing=changing)


def resolve(c: model.Circuit, inputs: dict[str, int], stored: dict[str, int] | None = None,
            limit: int | None = None) -> Result:
    """Resolve every net for one state; undecided after limit passes (default pass_limit)."""
    stored = stored or {}
    limit = pass_limit(c) if limit is None else limit
    nets = c.nets()
    env = {**inputs, **stored}
    rails_ins = [model.VDD, model.VSS, *c.inputs]
    # Nets start low, so an odd ring oscillates to the limit instead of settling as floating.
    values = {n: (n if n in rails_ins else model.VSS) for n in nets}
    if stored:
        # STORED VALUES: pin the storage nets first, then let them go
        pinned = set(rails_ins) | set(stored)
        values.update({n: n for n in stored})
        r = _settle(c, nets, [*rails_ins, *stored], pinned, env, values, limit)
        if not r.settled:
            return r
        values = r.values
        values.update({n: (model.VDD if v else model.VSS) for n, v in stored.items()})
    return _settle(c, nets, rails_ins, set(rails_ins), env, values, limit)


# CHECK
# 12 bits give 4096 states (test_limit_at_12_bits steps them in about 1 s); cem_lat2rd_1 has 6.
MAX_STATE_BITS = 12


class TooManyStates(ValueError):
    pass


def expected(c: model.Circuit, env: dict[str, int], fn: dict | None = None) -> dict[str, int]:
    """Values the function gives: each latch q, then each output with an expression (fn: parsed)."""
    fn = fn if fn is not None else {o: boolean.parse(t) for o, t in c.function.items()}
    want = {x.q: env[x.data] if env[x.enable] else env[x.q] for x in c.latches}
    values = {**env, **want}
    for o, e in fn.items():
        want[o] = boolean.evaluate(e, values)
    return want


def check(c: model.Circuit, storage: list[str] | None = None,
          limit: int | None = None) -> tuple[int, list[Finding]]:
    """Number of states and the findings over all of them; storage defaults to the latch q nets."""
    storage = [x.q for x in c.latches] if storage is None else list(storage)
    bits = len(c.inputs) + len(storage)
    if bits > MAX_STATE_BITS:
        raise TooManyStates(f"{c.name}: {bits} state bits ({len(c.inputs)} inputs, {len(storage)} stored), "
                            f"over the limit of {MAX_STATE_BITS} ({2 ** MAX_STATE_BITS} states)")
    floats: dict[str, list] = {}
    for s in c.stages:
        floats.setdefault(s.out, []).append(boolean.parse(s.float_when) if s.float_when else None)
    fn = {o: boolean.parse(t) for o, t in c.function.items()}
    three = {o: boolean.parse(t) for o, t in c.three_state.items()}
    gates = {d.gate for d in c.devices()} | set(storage)
    skip = {model.VDD, model.VSS, *c.inputs}
    found: list[Finding] = []
    all_states = states(c, storage)
    for env in all_states:
        text = state_text(env)
        r = resolve(c, {k: env[k] for k in c.inputs}, {k: env[k] for k in storage}, limit)
        if not r.settled:
            found += [Finding(c.name, text, n, UNDECIDED) for n in r.changing]
            continue
        found += [Finding(c.name, text, n, SHORT) for n in r.shorts]
        want = expected(c, env, fn)
        high_z = {o for o, e in three.items() if boolean.evaluate(e, env)}
        seen: set[str] = set()
        for n in c.nets():
            v = r.values[n]
            if n in skip:
                continue
            # a net may float where every stage on it may, and the function does not drive it
            may_float = n in floats and all(f is not None and boolean.evaluate(f, env) for f in floats[n])
            may_float = may_float and (n not in three or n in high_z)
            if v == CONFLICT:
                if r.group[n] not in seen:
                    seen.add(r.group[n])
                    found.append(Finding(c.name, text, n, SHORT))
            elif v == FLOAT:
                if n in c.outputs and not may_float:
                    found.append(Finding(c.name, text, n, FLOATING_OUTPUT))
                elif n in gates:
                    found.append(Finding(c.name, text, n, FLOATING_GATE))
                elif n in floats and not may_float:
                    found.append(Finding(c.name, text, n, FLOATING_OUTPUT))
            elif n in high_z:
                found.append(Finding(c.name, text, n, DRIVEN_HIGH_Z))
            elif n in want and _logic(v, env) != want[n]:
                found.append(Finding(c.name, text, n, WRONG_RAIL))
    return len(all_states), found


# CLI


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.switch", description="switch-level check of cell specs")
    ap.add_argument("specs", nargs="+")
    a = ap.parse_args(argv)
    bad = False
    for sp in specmod.load_each(a.specs):
        try:
            if isinstance(sp, SpecError):
                raise sp
            c = network.build(sp)
            n, found = check(c)
        except (SpecError, TooManyStates) as e:
            print(f"cemgen.switch: {e}", file=sys.stderr)
            bad = True
            continue
        for f in found:
            print(f.line())
        print(f"{c.name}: {n} states, {len(found)} findings")
        bad = bad or bool(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
