"""Shared test helpers: case paths, hand-built circuits, pin-access plans and small layouts."""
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


# PIN ACCESS: a plan with given landing options and nothing drawn
ACCESS_W = 4800


def lnd(pin, x, track, c1=2, c2=6, seg=None):
    from cemgen.channel import Landing
    return Landing(x, track, seg or (pin, c1, c2, track), c1, c2)


def fake_plan(options, pins):
    from types import SimpleNamespace

    from cemgen import layout
    from cemgen.channel import Route
    routes = {}
    for name in layout.HALVES:
        r = Route(tracks=[840, 1260, 1680, 2100, 2520])
        r.landing_options = options.get(name, {})
        r.segs = sorted({o.seg for opts in r.landing_options.values() for o in opts})
        routes[name] = r
    return SimpleNamespace(routes=routes, width=ACCESS_W,
                           circuit=SimpleNamespace(inputs=list(pins), outputs=[], name="cut"))


# SMALL LAYOUTS for flow/def2gds.py
def def2gds():
    import importlib.util
    spec = importlib.util.spec_from_file_location("def2gds", ROOT / "flow" / "def2gds.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gds(*shapes):
    """A layout (1 nm) with one top cell holding ((layer, datatype), box) shapes."""
    import pya
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for (layer, dt), box in shapes:
        top.shapes(ly.layer(layer, dt)).insert(pya.Box(*box))
    return ly, top


def merged(ly, top, layer):
    """A GDS layer's shapes under top, datatype 0, merged."""
    import pya
    r = pya.Region(top.begin_shapes_rec(ly.layer(layer, 0)))
    r.merge()
    return r
