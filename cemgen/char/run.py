"""The fixed job list of make char, its count against the budget, and a pool of one-thread ngspice runs."""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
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
# the architecture's budget table: release 2, both corners, side states included
CAP_POINT_EDGES = 9000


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


def count(jobs: list[Job], cap: int = CAP_POINT_EDGES) -> int:
    """Point-edges of the job list; above the cap is an error."""
    n = sum(j.point_edges() for j in jobs)
    if n > cap:
        raise CharError(f"{len(jobs)} jobs hold {n} point-edges, over the budget of {cap}")
    return n


def calibrate(job: Job, ports, netlist: Path) -> float:
    """RC per pF of the slowest output edge of the program: one run at the largest load and the
    specification's slew, with slots long enough for any of our outputs."""
    grid = deckmod.points(job.cell.drive, (deckmod.SPEC_SLEW, len(deckmod.LOADS) - 1))
    allowed = deckmod.CALIBRATION_RC / job.cell.drive
    path = job.folder / "calibrate.sp"

    def deck(step):
        return deckmod.session(job.prog, ports, str(netlist), job.corner, ngspice.header(job.corner), job.cell.drive,
                               stages(job.cell), grid, disable_gates(job.cell), allowed, step)
    values, ms = run_session(deck, path, job.folder / "calibrate.log")
    slews = [values[m.name] for m in ms if m.what == "slew"]
    if not slews:
        return 0.0
    rc = max(slews) * 1e9 / deckmod.SLEW_RC / grid[0].load
    if rc > allowed / 2:
        raise CharError(f"{path}: an output edge of {max(slews) * 1e9:.3g} ns is too slow for the calibration's slots")
    return rc


def run_job(job: Job, extracted: Path = EXTRACTED) -> dict[str, float]:
    netlist = Path(extracted).resolve() / f"{job.cell.name}.spice"
    ports = subckt_ports(netlist, job.cell.name)
    ngspice.prepare(job.folder)
    job.rc = calibrate(job, ports, netlist)

    def deck(step):
        return deckmod.session(job.prog, ports, str(netlist), job.corner, ngspice.header(job.corner), job.cell.drive,
                               stages(job.cell), job.points, disable_gates(job.cell), job.rc, step)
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


def run_all(jobs: list[Job], workers: int) -> dict[str, dict[str, float]]:
    """Each job on one thread of its own; the first failure stops the rest and names its job."""
    results: dict[str, dict[str, float]] = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(run_job, j): j for j in jobs}
        for fut, j in futures.items():
            try:
                results[j.name] = fut.result()
            except NgspiceError as e:
                for other in futures:
                    other.cancel()
                raise CharError(f"{j.name}: {e}") from None
    return results


def workers() -> int:
    return len(os.sched_getaffinity(0))
