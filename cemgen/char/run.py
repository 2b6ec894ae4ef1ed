"""The fixed job list of make char, its count against the budget, and a pool of one-thread ngspice runs."""
from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import boolean
from .. import spec as specmod
from . import deck as deckmod
from . import ngspice, program
from .ngspice import Corner, NgspiceError

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char"
# BUDGET
# the architecture's budget table: all eleven cells at both corners in 25 minutes of 2 cores, as the
# sum over jobs of point-edges times the measured CPU-s per point-edge of the job's kind
CAP_CPU_S = 25 * 60 * 2.0
RATES = Path(__file__).resolve().parent / "rates.toml"


class CharError(ValueError):
    pass


@dataclass
class Job:
    cell: program.Cell
    prog: program.Program
    corner: Corner
    points: list[deckmod.Point]
    folder: Path

    @property
    def name(self) -> str:
        return f"{self.corner.name}/{self.cell.name}/{self.prog.name}"

    @property
    def kind(self) -> str:
        return self.prog.kind

    def point_edges(self) -> int:
        return self.prog.edges() * len(self.points)


def subckt_ports(path: Path, cell: str) -> list[str]:
    text = ngspice.read_text(path, "extracted netlist")
    m = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not m:
        raise CharError(f"{path}: no .subckt {cell}")
    return m.group(1).split()


def stages(cell: program.Cell) -> int:
    return 4 if cell.latches else 2


def disable_gates(cell: program.Cell) -> dict[str, tuple[str, str]]:
    """For each three-state output and the level it leaves: the gate net of the enable device that was
    conducting, and the edge that turns that device off."""
    got = {}
    for st in cell.sp.stages:
        if st.out not in cell.sp.three_state or st.pull_up is None or st.pull_down is None:
            continue
        up, down = boolean.names(st.pull_up), boolean.names(st.pull_down)
        p_en = [n for n in up if n not in down]
        n_en = [n for n in down if n not in up]
        if len(p_en) != 1 or len(n_en) != 1:
            raise CharError(f"{cell.name}: stage {st.out} has no single enable device per network")
        # 1 to Z: the pFET on p_en turns off as it rises; 0 to Z: the nFET on n_en as it falls
        got[f"{st.out}:fall"] = (_net(cell, p_en[0]), "rise")
        got[f"{st.out}:rise"] = (_net(cell, n_en[0]), "fall")
    return got


def _net(cell: program.Cell, name: str) -> str:
    return deckmod.node(name) if name in cell.inputs else f"xdut.{name.lower()}"


def jobs(specs: list[specmod.Spec], corners=ngspice.CORNERS, runs: Path = RUNS, only=None) -> list[Job]:
    got = []
    for corner in corners:
        for sp in specs:
            cell = program.Cell(sp)
            for prog in program.programs(cell):
                pts = deckmod.points(cell.drive, only)
                got.append(Job(cell, prog, corner, pts, runs / corner.name / cell.name / prog.name))
    return got


def read_rates(path: Path = RATES) -> dict[tuple[str, str], float]:
    """CPU-s per point-edge by (corner, kind), from the committed rates file; each kind names its run."""
    data = rates_data(path)
    rates = {}
    for corner, kinds in data.items():
        if not isinstance(kinds, dict):
            raise CharError(f"{path}: [{corner}] must be a table of kinds")
        for kind, entry in kinds.items():
            where = f"{path}: {corner}.{kind}"
            if not isinstance(entry, dict):
                raise CharError(f"{where} must be a table with rate and run")
            rate = entry.get("rate")
            if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not rate > 0:
                raise CharError(f"{where}.rate must be a positive number of CPU-s per point-edge")
            if not isinstance(entry.get("run"), str) or not entry["run"].strip():
                raise CharError(f"{where}.run must name the run that measured the rate")
            rates[(corner, kind)] = float(rate)
    if not rates:
        raise CharError(f"{path}: no rates")
    return rates


def rates_data(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no rates file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise CharError(f"{path}: not TOML: {e}") from None


def cost(items, rates: dict[tuple[str, str], float]) -> float:
    """Projected CPU-s: point-edges times the rate of each item's corner and kind. items have corner
    (a name), kind and edges."""
    total = 0.0
    for it in items:
        if (it.corner, it.kind) not in rates:
            raise CharError(f"no measured rate for {it.kind} jobs at {it.corner}")
        total += it.edges * rates[(it.corner, it.kind)]
    return total


def within(items, rates, cap: float = CAP_CPU_S) -> float:
    """Projected CPU-s of the job list; above the cap is an error."""
    total = cost(items, rates)
    if total > cap:
        raise CharError(f"{len(items)} jobs project {total:.0f} CPU-s, over the budget of {cap:.0f}")
    return total


def max_capacitance(cell: program.Cell) -> float:
    """pF that Liberty allows on each output: the spec's, else the largest load of the tables. It must
    lie within the tables' loads."""
    loads = [c * cell.drive for c in deckmod.LOADS]
    got = cell.sp.max_capacitance
    if got is None:
        return loads[-1]
    if not loads[0] <= got <= loads[-1] + 1e-12:
        raise CharError(f"{cell.sp.path}: liberty.max_capacitance {got:g} pF lies outside the tables' loads, "
                        f"{loads[0]:g} to {loads[-1]:g} pF")
    return got


def constraint_loads(cell: program.Cell) -> tuple[float, ...]:
    """The loads of the setup and hold copies: the least of the tables and max_capacitance."""
    return tuple(sorted({deckmod.LOADS[0] * cell.drive, max_capacitance(cell)}))


def calibrate(cell: program.Cell, corner: Corner, ports, netlist: Path, folder: Path) -> float:
    """RC per pF of the slowest output edge of a cell, which sets the slots: one run of all its
    programs in a row at the largest load and the specification's slew, with slots long enough for
    any of our outputs."""
    prog = program.calibration(cell)
    grid = deckmod.points(cell.drive, (deckmod.SPEC_SLEW, len(deckmod.LOADS) - 1))
    allowed = deckmod.CALIBRATION_RC / cell.drive
    ngspice.prepare(folder)
    path = folder / "calibrate.sp"

    def deck(step):
        return deckmod.session(prog, ports, str(netlist), corner, ngspice.header(corner), cell.drive,
                               stages(cell), grid, disable_gates(cell), allowed, step)
    values, ms = run_session(deck, path, folder / "calibrate.log")
    slews = [values[m.name] for m in ms if m.what == "slew"]
    if not slews:
        raise CharError(f"{path}: no output edge to calibrate on")
    rc = max(slews) * 1e9 / deckmod.SLEW_RC / grid[0].load
    if rc > allowed / 2:
        raise CharError(f"{path}: an output edge of {max(slews) * 1e9:.3g} ns is too slow for the calibration's slots")
    return rc


def run_job(job: Job, rc: float, extracted: Path = EXTRACTED) -> dict[str, float]:
    """One delay session at the RC of its cell's calibration."""
    netlist = Path(extracted).resolve() / f"{job.cell.name}.spice"
    ports = subckt_ports(netlist, job.cell.name)
    ngspice.prepare(job.folder)

    def deck(step):
        return deckmod.session(job.prog, ports, str(netlist), job.corner, ngspice.header(job.corner), job.cell.drive,
                               stages(job.cell), job.points, disable_gates(job.cell), rc, step)
    values, job.measures = run_session(deck, job.folder / "session.sp", job.folder / "session.log")
    return values


def run_session(deck, path: Path, log: Path):
    """Write and run a session; where it stops on a collapsed step, again with a shorter largest step."""
    for n, step in enumerate(ngspice.RETRY_STEPS):
        text, ms = deck(step)
        path.write_text(text)
        try:
            return ngspice.run(path, log, [m.name for m in ms]), ms
        except NgspiceError:
            if not ngspice.stuck(log) or n == len(ngspice.RETRY_STEPS) - 1:
                raise
            log.rename(log.with_suffix(f".stuck{n}.log"))
    raise AssertionError("unreachable")


def workers() -> int:
    return len(os.sched_getaffinity(0))
