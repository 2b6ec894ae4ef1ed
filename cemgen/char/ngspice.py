"""ngspice in batch: corner headers, run folders, one thread a run, and reading what a run printed."""
from __future__ import annotations

import math
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
MINUTES = 20


class NgspiceError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str          # signoff's corner name
    section: str       # model section of cornerMOSlv.lib
    vdd: float
    temp: float

    @property
    def process(self) -> str:
        return self.section.removeprefix("mos_")


TYP = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "mos_ss", 1.08, 125)
FAST = Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40)
# the specification's corners; the fast one comes later with its own Liberty
CORNERS = (TYP, SLOW)


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    return root


def models(corner: Corner) -> str:
    """The model lines of a corner, as signoff's own header gives them."""
    folder = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    dio = "dio_tt" if corner.section == "mos_tt" else corner.section.replace("mos", "dio")
    return "\n".join([f".lib {folder}/cornerMOSlv.lib {corner.section}", f".lib {folder}/cornerMOShv.lib {corner.section}",
                      f".lib {folder}/cornerRES.lib res_typ", f".lib {folder}/cornerCAP.lib cap_typ",
                      f".lib {folder}/cornerHBT.lib hbt_typ", f".lib {folder}/cornerDIO.lib {dio}",
                      f".include {folder}/sg13g2_bondpad.lib"])


# Characterisation sessions integrate by gear. A session can stop on "timestep too small" (a step
# of 3.75e-24 s) where a time point lands next to a ramp's end; the same run with a largest step a
# little shorter passes, so a session that stops so runs again with the next of these factors.
OPTIONS = ".option method=gear"
RETRY_STEPS = (1.0, 0.93, 0.87)


def stuck(log: str | Path) -> bool:
    """Whether a run stopped on a collapsed time step."""
    try:
        return "timestep too small" in Path(log).read_text(errors="replace").lower()
    except OSError:
        return False


def header(corner: Corner) -> str:
    return "\n".join([models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"])


def spiceinit() -> str:
    osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise NgspiceError(f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi: no .osdi file")
    return "\n".join([*SPICEINIT, *(f"osdi {one}" for one in osdi)]) + "\n"


def read_text(path: str | Path, what: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise NgspiceError(f"{path}: no such {what}") from None
    except OSError as e:
        raise NgspiceError(f"{path}: cannot read the {what}: {e.strerror}") from None


# LOG
FIGURE = re.compile(r"(?m)^(\w+)[ \t]*=[ \t]*(\S+)")
STOPPED = re.compile(r"(?mi)^(?:error|fatal)\b.*|^.*(?:timestep too small|simulation\(s\) aborted|unable to open|"
                     r"undefined parameter|too (?:few|many) parameters|no such vector|can't evaluate).*")
FAILED = re.compile(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!|^\s*(\w+)\s*=\s*failed\b|"
                    r"^error: measure\s+(\w+)\b")


def read_log(path: str | Path, names) -> dict[str, float]:
    """The values printed as 'name = number' for each of names; a failed measure, an ngspice error or a
    name missing is an error naming the log, never a zero."""
    path = Path(path)
    text = read_text(path, "ngspice log")
    if vector := re.search(r"(?i)no such vector as '?([^'\s]+)", text):
        raise NgspiceError(f"{path}: a measure reads {vector.group(1)}, which the run does not have")
    if failed := FAILED.search(text):
        name = next(g for g in failed.groups() if g)
        raise NgspiceError(f"{path}: the measure {name.lower()} did not cross")
    if errors := STOPPED.findall(text):
        raise NgspiceError(f"{path}: ngspice: {errors[0].strip()}")
    wanted = {n.lower() for n in names}
    values: dict[str, float] = {}
    for name, word in FIGURE.findall(text):
        key = name.lower()
        if key not in wanted:
            continue
        try:
            value = float(word)
        except ValueError:
            raise NgspiceError(f"{path}: the measure {key} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{path}: the measure {key} reads {word!r}, not a finite number")
        values[key] = value
    if missing := [n for n in names if n.lower() not in values]:
        raise NgspiceError(f"{path}: garbled ngspice log: no line '{missing[0].lower()} = number'")
    return values


# RUN
def prepare(folder: Path):
    """A run folder of its own, with a .spiceinit that holds ngspice to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())


def run(deck_path: Path, log: Path, names, minutes: float = MINUTES) -> dict[str, float]:
    """One ngspice in batch in the deck's folder; the values of names from its log. The run's CPU-s
    are added to the calling thread's count (cpu_seconds)."""
    log.unlink(missing_ok=True)
    env = os.environ | {"SPICE_USERINIT_DIR": str(deck_path.parent), "OMP_NUM_THREADS": "1"}
    try:
        proc = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck_path.name], cwd=deck_path.parent, env=env,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    killed = threading.Event()

    def kill():
        killed.set()
        proc.kill()
    timer = threading.Timer(minutes * 60, kill)
    timer.start()
    try:
        # wait4 gives this run's own CPU time, which getrusage cannot split among threads
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    _cpu.seconds = cpu_seconds() + usage.ru_utime + usage.ru_stime
    if killed.is_set():
        raise NgspiceError(f"{deck_path}: ngspice ran over {minutes:g} minutes")
    values = read_log(log, names)
    if proc.returncode != 0:
        raise NgspiceError(f"{deck_path}: ngspice exited {proc.returncode}; see {log}")
    return values


# CPU TIME
_cpu = threading.local()


def cpu_seconds() -> float:
    """CPU-s of the ngspice runs that this thread has made since its last reset_cpu."""
    return getattr(_cpu, "seconds", 0.0)


def reset_cpu() -> None:
    _cpu.seconds = 0.0
