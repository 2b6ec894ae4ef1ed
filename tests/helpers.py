"""Shared test helpers: case paths and hand-built circuits."""
from pathlib import Path

from cemgen import boolean, model, network, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.toml"))


def case(name: str) -> Path:
    return CASES / name


def built(name: str) -> model.Circuit:
    return network.build(spec.load(CASES / name))


def variant(folder: Path, name, stem: str, edits: dict[str, str]) -> Path:
    """Case NAME saved as folder/STEM.toml with each old text replaced; every old text must occur."""
    text = (CASES / name).read_text()          # or an absolute path
    for old, new in edits.items():
        assert old in text, f"{old!r} not in {name}"
        text = text.replace(old, new)
    p = folder / f"{stem}.toml"
    p.write_text(text)
    return p


def nmos(name, d, g, s, stage="Y"):
    return model.Device(name, "nmos", d, g, s, 0.5, 0.13, stage, "pull_down")


def pmos(name, d, g, s, stage="Y"):
    return model.Device(name, "pmos", d, g, s, 0.7, 0.13, stage, "pull_up")


def inverter(out: str, a: str, i: int) -> model.Stage:
    return model.Stage(out=out, kind=model.COMPLEMENTARY, half="lower", inputs=[a],
                       devices=[nmos(f"MN{i}", out, a, model.VSS, out), pmos(f"MP{i}", out, a, model.VDD, out)])


def chain(n: int) -> model.Circuit:
    """A through n inverters to s<n>."""
    stages = [inverter(f"s{k}", "A" if k == 1 else f"s{k - 1}", k) for k in range(1, n + 1)]
    return model.Circuit("chain", ["A"], [f"s{n}"], {f"s{n}": "!A" if n % 2 else "A"}, stages)


def ring(n: int) -> model.Circuit:
    """n inverters in a loop, no inputs."""
    stages = [inverter(f"n{k}", f"n{(k - 1) % n}", k) for k in range(n)]
    return model.Circuit("ring", [], [], {}, stages)


def same_topology(sp: spec.Spec) -> model.Circuit:
    """Test-only wrong circuit: each pull-up gets the pull-down's topology, not its dual."""
    stages = []
    nn = np_ = 0
    for s in sp.stages:
        drive = s.drive if s.drive is not None else sp.sizing.drive
        pdn = network.arrange(network.pull_down(s, sp.path), s.order)
        st = network.complementary(s.out, s.half, drive, pdn, pdn, sp.sizing.wn_ref, sp.sizing.wp_ref, nn, np_)
        nn += sum(d.kind == "nmos" for d in st.devices)
        np_ += sum(d.kind == "pmos" for d in st.devices)
        stages.append(st)
    return model.Circuit(sp.name, sp.inputs, sp.outputs, {o: boolean.fmt(e) for o, e in sp.function.items()}, stages)
