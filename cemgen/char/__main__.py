"""make char: every release cell at each corner from the netlists of signoff extract, to one JSON file a
corner for cemgen.liberty."""
from __future__ import annotations

import argparse
import json
import sys
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


class Work:
    """One unit of the pool: a delay session, a constraint search or the pins run."""

    def __init__(self, label, fn, edges):
        self.label, self.fn, self.edges = label, fn, edges


def plan(specs, corners, runs: Path, extracted: Path):
    works = []
    for j in run.jobs(specs, corners, runs):
        works.append(Work(("delay", j.corner.name, j.cell.name, j.prog.name), _delay(j, extracted), j.point_edges()))
    for corner in corners:
        for sp in specs:
            cell = program.Cell(sp)
            netlist = Path(extracted).resolve() / f"{cell.name}.spice"
            folder = runs / corner.name / cell.name
            works.append(Work(("pins", corner.name, cell.name, "pins"), _pins(cell, netlist, corner, folder / "pins"), 0))
            if not cell.latches:
                continue
            for kind in (constraint.SETUP, constraint.HOLD):
                for new in _directions(cell):
                    tag = "".join(str(v) for v in new.values())
                    # both bits move in each run, so a run at a point is one point-edge, as in a delay slot
                    edges = constraint.runs_most() * len(constraint.CONSTRAINT_SLEWS) ** 2
                    works.append(Work((kind, corner.name, cell.name, tag),
                                      _constraint(cell, netlist, corner, kind, new, folder / f"{kind}_{tag}"), edges))
    return works


def _directions(cell) -> list[dict[str, int]]:
    """Each data pin rises in one run and falls in the other; the bits go opposite ways."""
    datas = [x.data for x in cell.latches]
    return [{d: (k + n) % 2 for n, d in enumerate(datas)} for k in (1, 0)]


def _delay(job, extracted):
    def go():
        values = run.run_job(job, extracted)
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


def _constraint(cell, netlist, corner, kind, new, folder):
    def go():
        ports = run.subckt_ports(netlist, cell.name)
        stage_ns = 0.5 if corner.vdd >= 1.2 else 0.8
        return new, constraint.search(cell, ports, netlist, corner, kind, new, folder, stage_ns)
    return go


def execute(works, workers: int) -> dict:
    out = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(w, pool.submit(w.fn)) for w in works]
        for w, fut in futures:
            try:
                out[w.label] = fut.result()
            except (NgspiceError, run.CharError, constraint.ConstraintError, tables.TableError) as e:
                for _, other in futures:
                    other.cancel()
                raise run.CharError(f"{'/'.join(w.label)}: {e}") from None
    return out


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
            entry = {"function": _function(cell, o)}
            if o in sp.three_state:
                entry["three_state"] = _expr(sp.three_state[o])
                q = [abs(values[f"q{e}_{o.lower()}"]) / corner.vdd * 1e12 for e in ("rise", "fall")]
                entry["capacitance"] = sum(q) / 2
            outputs[o] = entry
        constraints = []
        for kind in (constraint.SETUP, constraint.HOLD):
            found = [v for k, v in results.items() if k[0] == kind and k[1] == corner.name and k[2] == cell.name]
            if not found:
                continue
            for pin, tabs in tables.constraint_tables(found, kind).items():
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
    ap.add_argument("--cap", type=int, default=run.CAP_POINT_EDGES)
    ap.add_argument("--count", action="store_true", help="print the job count and stop")
    ap.add_argument("--extracted", default=str(run.EXTRACTED))
    ap.add_argument("--runs", default=str(run.RUNS))
    ap.add_argument("--lef", default="build/views/lef")
    a = ap.parse_args(argv)
    try:
        specs = specmod.load_all(a.specs)
        works = plan(specs, ngspice.CORNERS, Path(a.runs).resolve(), Path(a.extracted).resolve())
        edges = sum(w.edges for w in works)
        print(f"cemgen.char: {len(works)} jobs, {edges} point-edges against a budget of {a.cap}, {a.jobs} at once")
        if edges > a.cap:
            raise run.CharError(f"{edges} point-edges are over the budget of {a.cap}")
        if a.count:
            return 0
        results = execute(works, a.jobs)
        for corner in ngspice.CORNERS:
            data = corner_json(specs, corner, results, Path(a.lef))
            path = files.write(Path("build/char") / f"{corner.name}.json", json.dumps(data, indent=1) + "\n")
            print(f"cemgen.char: {path}")
    except (specmod.SpecError, run.CharError, NgspiceError, program.ProgramError, tables.TableError) as e:
        print(f"cemgen.char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
