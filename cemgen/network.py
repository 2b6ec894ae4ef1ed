"""Series-parallel networks, duals, input order, first sizing and SPICE subcircuits."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, replace

from . import boolean, files, model, spec as specmod
from .boolean import And, Name, Not, Or
from .spec import SpecError

L_UM = 0.13
GRID_UM = 0.005
MIN_W_UM = 0.15        # wmin of sg13_lv_nmos and sg13_lv_pmos
KEEPER_W_UM = 0.30     # least contacted width: Cnt.a 0.16 plus twice Cnt.c 0.07


class NetworkError(SpecError):
    pass


# SERIES-PARALLEL NETWORKS
# Series items run from the output (first) to the rail (last).


@dataclass(frozen=True)
class Leaf:
    name: str


@dataclass(frozen=True)
class Series:
    items: tuple


@dataclass(frozen=True)
class Parallel:
    items: tuple


Net = Leaf | Series | Parallel


def network(e: boolean.Expr, complemented: bool = False) -> Net:
    """Conduction network of an expression: & in series, | in parallel.

    complemented: the pFET network of an output-high condition, written in !NAME literals only.
    """
    if isinstance(e, Name):
        if complemented:
            raise ValueError(f"{e.name} in a pull-up: a pFET network takes complemented names (!{e.name})")
        return Leaf(e.name)
    if isinstance(e, Not):
        if complemented and isinstance(e.arg, Name):
            return Leaf(e.arg.name)
        raise ValueError(f"'!' in {boolean.fmt(e)}: an nFET network takes plain names")
    cls = Series if isinstance(e, And) else Parallel
    items: list[Net] = []
    for a in e.args:
        n = network(a, complemented)
        items.extend(n.items if isinstance(n, cls) else [n])
    return cls(tuple(items))


def dual(n: Net) -> Net:
    if isinstance(n, Leaf):
        return n
    cls = Parallel if isinstance(n, Series) else Series
    return cls(tuple(dual(i) for i in n.items))


def leaves(n: Net) -> list[str]:
    if isinstance(n, Leaf):
        return [n.name]
    return [x for i in n.items for x in leaves(i)]


def depth(n: Net) -> int:
    """Devices on the longest series path."""
    if isinstance(n, Leaf):
        return 1
    ds = [depth(i) for i in n.items]
    return sum(ds) if isinstance(n, Series) else max(ds)


def stacks(n: Net, extra: int = 0) -> list[int]:
    """k of each leaf, in leaf order: devices on the longest path through it."""
    if isinstance(n, Leaf):
        return [1 + extra]
    if isinstance(n, Parallel):
        return [k for i in n.items for k in stacks(i, extra)]
    ds = [depth(i) for i in n.items]
    total = sum(ds)
    return [k for i, d in zip(n.items, ds) for k in stacks(i, extra + total - d)]


def arrange(n: Net, order: list[str]) -> Net:
    """Late inputs nearest the output in every series chain; the rest keep spec order."""
    if isinstance(n, Leaf):
        return n
    items = [arrange(i, order) for i in n.items]
    if isinstance(n, Series) and order:
        def rank(item):
            hits = [order.index(x) for x in leaves(item) if x in order]
            return min(hits) if hits else len(order)
        items = sorted(items, key=rank)          # stable: unlisted keep spec order
    return type(n)(tuple(items))


# SIZING


def width(k: int, w_ref: float, drive: float) -> float:
    """W = k * W_ref * drive on the 5 nm grid."""
    steps = math.floor(k * w_ref * drive / GRID_UM + 0.5 + 1e-9)
    return round(steps * GRID_UM, 3)


# DEVICES


def devices(n: Net, kind: str, out: str, rail: str, w_ref: float, drive: float,
            first: int, role: str, first_net: int = 0, gate_drive: dict[str, float] | None = None
            ) -> list[model.Device]:
    """Devices of one network, walked from the output to the rail; stack nets from OUT_n<first_net>.
    gate_drive gives the devices of a gate a drive of their own."""
    gate_drive = gate_drive or {}
    prefix = "MN" if kind == "nmos" else "MP"
    inner = f"{out}_{'n' if kind == 'nmos' else 'p'}"
    ks = iter(stacks(n))
    made: list[model.Device] = []
    nets = [first_net]

    def walk(x: Net, top: str, bottom: str):
        if isinstance(x, Leaf):
            made.append(model.Device(name=f"{prefix}{first + len(made)}", kind=kind, drain=top,
                                     gate=x.name, source=bottom,
                                     w=width(next(ks), w_ref, gate_drive.get(x.name, drive)),
                                     l=L_UM, stage=out, role=role))
        elif isinstance(x, Parallel):
            for i in x.items:
                walk(i, top, bottom)
        else:
            node = top
            for j, i in enumerate(x.items):
                if j == len(x.items) - 1:
                    nxt = bottom
                else:
                    nxt = f"{inner}{nets[0]}"
                    nets[0] += 1
                walk(i, node, nxt)
                node = nxt

    walk(n, out, rail)
    return made


def drives(drive: float | tuple[float, float]) -> tuple[float, float]:
    """The nFET and the pFET drive of a stage: one number for both, or (n, p)."""
    return drive if isinstance(drive, tuple) else (drive, drive)


def complementary(out: str, half: str, drive: float | tuple[float, float], pdn: Net, pun: Net, wn_ref: float,
                  wp_ref: float, first_n: int = 0, first_p: int = 0, kind: str = model.COMPLEMENTARY,
                  first_nets: tuple[int, int] = (0, 0), gate_drive: dict[str, float] | None = None
                  ) -> model.Stage:
    """A stage of two networks; kind TRISTATE when pun is given rather than the dual of pdn."""
    ins = list(dict.fromkeys(leaves(pdn) + leaves(pun)))
    dn, dp = drives(drive)
    devs = devices(pdn, "nmos", out, model.VSS, wn_ref, dn, first_n, "pull_down", first_nets[0], gate_drive)
    devs += devices(pun, "pmos", out, model.VDD, wp_ref, dp, first_p, "pull_up", first_nets[1], gate_drive)
    return model.Stage(out=out, kind=kind, half=half, inputs=ins, devices=devs, drive=min(dn, dp))


def passgate(out: str, half: str, drive: float | tuple[float, float], gate: dict[str, str], wn_ref: float,
             wp_ref: float, first_n: int = 0, first_p: int = 0, gate_drive: dict[str, float] | None = None
             ) -> model.Stage:
    """Transmission gate from gate["from"] to out; k = 1. gate_drive as for devices()."""
    gate_drive = gate_drive or {}
    dn, dp = drives(drive)
    dn, dp = gate_drive.get(gate["on"], dn), gate_drive.get(gate["on_n"], dp)
    devs = [model.Device(f"MN{first_n}", "nmos", out, gate["on"], gate["from"], width(1, wn_ref, dn), L_UM,
                         out, "pass"),
            model.Device(f"MP{first_p}", "pmos", out, gate["on_n"], gate["from"], width(1, wp_ref, dp), L_UM,
                         out, "pass")]
    return model.Stage(out=out, kind=model.PASS, half=half, inputs=[gate["on"], gate["on_n"]], devices=devs,
                       drive=min(dn, dp))


def keep(st: model.Stage) -> model.Stage:
    """Storage feedback: every device at the least contacted width, outside k * W_ref."""
    st.devices = [replace(d, w=KEEPER_W_UM, keeper=True) for d in st.devices]
    st.keeper = True
    return st


def pull_down(s: specmod.StageSpec, path) -> Net:
    key = f"{s.key}.pull_down"
    if boolean.has_not(s.pull_down):
        raise NetworkError(path, key, "expected names joined by & and | only; '!' is not allowed in a "
                                      f"pull-down, got {boolean.fmt(s.pull_down)}")
    return network(s.pull_down)


def pull_up(s: specmod.StageSpec, path) -> Net:
    if not specmod.complemented(s.pull_up):
        raise NetworkError(path, f"{s.key}.pull_up", "expected complemented names (!A) joined by & and | only, "
                                                      f"got {boolean.fmt(s.pull_up)}")
    return network(s.pull_up, complemented=True)


def _next_net(devs: list[model.Device], out: str, letter: str) -> int:
    """First free i of the stack nets OUT_<letter><i> on a net that other stages drive too."""
    pre = f"{out}_{letter}"
    used = [int(n[len(pre):]) for d in devs for n in (d.drain, d.source)
            if n.startswith(pre) and n[len(pre):].isdigit()]
    return max(used, default=-1) + 1


def _other(s: specmod.StageSpec, sp: specmod.Spec, nn: int, npp: int, built: list[model.Stage]) -> model.Stage:
    """Tri-state and pass stages; stack nets go on from other stages on the same net."""
    drive = s.drive if s.drive is not None else sp.sizing.drive
    if s.kind == model.PASS:
        st = passgate(s.out, s.half, drive, s.passgate, sp.sizing.wn_ref, sp.sizing.wp_ref, nn, npp, s.gate_drive)
    else:
        pdn = arrange(pull_down(s, sp.path), s.order)
        pun = arrange(pull_up(s, sp.path), s.order)
        devs = [d for x in built if x.out == s.out for d in x.devices]
        st = complementary(s.out, s.half, drive, pdn, pun, sp.sizing.wn_ref, sp.sizing.wp_ref, nn, npp,
                           model.TRISTATE, (_next_net(devs, s.out, "n"), _next_net(devs, s.out, "p")),
                           s.gate_drive)
    st.float_when = boolean.fmt(s.float_when) if s.float_when is not None else ""
    return keep(st) if s.keeper else st


def build(sp: specmod.Spec) -> model.Circuit:
    stages: list[model.Stage] = []
    nn = npp = 0
    for s in sp.stages:
        if s.kind != model.COMPLEMENTARY:
            stages.append(_other(s, sp, nn, npp, stages))
            nn += sum(d.kind == "nmos" for d in stages[-1].devices)
            npp += sum(d.kind == "pmos" for d in stages[-1].devices)
            continue
        drive = s.drive if s.drive is not None else sp.sizing.drive
        pdn = arrange(pull_down(s, sp.path), s.order)
        pun = dual(pdn)
        pun = arrange(pun, s.order)
        st = complementary(s.out, s.half, drive, pdn, pun, sp.sizing.wn_ref, sp.sizing.wp_ref, nn, npp,
                           gate_drive=s.gate_drive)
        nn += sum(d.kind == "nmos" for d in st.devices)
        npp += sum(d.kind == "pmos" for d in st.devices)
        stages.append(keep(st) if s.keeper else st)
    _shrink(sp, stages)
    c = model.Circuit(name=sp.name, inputs=list(sp.inputs), outputs=list(sp.outputs),
                      function={o: boolean.fmt(e) for o, e in sp.function.items()},
                      stages=stages, source=sp.source, latches=list(sp.latches),
                      three_state={o: boolean.fmt(e) for o, e in sp.three_state.items()})
    _check_names(c, sp)
    _check_widths(c, sp)
    return c


# DEVICE GROUPS OF THE AREA LOOP


def group_key(s: specmod.StageSpec, kind: str) -> str:
    """GROUP.n or GROUP.p: a stage's nFETs or pFETs, joined with other stages of the same group."""
    return f"{s.group or s.out}.{'n' if kind == 'nmos' else 'p'}"


def groups(sp: specmod.Spec, stages: list[model.Stage]) -> dict[str, list[tuple[int, int]]]:
    """Each group's devices as (stage, device) indices; keepers stay at the least contacted width and
    belong to no group."""
    got: dict[str, list[tuple[int, int]]] = {}
    for i, (s, st) in enumerate(zip(sp.stages, stages)):
        if st.keeper:
            continue
        for j, d in enumerate(st.devices):
            got.setdefault(group_key(s, d.kind), []).append((i, j))
    return got


def shrunk(w: float, first: float, kept: float) -> float:
    """A device of first width w in a group whose widest device goes from first to kept, on the 5 nm grid."""
    steps = math.floor(w * kept / first / GRID_UM + 0.5 + 1e-9)
    return round(steps * GRID_UM, 3)


def _shrink(sp: specmod.Spec, stages: list[model.Stage]):
    """The spec's shrink table: each group's widest device at the kept width, the others in proportion."""
    found = groups(sp, stages)
    for key, kept in sp.sizing.shrink.items():
        where = f"sizing.shrink.{key}"
        if key not in found:
            raise NetworkError(sp.path, where, f"expected a device group of {sp.name} "
                                               f"({', '.join(sorted(found))}), got {key}")
        first = max(stages[i].devices[j].w for i, j in found[key])
        if kept > first + 1e-9:
            raise NetworkError(sp.path, where, f"expected at most the first size {first:g} um, since the loop "
                                               f"only shrinks; got {kept:g} um")
        for i, j in found[key]:
            d = stages[i].devices[j]
            w = shrunk(d.w, first, kept)
            if w < KEEPER_W_UM - 1e-9:
                raise NetworkError(sp.path, where, f"expected every device at {KEEPER_W_UM} um or more, the "
                                                   f"least contacted width; {d.name} would be {w:g} um")
            stages[i].devices[j] = replace(d, w=w)


def _check_names(c: model.Circuit, sp: specmod.Spec):
    """An inner stack net must not take a signal's name, in any case."""
    signals = {n.lower() for n in [*c.ports, *(s.out for s in c.stages)]}
    for s, st in zip(sp.stages, c.stages):
        for d in st.devices:
            for n in (d.drain, d.source):
                if n not in (s.out, model.VDD, model.VSS) and n.lower() in signals and st.kind != model.PASS:
                    raise NetworkError(sp.path, f"{s.key}.out", f"expected names apart from the inner nets "
                                                                f"{s.out}_n<i> and {s.out}_p<i>, {n} is taken")


def _check_widths(c: model.Circuit, sp: specmod.Spec):
    """No device under the models' wmin; the message names the key that sets the width."""
    for s, st in zip(sp.stages, c.stages):
        drive_key = f"{s.key}.drive" if s.drive is not None else "sizing.drive"
        for d in st.devices:
            if d.keeper or d.w >= MIN_W_UM - 1e-9:
                continue
            ref_key = "sizing.wn_ref" if d.kind == "nmos" else "sizing.wp_ref"
            key = drive_key if st.drive < 1 else ref_key
            raise NetworkError(sp.path, key, f"expected device widths of {MIN_W_UM} um or more (wmin of {d.model}), "
                                             f"{d.name} of {s.key} is {d.w:g} um")


# SPICE


def um(x: float) -> str:
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


def spice(c: model.Circuit) -> str:
    lines = [f"* {c.name} generated by cemgen.network from {c.source}",
             f".subckt {c.name} {' '.join(c.ports)}"]
    for d in c.devices():
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.body} {d.model} w={um(d.w)} l={um(d.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# CLI


def main(argv=None) -> int:
    return files.spec_cli(argv, "cemgen.network", "cell spec to SPICE subcircuit", lambda sp: spice(build(sp)))


if __name__ == "__main__":
    sys.exit(main())
