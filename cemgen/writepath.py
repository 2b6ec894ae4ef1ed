from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .array import Instance
from .char import ngspice

ROOT = Path(__file__).resolve().parent.parent
SPEF = ROOT / "build" / "block" / "rf4x4.spef"
NETLIST = ROOT / "build" / "block" / "rf4x4_routed.v"
TEMPLATE = ROOT / "benches" / "write_hold.sp"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "writepath"

# the block states a minimum hold margin of 1.5 ns at the bench's 4 ns clock
MARGIN_MIN_PS = 1500

STORE = ("cem_lat2_1", "cem_lat2rd_1")
GATE, LINE, FLOP, WRITE = "sg13g2_lgcp_1", "cem_wlbuf_4", "sg13g2_dfrbpq_1", "cem_wdrv_2"
CELLS = (*STORE, WRITE, LINE, GATE, FLOP)
# port orders that the template's own instance lines take
PORTS = {GATE: "GCLK CLK GATE VDD VSS", FLOP: "Q CLK D RESET_B VDD VSS", LINE: "A X VDD VSS", WRITE: "A X VDD VSS"}
# a net with no *RES is lumped: this joins the two halves of its C
R_NONE = 1e-3
MEASURES = ("we_close_r", "d_move_r", "we_close_f", "d_move_f", "hold_rise_ps", "hold_fall_ps", "margin_ps",
            "q_write1", "q_write0", "q_held0", "q_write1b", "q_held1", "write_ok", "held_ok")
NGSPICE_MINUTES = 20


class WritePathError(ValueError):
    pass


@dataclass
class Net:
    name: str
    c: float            # F, ground and coupling together
    r: float | None     # ohm, every *RES segment; None where the SPEF has none


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (Corner("typ", "mos_tt", 1.2, 25), Corner("slow", "mos_ss", 1.08, 125), Corner("fast", "mos_ff", 1.32, -40))


@dataclass
class WritePath:
    clk: str
    gate: Instance
    line: Instance
    flop: Instance
    write: Instance
    cell: Instance
    dpin: str
    word_cells: list[Instance] = field(default_factory=list)
    bit_cells: list[Instance] = field(default_factory=list)
    clk_loads: list[Instance] = field(default_factory=list)

    @property
    def gclk(self) -> str:
        return self.line.pins["A"]

    @property
    def wl(self) -> str:
        return self.line.pins["X"]

    @property
    def wd(self) -> str:
        return self.write.pins["A"]

    @property
    def bl(self) -> str:
        return self.write.pins["X"]


def plain(name: str) -> str:
    """A net name without Verilog or SPEF escapes."""
    return name.replace("\\", "").strip()


def _read(path: Path, what: str) -> str:
    try:
        return ngspice.read_text(path, what)
    except ngspice.NgspiceError as e:
        raise WritePathError(str(e)) from None


# SPEF
UNITS = {"": 1, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


def _unit(path, n, words, base) -> float:
    if len(words) != 3 or not words[2].upper().endswith(base) or words[2].upper()[:-len(base)] not in UNITS:
        raise WritePathError(f"{path}:{n}: garbled SPEF unit line: {' '.join(words)}")
    try:
        return float(words[1]) * UNITS[words[2].upper()[:-len(base)]]
    except ValueError:
        raise WritePathError(f"{path}:{n}: garbled SPEF unit line: {' '.join(words)}") from None


def read_spef(path: str | Path) -> dict[str, Net]:
    """Each *D_NET as total C and summed R, by its plain name."""
    path = Path(path)
    text = _read(path, "SPEF")
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise WritePathError(f"{path}: garbled SPEF: no *SPEF line at the top")
    c_unit = r_unit = None
    names: dict[str, str] = {}
    nets: dict[str, Net] = {}
    net, section, mapping = None, "", False
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        key = words[0]
        if key == "*C_UNIT":
            c_unit = _unit(path, n, words, "F")
        elif key == "*R_UNIT":
            r_unit = _unit(path, n, words, "OHM")
        elif key == "*NAME_MAP":
            mapping = True
        elif key == "*D_NET":
            if net is not None:
                raise WritePathError(f"{path}:{n}: garbled SPEF: *D_NET {net.name} has no *END")
            if c_unit is None or r_unit is None:
                raise WritePathError(f"{path}:{n}: garbled SPEF: *D_NET before *C_UNIT and *R_UNIT")
            if len(words) != 3:
                raise WritePathError(f"{path}:{n}: garbled SPEF: {line.strip()}")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if name.startswith("*"):
                raise WritePathError(f"{path}:{n}: garbled SPEF: {words[1]} is not in the *NAME_MAP")
            if plain(name) in nets:
                raise WritePathError(f"{path}:{n}: garbled SPEF: net {plain(name)} is given twice")
            net = Net(plain(name), _number(path, n, words[2]) * c_unit, None)
            section, mapping = "", False
        elif key == "*END":
            if net is None:
                raise WritePathError(f"{path}:{n}: garbled SPEF: *END outside a *D_NET")
            nets[net.name] = net
            net = None
        elif net is not None and key in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = key
        elif net is not None and section == "*RES":
            if len(words) != 4:
                raise WritePathError(f"{path}:{n}: garbled SPEF *RES line: {line.strip()}")
            net.r = (net.r or 0) + _number(path, n, words[3]) * r_unit
        elif net is None and mapping and key.startswith("*") and key[1:].isdigit():
            if len(words) != 2:
                raise WritePathError(f"{path}:{n}: garbled SPEF *NAME_MAP line: {line.strip()}")
            names[key] = words[1]
        elif net is None and key.startswith("*"):
            mapping = False
    if net is not None:
        raise WritePathError(f"{path}: garbled SPEF: *D_NET {net.name} has no *END")
    if not nets:
        raise WritePathError(f"{path}: garbled SPEF: no *D_NET")
    return nets


def _number(path, n, word) -> float:
    try:
        value = float(word)
    except ValueError:
        raise WritePathError(f"{path}:{n}: garbled SPEF: {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WritePathError(f"{path}:{n}: garbled SPEF: {word!r} is not a finite value of 0 or more")
    return value


# NETLIST
INSTANCE = re.compile(r"(?m)^\s*(\w+)\s+(\\\S+|\w+)\s*\((\s*\..*?)\)\s*;", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def read_netlist(path: str | Path) -> list[Instance]:
    """The cell instances of a routed Verilog netlist."""
    path = Path(path)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", _read(path, "routed netlist"), flags=re.S)
    found = [Instance(m[1], plain(m[2]), {pin: plain(net) for pin, net in PIN.findall(m[3])})
             for m in INSTANCE.finditer(text) if m[1] != "module"]
    if not found:
        raise WritePathError(f"{path}: garbled routed netlist: no cell instance")
    return found


# PICK
def _pick(nets: dict[str, Net], names, sign: int) -> str:
    """The net of names with the least sign * C; the first in name order on a tie."""
    names = sorted(set(names))
    if not names:
        raise WritePathError("no net to pick from")
    return min(names, key=lambda name: (sign * _net(nets, name).c, names.index(name)))


def widest(nets: dict[str, Net], names) -> str:
    """The net of names with the most C; the first in name order on a tie."""
    return _pick(nets, names, -1)


def least(nets: dict[str, Net], names) -> str:
    """The net of names with the least C; the first in name order on a tie."""
    return _pick(nets, names, 1)


def _driver(instances, cell, pin, net, what) -> Instance:
    found = [one for one in instances if one.cell == cell and one.pins.get(pin) == net]
    if len(found) != 1:
        raise WritePathError(f"{what} {net} has {len(found)} {cell} drivers, not one")
    return found[0]


def trace(instances: list[Instance], nets: dict[str, Net]) -> WritePath:
    """The write path where hold is tightest: the word line of most C, which closes WE last, and
    the bitline of least C, where the data move first."""
    store = [one for one in instances if one.cell in STORE]
    if not store:
        raise WritePathError(f"the routed netlist has no {' or '.join(STORE)}")
    for one in store:
        if missing := [pin for pin in ("WE", "D0", "D1") if pin not in one.pins]:
            raise WritePathError(f"{one.name} has no net on {missing[0]}")
    wl = widest(nets, [one.pins["WE"] for one in store])
    bl = least(nets, [one.pins[pin] for one in store for pin in ("D0", "D1")])
    line = _driver(instances, LINE, "X", wl, "word line")
    gate = _driver(instances, GATE, "GCLK", line.pins["A"], "clock gate output")
    write = _driver(instances, WRITE, "X", bl, "bitline")
    flop = _driver(instances, FLOP, "Q", write.pins["A"], "write data net")
    clk = gate.pins["CLK"]
    if flop.pins["CLK"] != clk:
        raise WritePathError(f"{flop.name} is clocked by {flop.pins['CLK']}, {gate.name} by {clk}")
    word = [one for one in store if one.pins["WE"] == wl]
    bit = [one for one in store if bl in (one.pins["D0"], one.pins["D1"])]
    both = [one for one in word if one in bit]
    if len(both) != 1:
        raise WritePathError(f"{len(both)} cells sit on both {wl} and {bl}, not one")
    on_clk = [one for one in instances if clk in one.pins.values() and one not in (gate, flop)]
    if odd := [one.name for one in on_clk if one.cell not in (GATE, FLOP) or one.pins.get("CLK") != clk]:
        raise WritePathError(f"{clk} also reaches {odd[0]}, which the bench does not model")
    loads = on_clk
    dpin = "D0" if both[0].pins["D0"] == bl else "D1"
    return WritePath(clk, gate, line, flop, write, both[0], dpin, word, bit, loads)


# DECK
def subckt_ports(text: str, where) -> dict[str, list[str]]:
    ports = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            ports[words[1]] = words[2:]
    missing = [cell for cell in CELLS if cell not in ports]
    if missing:
        raise WritePathError(f"{where}: no .subckt {missing[0]}")
    for cell, order in PORTS.items():
        if " ".join(ports[cell]).upper() != order:
            raise WritePathError(f"{where}: {cell} has ports {' '.join(ports[cell])}, the template takes {order}")
    return ports


def cells_netlist(folder: Path) -> Path:
    """$SIGNOFF_NETLIST under signoff, else the extracted cells joined into the run folder."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        _read(Path(given), "cell netlist")
        return Path(given)
    parts = [_read(EXTRACTED / f"{cell}.spice", f"extracted netlist of {cell}") for cell in CELLS]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def _x(name, cell, pins, ports) -> str:
    return " ".join([f"x{name}", *(pins.get(port.upper(), f"{name}_{port.lower()}") for port in ports[cell]), cell])


def _node(net: str) -> str:
    return "n_" + re.sub(r"\W", "_", net)


def store_lines(path: WritePath, ports) -> tuple[list[str], str]:
    """Instance lines of the cells on the word line and bitline, and the node of the stored bit."""
    # one read select on, the word's own where it has one, so that RBL is driven
    selects = sorted({one.pins["RE"] for one in path.word_cells + path.bit_cells if "RE" in one.pins})
    own = {one.pins["RE"] for one in path.word_cells if "RE" in one.pins}
    lines, reading = [], own or set(selects[:1])
    for one in sorted({id(one): one for one in path.word_cells + path.bit_cells}.values(), key=lambda one: one.name):
        pins = {"VDD": "vdd", "VSS": "0", "WE": "we" if one.pins["WE"] == path.wl else "0"}
        for pin in ("D0", "D1"):
            pins[pin] = "d" if one.pins[pin] == path.bl else "dcopy"
        if "RE" in one.pins:
            pins["RE"] = "vdd" if one.pins["RE"] in reading else "0"
            pins |= {pin: _node(one.pins[pin]) for pin in ("RBL0", "RBL1")}
        lines.append(_x(one.name, one.cell, pins, ports))
    bit = path.dpin[1]
    if f"Q{bit}" in (port.upper() for port in ports[path.cell.cell]):
        return lines, f"{path.cell.name}_q{bit}"
    return lines, f"x{path.cell.name}.q{bit}"


def clk_lines(path: WritePath, nets, ports) -> list[str]:
    lines = []
    for one in sorted(path.clk_loads, key=lambda one: one.name):
        out = "GCLK" if one.cell == GATE else "Q"
        node = f"{one.name}_{out.lower()}"
        pins = {"CLK": "clkf", "GATE": "0", "D": "0", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0", out: node}
        lines.append(_x(one.name, one.cell, pins, ports))
        lines.append(f"c{one.name} {node} 0 {_net(nets, one.pins[out]).c:.6g}")
    return lines


def _net(nets, name) -> Net:
    if name not in nets:
        raise WritePathError(f"the SPEF has no net {name}")
    return nets[name]


def models(corner: Corner) -> str:
    try:
        return ngspice.models(corner)
    except ngspice.NgspiceError as e:
        raise WritePathError(str(e)) from None


def deck(template: str, path: WritePath, nets, corner: Corner, cells: Path, ports) -> str:
    store, q = store_lines(path, ports)
    fill = {"MODELS": models(corner), "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "CELLS": str(cells),
            "WL_NET": path.wl, "BL_NET": path.bl, "CELL": path.cell.name,
            "DPIN": path.dpin, "CLK_LOADS": "\n".join(clk_lines(path, nets, ports)), "STORE_CELLS": "\n".join(store), "Q": q}
    for key, name in (("CLK", path.clk), ("GCLK", path.gclk), ("WL", path.wl), ("WD", path.wd), ("BL", path.bl)):
        net = _net(nets, name)
        fill[f"{key}_C"] = f"{net.c:.6g}"
        fill[f"{key}_R"] = f"{R_NONE if net.r is None else net.r:.6g}"
    fill["WL_FF"], fill["BL_FF"] = (f"{_net(nets, name).c * 1e15:.4g}" for name in (path.wl, path.bl))
    text = re.sub(r"@(\w+)@", lambda m: fill.get(m[1], m[0]), template)
    if left := re.findall(r"@\w+@", text):
        raise WritePathError(f"{TEMPLATE}: placeholder {left[0]} has no value")
    return text


# LOG
def read_log(path: str | Path) -> dict[str, float]:
    """The bench's measures from an ngspice log; any that failed or is missing is an error naming the log."""
    try:
        return ngspice.read_log(path, MEASURES)
    except ngspice.NgspiceError as e:
        raise WritePathError(str(e)) from None


def check(margins: dict[str, float], oks: dict[str, float]) -> list[str]:
    """What fails the bench: a margin under MARGIN_MIN_PS, or a write or hold that did not take."""
    faults = [f"write_hold.margin_{name}_ps = {value:.1f} is under {MARGIN_MIN_PS} ps"
              for name, value in margins.items() if not value >= MARGIN_MIN_PS]
    faults += [f"write_hold.{name} = {value:g}, not 1" for name, value in oks.items() if value != 1]
    return faults


# RUN
def run(deck_path: Path, log: Path) -> dict[str, float]:
    """One ngspice in batch, on one thread, with the .spiceinit of its folder."""
    try:
        return ngspice.run(deck_path, log, MEASURES, NGSPICE_MINUTES)
    except ngspice.NgspiceError as e:
        raise WritePathError(str(e)) from None


def spiceinit() -> str:
    try:
        return ngspice.spiceinit()
    except ngspice.NgspiceError as e:
        raise WritePathError(str(e)) from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.writepath",
                                 description="hold margin of the register file's write path at three corners")
    ap.add_argument("--spef", default=str(SPEF))
    ap.add_argument("--netlist", default=str(NETLIST))
    a = ap.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or RUNS)
    try:
        nets = read_spef(a.spef)
        path = trace(read_netlist(a.netlist), nets)
        folder.mkdir(parents=True, exist_ok=True)
        cells = cells_netlist(folder)
        ports = subckt_ports(_read(cells, "cell netlist"), cells)
        template = _read(TEMPLATE, "bench template")
        (folder / ".spiceinit").write_text(spiceinit())
        print(f"# word line {path.wl} {nets[path.wl].c * 1e15:.3f} fF, bitline {path.bl} {nets[path.bl].c * 1e15:.3f} fF, "
              f"cell {path.cell.name} {path.dpin}")
        margins, oks = {}, {}
        for corner in CORNERS:
            deck_path = folder / f"write_hold_{corner.name}.sp"
            deck_path.write_text(deck(template, path, nets, corner, cells, ports))
            values = run(deck_path, folder / f"write_hold_{corner.name}.log")
            margins[corner.name] = values["margin_ps"]
            oks[f"write_ok_{corner.name}"] = values["write_ok"]
            oks[f"held_ok_{corner.name}"] = values["held_ok"]
            print(f"# {corner.name}: {corner.section} {corner.vdd:g} V {corner.temp:g} C, hold {values['hold_rise_ps']:.1f} ps "
                  f"with D rising, {values['hold_fall_ps']:.1f} ps with D falling; {deck_path}")
            print(f"margin_{corner.name}_ps = {values['margin_ps']:.1f}", flush=True)
    except WritePathError as e:
        print(f"cemgen.writepath: {e}", file=sys.stderr)
        return 1
    print(f"margin_ps = {min(margins.values()):.1f}")
    for name, value in oks.items():
        print(f"{name} = {value:g}")
    if faults := check(margins, oks):
        for fault in faults:
            print(f"cemgen.writepath: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
