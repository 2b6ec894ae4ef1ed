"""Setup and hold of latch data against the enable's falling edge, by bisection.

One cell holds both bits, each with its own data edge, so one run tries one offset of each bit at all
sixteen points of the grid. The first two runs try the ends of each window, which must store wrong and
right; each later run halves every window. Setup: the data moves to the new value s before the enable
falls (50% to 50%), and the latch must keep the new value. Hold: the data leaves the written value h
after the enable falls, and the latch must keep the written value. The constraint is the least offset
tried that stores right.

Staggered copies of the cell in one run cost more: every copy's edge shortens the steps of the whole
circuit, so a run of n copies costs about n squared single runs.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice
from .deck import CONSTRAINT_SLEWS, OFF_GRID, RAMP, node
from .ngspice import Corner

HALVINGS = 9        # a window of 1 ns ends 2 ps wide
WIDEN = 2           # runs that widen a window whose ends agree
SETUP, HOLD = "setup_falling", "hold_falling"
# largest step: a quarter of the faster ramp, at most 10 ps; at 50 ps one setup came out 4.5 ps short
STEP_PS = (2.0, 10.0)


class ConstraintError(ValueError):
    pass


@dataclass
class Trial:
    """One grid point of one run: the offset of each data pin."""
    i: int                      # constrained (data) slew index
    j: int                      # related (enable) slew index
    off: dict[str, float] = field(default_factory=dict)      # ns


def first_window(kind: str, data_ramp: float, en_ramp: float) -> tuple[float, float]:
    """Offsets (ns) that hold the boundary in the runs seen: half of each ramp and a latch's own delay
    either side. A window that holds none is widened."""
    reach = (data_ramp + en_ramp) / 2 + 0.4
    return (-reach, reach)


def deck(cell, ports: list[str], netlist: str, corner: Corner, kind: str, new: dict[str, int],
         trials: list[Trial], stage_ns: float, scale: float = 1.0) -> tuple[str, list[str]]:
    """One session: every grid point of one constraint and one pair of data directions, each data pin
    at its own offset. Returns the deck and the names its log must hold."""
    en = cell.enables[0]
    datas = list(new)
    shown = {x.data: next(o for o in cell.outputs if x.data in cell.support(o)) for x in cell.latches}
    fixed = cell.enabled()
    vdd = corner.vdd
    lines = [f"{cell.name} {kind} at {corner.name}, data to {' '.join(f'{d}={v}' for d, v in new.items())}: "
             f"{len(trials)} points, written by cemgen.char",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}",
             ".param dramp=0.1n eramp=0.1n tfall=2n " + " ".join(f"off_{node(d)}=0" for d in datas),
             "vdd vdd 0 'vdd'"]
    for pin, v in fixed.items():
        lines.append(f"v{node(pin)} {node(pin)} 0 {vdd if v else 0:g}")
    # the enable: high from the start, falls with its 50% point at tfall
    lines.append(f"v{node(en)} {node(en)} 0 pwl(0 'vdd' 'tfall-eramp/2' 'vdd' 'tfall+eramp/2' 0)")
    for d in datas:
        a, b = _levels(kind, new[d])
        # data crosses 50% at tfall - off (setup) or tfall + off (hold)
        at = f"tfall-off_{node(d)}" if kind == SETUP else f"tfall+off_{node(d)}"
        lines.append(f"v{node(d)} {node(d)} 0 pwl(0 {_v(a)} '{at}-dramp/2' {_v(a)} '{at}+dramp/2' {_v(b)})")
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell.name}")
    lines += [f"c{node(out)} {node(out)} 0 1f" for out in cell.outputs]
    lines.append(".control")
    names = []
    for t in trials:
        dramp, eramp = CONSTRAINT_SLEWS[t.i] / RAMP, CONSTRAINT_SLEWS[t.j] / RAMP
        # every ramp starts after 0.3 ns; the stop leaves the last edge one and a half stage times to settle
        offs = [t.off[d] for d in datas]
        early, late = (max(offs), -min(offs)) if kind == SETUP else (-min(offs), max(offs))
        tfall = 0.3 + max(eramp / 2, max(0.0, early) + dramp / 2)
        stop = tfall + max(eramp / 2, max(0.0, late) + dramp / 2) + 1.5 * stage_ns
        lines += [f"alterparam dramp={dramp:.6g}n", f"alterparam eramp={eramp:.6g}n", f"alterparam tfall={tfall:.6g}n"]
        lines += [f"alterparam off_{node(d)}={t.off[d]:.6g}n" for d in datas]
        step = min(STEP_PS[1], max(STEP_PS[0], min(dramp, eramp) * 1000 / 4)) * scale * OFF_GRID
        lines += ["reset", f"tran 10p {stop:.9g}n 0 {step:.3g}p"]
        for d in datas:
            name = f"v{t.i}{t.j}_{node(d)}"
            lines.append(f"meas tran {name} find v({node(shown[d])}) at={stop - 0.01:.6g}n")
            lines.append(f'echo "{name} = $&{name}"')
            names.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _levels(kind: str, new: int) -> tuple[int, int]:
    """Data before and after its edge: setup moves to the new value, hold leaves the written one."""
    return (1 - new, new) if kind == SETUP else (new, 1 - new)


def _v(v: int) -> str:
    return "'vdd'" if v else "0"


def right_after(kind: str, new: int, level: float, vdd: float) -> bool:
    """Whether a copy stored what it should: the new value for setup, the written value for hold."""
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise ConstraintError(f"an output ends at {level:.3g} V, between the rails")
    return (level > vdd / 2) == bool(new)


def runs_most() -> int:
    """Runs of one search at most: both ends of each window, widened WIDEN times, then the halvings."""
    return 2 * (WIDEN + 1) + HALVINGS


def search(cell, ports, netlist: Path, corner: Corner, kind: str, new: dict[str, int], folder: Path,
           stage_ns: float) -> dict[tuple[int, int], dict[str, float]]:
    """Every 4x4 point of one constraint for one pair of data directions: the least offset tried that
    stores right, per data pin."""
    n = len(CONSTRAINT_SLEWS)
    keys = [(i, j) for i in range(n) for j in range(n)]
    win = {(k, d): first_window(kind, CONSTRAINT_SLEWS[k[0]] / RAMP, CONSTRAINT_SLEWS[k[1]] / RAMP)
           for k in keys for d in new}
    ngspice.prepare(folder)
    runs = 0

    def trial(pick) -> dict[tuple, bool]:
        nonlocal runs
        trials = [Trial(i, j, {d: pick(win[((i, j), d)]) for d in new}) for (i, j) in keys]
        path, log = folder / f"run{runs}.sp", folder / f"run{runs}.log"
        for n, scale in enumerate(ngspice.RETRY_STEPS):
            text, names = deck(cell, ports, str(netlist), corner, kind, new, trials, stage_ns, scale)
            path.write_text(text)
            try:
                values = ngspice.run(path, log, names)
                break
            except ngspice.NgspiceError:
                # a collapsed step: again with a shorter largest step
                if not ngspice.stuck(log) or n == len(ngspice.RETRY_STEPS) - 1:
                    raise
                log.rename(log.with_suffix(f".stuck{n}.log"))
        runs += 1
        return {((t.i, t.j), d): right_after(kind, new[d], values[f"v{t.i}{t.j}_{node(d)}"], corner.vdd)
                for t in trials for d in new}

    # ENDS OF EACH WINDOW
    for widen in range(WIDEN + 1):
        low, high = trial(lambda w: w[0]), trial(lambda w: w[1])
        bad = unbracketed(low, high)
        if not bad:
            break
        if widen == WIDEN:
            (i, j), d = bad[0]
            lo, hi = win[bad[0]]
            raise ConstraintError(f"{cell.name} {kind} {d}={new[d]} at {corner.name}, point ({i},{j}): "
                                  f"{lo:.4g} ns stores {'right' if low[bad[0]] else 'wrong'} and {hi:.4g} ns "
                                  f"stores {'right' if high[bad[0]] else 'wrong'}, even after widening; {folder}")
        for key in bad:
            win[key] = widened(win[key])
    # HALVINGS
    for _ in range(HALVINGS):
        win = halved(win, trial(lambda w: (w[0] + w[1]) / 2))
    return {k: {d: win[(k, d)][1] for d in new} for k in keys}


def unbracketed(low: dict, high: dict) -> list:
    """Windows whose low end already stores right or whose high end still stores wrong."""
    if low.keys() != high.keys():
        raise ConstraintError("the two end runs tried different windows")
    return [key for key in low if low[key] or not high[key]]


def widened(w: tuple[float, float]) -> tuple[float, float]:
    """Three times as wide about the same centre."""
    lo, hi = w
    if not hi > lo:
        raise ConstraintError(f"an empty window ({lo:g}, {hi:g})")
    return (lo - (hi - lo), hi + (hi - lo))


def halved(win: dict, mid: dict) -> dict:
    """Each window keeps the half that still holds the boundary: the low half where its middle stores
    right, the high half where it stores wrong."""
    if win.keys() != mid.keys():
        raise ConstraintError("the halving run tried different windows")
    got = {}
    for key, (lo, hi) in win.items():
        m = (lo + hi) / 2
        got[key] = (lo, m) if mid[key] else (m, hi)
    return got
