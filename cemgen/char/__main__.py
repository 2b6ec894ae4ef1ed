"""make char: every release cell at each corner from the netlists of signoff extract, to one JSON file a
corner for cemgen.liberty."""
from __future__ import annotations

import argparse
import json
import sys
import threading
import time
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import files
from .. import spec as specmod
from . import constraint, ngspice, pins, program, run, tables
from .ngspice import NgspiceError

AREA_ROUND = 6


def area(path: Path, cell: str) -> float:
    """SIZE of the cell's LEF, as signoff's liberty check compares it."""
    for line in ngspice.read_text(path, "LEF").splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return round(float(words[1]) * float(words[3]), AREA_ROUND)
    raise run.CharError(f"{path}: no SIZE line for {cell}")


PINS, CONSTRAINT, WARM = "pins", "constraint", "constraint_warm"


@dataclass
class Work:
    """One unit of the pool: a calibration, a delay session, a constraint search or the pins run.
    kind and edges give its cost in the budget."""
    label: tuple[str, str, str, str]
    fn: Callable
    edges: int
    kind: str

    @property
    def corner(self) -> str:
        return self.label[1]


class Once:
    """A calibration that runs once, in the first thread that asks; the others wait for its value."""

    def __init__(self, fn):
        self.fn, self.lock, self.done, self.value, self.error = fn, threading.Lock(), False, None, None

    def __call__(self):
        with self.lock:
            if not self.done:
                try:
                    self.value = self.fn()
                except Exception as e:
                    self.error = e
                self.done = True
        if self.error is not None:
            raise self.error
        return self.value


def plan(specs, corners, runs: Path, extracted: Path, prior=run.ROOT / "lib"):
    """Calibrations first, so that they start before the sessions that wait on them. Each constraint
    search starts from the windows of cemgen_CORNER.lib in the folder prior; "none" runs cold."""
    works, cals = [], {}
    for corner in corners:
        for sp in specs:
            cell = program.Cell(sp)
            cal = Once(_calibrate(cell, corner, extracted, runs / corner.name / cell.name / "calibrate"))
            cals[(corner.name, cell.name)] = cal
            edges = program.calibration(cell).edges()
            works.append(Work(("calibrate", corner.name, cell.name, "calibrate"), cal, edges, program.CALIBRATE))
    for j in run.jobs(specs, corners, runs):
        works.append(Work(("delay", j.corner.name, j.cell.name, j.prog.name),
                          _delay(j, cals[(j.corner.name, j.cell.name)], extracted), j.point_edges(), j.kind))
    for corner in corners:
        lib, cells = _prior_lib(prior, corner)
        for sp in specs:
            cell = program.Cell(sp)
            netlist = Path(extracted).resolve() / f"{cell.name}.spice"
            folder = runs / corner.name / cell.name
            works.append(Work(("pins", corner.name, cell.name, "pins"), _pins(cell, netlist, corner, folder / "pins"),
                              pins.count(cell), PINS))
            if not cell.latches:
                continue
            # one search a data pin and direction, in copies of the cell: the other data pins moving
            # with it or still, at the least load and at max_capacitance (doc/char.rst, "Setup and hold")
            loads = run.constraint_loads(cell)
            for d in cell.data:
                for b in (1, 0):
                    group, check = constraint.copies(cell, d, b, loads)
                    start = _prior(cells, lib, cell, {d: b})
                    # a run at a point is one point-edge a copy. A search whose prior covers every point
                    # counts the prior's ends with every copy and a step inside each with the searched ones;
                    # a cold one, a bisection of the searched copies and two runs of the checked ones. A
                    # prior that does not stand, or a checked copy that disagrees, costs more (doc/char.rst,
                    # "Budget")
                    points = len(constraint.CONSTRAINT_SLEWS) ** 2
                    warm = len(start) == points and all(d in v for v in start.values())
                    if warm:
                        kind, runs_of = WARM, constraint.PRIOR_RUNS * (2 * len(group) + len(check))
                    else:
                        kind, runs_of = CONSTRAINT, constraint.runs_most() * len(group) + 2 * len(check)
                    windows = {k: v[d] for k, v in start.items()}
                    works.append(Work((CONSTRAINT, corner.name, cell.name, f"{d}{b}"),
                                      _constraint(cell, netlist, corner, d, b, group, check,
                                                  folder / f"{CONSTRAINT}_{d}{b}", cals[(corner.name, cell.name)],
                                                  windows),
                                      runs_of * points, kind))
    return works


def _calibrate(cell, corner, extracted, folder):
    def go():
        netlist = Path(extracted).resolve() / f"{cell.name}.spice"
        return run.calibrate(cell, corner, run.subckt_ports(netlist, cell.name), netlist, folder)
    return go


def _delay(job, cal, extracted):
    def go():
        values = run.run_job(job, cal(), extracted)
        return job, values
    return go


def _pins(cell, netlist, corner, folder):
    def go():
        ports = run.subckt_ports(netlist, cell.name)
        ngspice.prepare(folder)
        leak, names, whens = {}, [], []
        for stem, text, n, w in pins.leak_decks(cell, ports, str(netlist), corner):
            (folder / f"{stem}.sp").write_text(text)
            leak.update(ngspice.run(folder / f"{stem}.sp", folder / f"{stem}.log", n))
            names += n
            whens += w
        pins.check_states(cell, leak, corner.vdd, folder)
        text, cnames = pins.deck(cell, ports, str(netlist), corner)
        (folder / "pins.sp").write_text(text)
        caps = ngspice.run(folder / "pins.sp", folder / "pins.log", cnames)
        return names + cnames, whens, {**leak, **caps}
    return go


def _constraint(cell, netlist, corner, pin, new, group, check, folder, cal, prior=None):
    def go():
        ports = run.subckt_ports(netlist, cell.name)
        stage_ns = 0.5 if corner.vdd >= 1.2 else 0.8
        found = constraint.search(cell, ports, netlist, corner, pin, new, group, folder, stage_ns, prior, cal(),
                                  check)
        return {pin: new}, {k: {pin: v} for k, v in found.items()}
    return go


def _prior_lib(prior, corner):
    """The Liberty file of a corner in the folder prior and its cells; no file gives no cells, and
    "none" or None no file."""
    if prior is None or str(prior) == "none":
        return None, None
    path = Path(prior) / f"cemgen_{corner.name}.lib"
    try:
        return path, constraint.read_prior(path)
    except constraint.ConstraintError as e:
        raise run.CharError(str(e)) from None


def _prior(cells, lib, cell, new):
    try:
        return constraint.prior_of(cells, lib, cell, new)
    except constraint.ConstraintError as e:
        raise run.CharError(str(e)) from None


def execute(works, workers: int, rates=None, log=print) -> dict:
    """Every work on a pool of threads, the costliest first after the calibrations; a line as each
    ends. The first failure stops the rest and names its work."""
    order = [w for w in works if w.kind == program.CALIBRATE]
    rest = [w for w in works if w.kind != program.CALIBRATE]
    if rates is not None:
        rest.sort(key=lambda w: -w.edges * rates.get((w.corner, w.kind), 0.0))
    order += rest
    out, cpu = {}, {}
    total_edges, edges = sum(w.edges for w in works), 0
    t0 = time.monotonic()

    def timed(w):
        ngspice.reset_cpu()
        value = w.fn()
        return value, ngspice.cpu_seconds()

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(timed, w): w for w in order}
        for fut in as_completed(futures):
            w = futures[fut]
            try:
                out[w.label], cpu[w.label] = fut.result()
            except (NgspiceError, run.CharError, constraint.ConstraintError, tables.TableError) as e:
                for other in futures:
                    other.cancel()
                raise run.CharError(f"{'/'.join(w.label)}: {e}") from None
            edges += w.edges
            log(f"cemgen.char: {len(out)}/{len(works)} jobs, {edges}/{total_edges} point-edges, "
                f"{sum(cpu.values()):.0f} CPU-s, {time.monotonic() - t0:.0f} s: {'/'.join(w.label)} "
                f"({cpu[w.label]:.1f} CPU-s)", flush=True)
    return out, cpu


def job_rows(works, cpu) -> list[str]:
    """CSV of each work's kind, point-edges and CPU-s, for the rates file."""
    rows = ["# written by python3 -m cemgen.char: the CPU-s of each job of one run", "corner,cell,job,kind,point_edges,cpu_s"]
    for w in works:
        rows.append(f"{w.label[1]},{w.label[2]},{w.label[0]}:{w.label[3]},{w.kind},{w.edges},{cpu[w.label]:.2f}")
    return rows


def rates_toml(works, cpu, run_name: str, old: dict | None = None) -> str:
    """Measured CPU-s per point-edge of each corner and kind (the kind's CPU-s over its point-edges),
    with the run that measured it; kinds this run did not measure keep their entries of old."""
    got: dict[str, dict[str, list[float]]] = defaultdict(lambda: defaultdict(lambda: [0.0, 0.0]))
    for w in works:
        acc = got[w.corner][w.kind]
        acc[0] += cpu[w.label]
        acc[1] += w.edges
    table = {c: dict(kinds) for c, kinds in (old or {}).items()}
    for corner, kinds in got.items():
        for kind, (c, e) in kinds.items():
            if e <= 0:
                raise run.CharError(f"{corner} {kind}: no point-edges, so no rate")
            table.setdefault(corner, {})[kind] = {"rate": round(c / e, 4), "cpu_s": round(c, 1),
                                                  "point_edges": int(e), "run": run_name}
    lines = ["# generated by python3 -m cemgen.char --rates-out: CPU-s per point-edge of each corner and job kind,",
             "# the kind's CPU-s over its point-edges in the run named"]
    for corner in sorted(table):
        for kind in sorted(table[corner]):
            entry = table[corner][kind]
            lines += ["", f"[{corner}.{kind}]", f"rate = {entry['rate']}"]
            lines += [f"{k} = {entry[k]}" for k in ("cpu_s", "point_edges") if k in entry]
            lines.append(f"run = {json.dumps(entry['run'])}")
    return "\n".join(lines) + "\n"


def corner_json(specs, corner, results, lefs: Path) -> dict:
    cells = []
    for sp in specs:
        cell = program.Cell(sp)
        where = f"{corner.name}/{cell.name}"
        arcs, caps = [], defaultdict(lambda: defaultdict(list))
        for label, value in results.items():
            if label[0] != "delay" or label[1] != corner.name or label[2] != cell.name:
                continue
            job, values = value
            counts = Counter(e.slot for e in job.prog.events)
            share = {n: counts[e.slot] for n, e in enumerate(job.prog.events)}
            arcs += tables.arcs(job.prog.events, job.measures, values, corner.vdd, share, f"{where}/{job.prog.name}")
        names, whens, values = results[("pins", corner.name, cell.name, "pins")]
        for name in names:
            if name.startswith(("crise_", "cfall_")):
                edge, pin = name[1:5], name.split("_")[1]
                q = values[name]
                caps[pin.upper()][edge].append((-q if edge == "rise" else q) / corner.vdd * 1e12)
        leak = defaultdict(list)
        for name, when in zip([n for n in names if n.startswith("leak") and "_" not in n], whens):
            leak[when].append(-values[name] * corner.vdd * 1e12)
        inputs = {}
        for pin in cell.inputs:
            if not caps[pin]["rise"] or not caps[pin]["fall"]:
                raise run.CharError(f"{where}: {pin} does not both rise and fall alone in any program, so it has no capacitance")
            rise = sum(caps[pin]["rise"]) / len(caps[pin]["rise"])
            fall = sum(caps[pin]["fall"]) / len(caps[pin]["fall"])
            inputs[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall,
                           "clock": pin in cell.enables}
        outputs = {}
        for o in cell.outputs:
            entry = {"function": _function(cell, o), "max_capacitance": run.max_capacitance(cell)}
            if o in sp.three_state:
                entry["three_state"] = _expr(sp.three_state[o])
                q = [abs(values[f"q{e}_{o.lower()}"]) / corner.vdd * 1e12 for e in ("rise", "fall")]
                entry["capacitance"] = sum(q) / 2
            outputs[o] = entry
        constraints = []
        found = [v for k, v in results.items() if k[0] == CONSTRAINT and k[1] == corner.name and k[2] == cell.name]
        for kind, tabs_of in (tables.constraint_tables(found, where).items() if found else ()):
            for pin, tabs in tabs_of.items():
                constraints.append({"pin": pin, "related": cell.enables[0], "type": kind, **tabs})
        cells.append({"name": cell.name, "area": area(lefs / f"{cell.name}.lef", cell.name), "drive": cell.drive,
                      "source": sp.source, "inputs": inputs, "outputs": outputs,
                      "latches": [{"q": f"I{x.q}", "qn": f"I{x.q}N", "data": x.data, "enable": x.enable}
                                  for x in cell.latches],
                      "leakage": [{"when": w, "value": sum(v) / len(v)} for w, v in leak.items()],
                      "arcs": sorted(arcs, key=lambda a: (cell.outputs.index(a["output"]), cell.inputs.index(a["related"]), a["type"])),
                      "constraints": constraints, "passive_power": []})
    return {"library": f"cemgen_{corner.name}",
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "slews": list(run.deckmod.SLEWS), "loads": list(run.deckmod.LOADS),
            "constraint_slews": list(run.deckmod.CONSTRAINT_SLEWS), "cells": cells}


def _expr(e) -> str:
    from .. import boolean
    return boolean.fmt(e)


def _function(cell, o) -> str:
    """A latch's q reads as its Liberty variable IQ<n>."""
    from .. import boolean
    sp = cell.sp
    if o in sp.function:
        text = boolean.fmt(sp.function[o])
    else:
        text = o
    for x in cell.latches:
        text = _rename(text, x.q, f"I{x.q}")
    return text


def _rename(text: str, old: str, new: str) -> str:
    import re
    return re.sub(rf"\b{re.escape(old)}\b", new, text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.char", description=__doc__)
    ap.add_argument("specs", nargs="+")
    ap.add_argument("-j", "--jobs", type=int, default=run.workers(), help="ngspice runs at once (default: the cores)")
    ap.add_argument("--cap", type=float, default=run.CAP_CPU_S, help="budget in projected CPU-s")
    ap.add_argument("--rates", default=str(run.RATES), help="measured CPU-s per point-edge of each kind")
    ap.add_argument("--count", action="store_true", help="print the job count and projection and stop")
    ap.add_argument("--rates-out", help="write the CPU-s per point-edge that this run measured")
    ap.add_argument("--run-name", default="", help="the run named in the rates written")
    ap.add_argument("--extracted", default=str(run.EXTRACTED))
    ap.add_argument("--runs", default=str(run.RUNS))
    ap.add_argument("--lef", default="build/views/lef")
    ap.add_argument("--prior", default=str(run.ROOT / "lib"),
                    help="folder of the Liberty that setup and hold start from (default: the committed lib/); none: cold")
    a = ap.parse_args(argv)
    try:
        specs = specmod.load_all(a.specs)
        works = plan(specs, ngspice.CORNERS, Path(a.runs).resolve(), Path(a.extracted).resolve(), a.prior)
        edges = sum(w.edges for w in works)
        rates = run.read_rates(Path(a.rates))
        projected = run.cost(works, rates)
        print(f"cemgen.char: {len(works)} jobs, {edges} point-edges, {projected:.0f} CPU-s projected against a "
              f"budget of {a.cap:.0f} (rates of {a.rates}), {a.jobs} at once")
        run.within(works, rates, a.cap)
        if a.rates_out and not a.run_name:
            raise run.CharError("--rates-out needs --run-name, the run that the rates come from")
        if a.count:
            return 0
        results, cpu = execute(works, a.jobs, rates)
        print(f"cemgen.char: {sum(cpu.values()):.0f} CPU-s in all, {projected:.0f} projected")
        for corner in ngspice.CORNERS:
            data = corner_json(specs, corner, results, Path(a.lef))
            path = files.write(Path("build/char") / f"{corner.name}.json", json.dumps(data, indent=1) + "\n")
            print(f"cemgen.char: {path}")
        files.write(Path(a.runs) / "jobs.csv", "\n".join(job_rows(works, cpu)) + "\n")
        if a.rates_out:
            out = Path(a.rates_out)
            old = run.rates_data(out) if out.exists() else None
            print(f"cemgen.char: {files.write(out, rates_toml(works, cpu, a.run_name, old))}")
    except (specmod.SpecError, run.CharError, NgspiceError, program.ProgramError, tables.TableError) as e:
        print(f"cemgen.char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
