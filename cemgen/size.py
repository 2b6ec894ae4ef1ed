"""The area loop (make size CELL=NAME): from a first size at which every delay row of the cell holds,
shrink each device group in steps of 10% of its first size, and keep a step only where every row of the
cell still holds at both corners with 1% to spare.

A group is a stage's nFETs or its pFETs (GROUP.n, GROUP.p), where GROUP is the stage's `group` key or else
its output; keepers belong to none. A step that moves no delay row by 0.5 ps or more is refused: its group is
on no limited arc and keeps its first size. Groups go widest first, then by name, so the order in which a spec lists
them does not change the result. A group stops at its first refused step, after 8 steps, or where its next
step would take a device under 0.30 um (Cnt.a plus twice Cnt.c), which is never tried. A step whose layout
does not build (a given [layout] whose finger counts no longer match, or no plan that routes) is a refused
step, and so is one whose layout Magic's DRC flags. Any other failure, and a delay figure that is missing
or not a number, ends the loop with the cell named.

Each step builds the cell's views in a run folder of its own (build/size/NAME), runs `signoff extract` there
and the cell's rows of the delay bench at the typical and the slow corner, one ngspice thread each. Every step
is a line of doc/runs/size-NAME.csv, and the kept widths go into the spec's shrink table.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import files, layout, magic, network, views
from . import spec as specmod

STEP = 0.10                    # of the first size
STEPS_MAX = 8                  # a group
SPARE = 0.01                   # every row under 99% of its limit
MOVE_PS = 0.5                  # a step that moves no delay row this much: its group is on no limited arc
W_LEAST_UM = 0.30              # least contacted width
LIMITS = Path("signoff/cemgen.limits.toml")
CONFIG = Path("signoff/cemgen.toml")
RUNS = Path("doc/runs")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    name: str                        # GROUP.n or GROUP.p
    widths: tuple[float, ...]        # first widths of its devices, um

    @property
    def first(self) -> float:
        return max(self.widths)


@dataclass
class Result:
    """One build and bench: delays by (figure, corner) in ps, or the reason the layout refused it."""
    delays: dict[tuple[str, str], float] = field(default_factory=dict)
    width_um: float | None = None
    refused: str = ""


@dataclass
class Step:
    group: str                       # "" for the first size
    width: float | None              # the group's widest device at this step, um
    sizes: dict[str, float]          # every group's widest device, um
    result: Result
    kept: bool
    why: str = ""


# THE LOOP


def ordered(groups: list[Group]) -> list[Group]:
    """Widest first, then by name."""
    return sorted(groups, key=lambda g: (-g.first, g.name))


def step_width(first: float, n: int) -> float:
    """The widest device after n steps of 10% of the first size, on the 5 nm grid."""
    return network.shrunk(first, 1.0, 1.0 - STEP * n)


def least(group: Group, width: float) -> float:
    """The narrowest device of the group when its widest is at width."""
    return min(network.shrunk(w, group.first, width) for w in group.widths)


def misses(result: Result, limits: dict[tuple[str, str], float], spare: float, cell: str) -> list[str]:
    """The rows that do not hold with spare; a missing or non-numeric figure ends the loop."""
    out = []
    for key, limit in sorted(limits.items()):
        if key not in result.delays:
            raise SizeError(f"{cell}: no figure {key[0]} at {key[1]} from the delay bench")
        v = result.delays[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise SizeError(f"{cell}: the figure {key[0]} at {key[1]} is {v!r}, not a delay")
        if v > limit * (1.0 - spare) + 1e-9:
            room = f", over {limit * (1.0 - spare):.2f} ({1.0 - spare:.0%} of it)" if spare else ""
            out.append(f"{key[0]} at {key[1]} {v:.1f} ps against {limit:g}{room}")
    return out


def loop(cell: str, groups: list[Group], limits: dict[tuple[str, str], float],
         measure: Callable[[dict[str, float]], Result], record: Callable[[Step], None] = lambda s: None,
         move_ps: float = MOVE_PS) -> dict[str, float]:
    """The kept widths, GROUP.x to its widest device in um, of groups that shrank."""
    if not limits:
        raise SizeError(f"{cell}: no delay row of the cell has a limit, so no step can be judged")
    first = measure({})
    if first.refused:
        raise SizeError(f"{cell}: the first size does not build: {first.refused}")
    bad = misses(first, limits, 0.0, cell)
    record(Step("", None, {}, first, not bad, "; ".join(bad)))
    if bad:
        raise SizeError(f"{cell}: the first size misses {'; '.join(bad)}; upsize the group on that arc "
                        f"before the loop")
    kept: dict[str, float] = {}
    last = first
    for g in ordered(groups):
        for n in range(1, STEPS_MAX + 1):
            w = step_width(g.first, n)
            if least(g, w) < W_LEAST_UM - 1e-9:
                break
            trial = {**kept, g.name: w}
            r = measure(trial)
            why = r.refused or "; ".join(misses(r, limits, SPARE, cell)) or unmoved(r, last, limits, move_ps)
            record(Step(g.name, w, trial, r, not why, why))
            if why:
                break
            kept, last = trial, r
    return kept


def unmoved(r: Result, last: Result, limits: dict[tuple[str, str], float], move_ps: float = MOVE_PS) -> str:
    """The reason to refuse a step that moves no delay row by move_ps: its group is on no limited arc and
    keeps its first size (shared/architecture.md, Sizing and the area loop)."""
    moved = max(abs(r.delays[k] - last.delays[k]) for k in limits)
    if moved >= move_ps:
        return ""
    return f"no delay row moved by {move_ps:g} ps or more (at most {moved:.2f}): on no limited arc"


# ONE CELL'S GROUPS AND ROWS


def cell_groups(sp: specmod.Spec) -> list[Group]:
    """The groups at the first size: the spec built with an empty shrink table."""
    first = _with_shrink(sp, {})
    stages = network.build(first).stages
    return [Group(k, tuple(stages[i].devices[j].w for i, j in idx))
            for k, idx in network.groups(first, stages).items()]


def _with_shrink(sp: specmod.Spec, shrink: dict[str, float]) -> specmod.Spec:
    from dataclasses import replace
    return replace(sp, sizing=replace(sp.sizing, shrink=dict(shrink)))


def cell_limits(cell: str, text: str) -> dict[tuple[str, str], float]:
    """The cell's delay rows, (figure, corner) to max in ps, from the specification's limits."""
    from .char.bench import ROWS
    figures = {f"delay.{r.figure}": r.figure for r in ROWS if r.cell == cell}
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SizeError(f"{cell}: the limits do not read as TOML: {e}") from None
    out: dict[tuple[str, str], float] = {}
    for row in data.get("spec", []):
        fig = figures.get(row.get("figure", ""))
        if fig is None:
            continue
        limit, corners = row.get("max"), row.get("corners")
        if not isinstance(limit, (int, float)) or not isinstance(corners, list) or not corners:
            raise SizeError(f"{cell}: the row {row.get('name')} has no max or no corners")
        for c in corners:
            out[(fig, c)] = float(limit)
    from .char.ngspice import CORNERS
    missing = sorted(f"{f} at {c.name}" for f in set(figures.values()) for c in CORNERS if (f, c.name) not in out)
    if missing:
        raise SizeError(f"{cell}: no limit for the delay rows {', '.join(missing)}")
    return out


# ONE STEP: VIEWS, EXTRACTION, BENCH


def shrink_line(sizes: dict[str, float]) -> str:
    if not sizes:
        return "shrink = {}"
    return "shrink = { " + ", ".join(f'"{k}" = {v:g}' for k, v in sorted(sizes.items())) + " }"


SHRINK_RE = re.compile(r"^shrink = \{[^\n]*\}[^\n]*$", re.M)


def spec_text(text: str, sizes: dict[str, float], comment: str = "") -> str:
    """The spec with its one-line shrink table replaced; comment lines above it are replaced too."""
    found = SHRINK_RE.findall(text)
    if len(found) != 1:
        raise SizeError(f"expected one line 'shrink = {{...}}' in [sizing], found {len(found)}")
    lines = text.split("\n")
    i = next(n for n, ln in enumerate(lines) if SHRINK_RE.match(ln))
    while i > 0 and lines[i - 1].startswith("# kept by make size"):
        lines.pop(i - 1)
        i -= 1
    head = [f"# kept by make size: {c}" for c in comment.split("\n")] if comment else []
    lines[i:i + 1] = head + [shrink_line(sizes)]
    return "\n".join(lines)


class Bench:
    """Steps of one cell in its run folder: a copy of the spec and the sign-off configuration."""

    def __init__(self, spec_path: Path, folder: Path):
        self.text = spec_path.read_text()
        self.sp = specmod.load(spec_path)
        self.folder = folder
        if folder.exists():
            shutil.rmtree(folder)
        (folder / "cells").mkdir(parents=True)
        (folder / "signoff").mkdir()
        for f in (CONFIG, LIMITS):
            shutil.copy(f, folder / f)
        self.count = 0

    def __call__(self, sizes: dict[str, float]) -> Result:
        from .char import bench, ngspice, program, run
        self.count += 1
        name = self.sp.name
        path = self.folder / "cells" / f"{name}.toml"
        path.write_text(spec_text(self.text, sizes))
        build = self.folder / "build"
        try:
            sp = specmod.load(path)
            line = views.build_cell(sp, build)
        except (layout.LayoutError, network.NetworkError) as e:
            return Result(refused=f"layout: {e}")
        except (specmod.SpecError, magic.MagicError) as e:
            raise SizeError(f"{name}: step {self.count} does not build: {e}") from None
        m = re.search(r": ([0-9.]+) x 7\.56 um", line)
        width = float(m.group(1)) if m else None
        dirty = drc_refusal(name, line)
        if dirty:
            return Result(refused=dirty, width_um=width)
        extract = subprocess.run(["signoff", "extract", str(CONFIG), name], cwd=self.folder,
                                 capture_output=True, text=True)
        (self.folder / "extract.log").write_text(extract.stdout + extract.stderr)
        if extract.returncode != 0:
            raise SizeError(f"{name}: signoff extract failed at step {self.count}; see {self.folder}/extract.log")
        extracted = build / "extracted"
        ports = {name: run.subckt_ports(extracted / f"{name}.spice", name)}
        try:
            delays = bench.run_corners([program.Cell(sp)], ports, extracted, self.folder / "bench")
        except (ngspice.NgspiceError, run.CharError) as e:
            raise SizeError(f"{name}: the delay bench failed at step {self.count}: {e}") from None
        return Result(delays=delays, width_um=width)


def drc_refusal(cell: str, line: str) -> str:
    """The reason to refuse a step whose layout Magic's DRC flags; "" for a clean one."""
    m = re.search(r"Magic DRC count (\d+)$", line)
    if not m:
        raise SizeError(f"{cell}: no Magic DRC count in {line!r}")
    return f"layout: Magic DRC count {m.group(1)}" if int(m.group(1)) else ""


# THE RUN RECORD


def csv_text(cell: str, keys: list[tuple[str, str]], steps: list[Step], head: str) -> str:
    out = io.StringIO()
    out.write(f"# {head}\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(["step", "group", "width_um", "sizes", "cell_width_um", "sites",
                *(f"{f.removeprefix(cell + '_').removesuffix('_ps')}_{c}_ps" for f, c in keys), "kept", "why"])
    for n, s in enumerate(steps):
        r = s.result
        width = "" if r.width_um is None else f"{r.width_um:.2f}"
        sites = "" if r.width_um is None else str(round(r.width_um / 0.48))
        w.writerow([n, s.group or "first size", "" if s.width is None else f"{s.width:g}",
                    " ".join(f"{k}={v:g}" for k, v in sorted(s.sizes.items())), width, sites,
                    *(f"{r.delays[k]:.1f}" if k in r.delays else "" for k in keys),
                    "yes" if s.kept else "no", s.why])
    return out.getvalue()


def commit(spec: Path) -> str:
    """The commit of the run, and whether the generator or this cell's spec differ from it."""
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cemgen", str(spec)], capture_output=True,
                               text=True, check=True).stdout.strip()
        return out.stdout.strip() + (" with local changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.size", description=__doc__.split("\n\n")[0])
    ap.add_argument("spec", type=Path)
    ap.add_argument("--csv", type=Path, help="run record (default doc/runs/size-NAME.csv)")
    ap.add_argument("--write", action="store_true", help="write the kept widths into the spec's shrink table")
    ap.add_argument("--check", action="store_true", help="fail unless the kept widths equal the spec's shrink table")
    a = ap.parse_args(argv)
    steps: list[Step] = []
    run = f"make size CELL={a.spec.stem} at {commit(a.spec)}"     # before any spec is written back
    try:
        sp = specmod.load(a.spec)
        name = sp.name
        limits = cell_limits(name, LIMITS.read_text())
        groups = cell_groups(sp)
        bench = Bench(a.spec, Path("build/size") / name)

        def record(s: Step):
            steps.append(s)
            state = "first size" if not s.group else f"{s.group} at {s.width:g} um"
            verdict = "holds" if s.kept else f"refused: {s.why}"
            print(f"cemgen.size: {name} step {len(steps) - 1}: {state}: {verdict}", flush=True)

        try:
            kept = loop(name, groups, limits, bench, record)
        finally:
            out = a.csv or RUNS / f"size-{name}.csv"
            files.write(out, csv_text(name, sorted(limits), steps,
                                      f"generated by cemgen.size ({run}); one line per step"))
        print(f"cemgen.size: {name}: kept {shrink_line(kept)} after {len(steps)} steps; record {out}")
        if a.check and kept != sp.sizing.shrink:
            raise SizeError(f"{name}: the loop keeps {shrink_line(kept)}, the spec holds "
                            f"{shrink_line(sp.sizing.shrink)}")
        if a.write:
            a.spec.write_text(spec_text(a.spec.read_text(), kept, f"{run}, record {out}"))
            print(f"cemgen.size: wrote the shrink table of {a.spec}")
    except (SizeError, specmod.SpecError, OSError) as e:
        print(f"cemgen.size: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
