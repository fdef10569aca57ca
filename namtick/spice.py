"""ngspice runs for the command benches."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "namtick_core.spice"

# Lines of an ngspice log that void a run
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"singular matrix|no such vector|could not find|unknown subckt|"
                   r"is not available or has zero length", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left an error in its log."""


class Corner:
    """The sign-off corner of a command bench, read from signoff's environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ.get("SIGNOFF_VDDD") or self.vdd)
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def deck(self, title: str, body: str, vdd: float | None = None,
             temp: float | None = None, core: bool = True) -> str:
        """A whole deck: the corner's header and cells, the core, then the bench.

        A later .param or .temp line overrides the header's, which is how the supply and
        temperature sweeps move away from the corner's own point.
        """
        lines = [title, f".include {self.header}"]
        if self.netlist.read_text() not in self.header.read_text():
            lines.append(f".include {self.netlist}")
        if core:
            lines.append(f".include {CORE}")
        if vdd is not None:
            lines += [f".param vdd={vdd}", f".param vddd={vdd}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        lines += [body, ".end", ""]
        return "\n".join(lines)


def run(deck: str, name: str, folder: Path) -> Path:
    """Run a deck in batch mode and return its log; raise on any failure."""
    return finish(start(deck, name, folder))


class Started:
    """An ngspice run in the background."""

    def __init__(self, process: subprocess.Popen, log_path: Path):
        self.process = process
        self.log_path = log_path


def start(deck: str, name: str, folder: Path) -> Started:
    """Start a deck in batch mode in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    # ngspice's notes go to stderr unbuffered, so a block-buffered stdout can be cut mid-line
    # by one; stdbuf keeps every printed line whole.
    with open(log_path, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return Started(process, log_path)


def finish(started: Started) -> Path:
    """Wait for a run and return its log; raise on any failure."""
    check_log(started.log_path, started.process.wait())
    return started.log_path


def check_log(log_path: Path, returncode: int) -> None:
    """Raise if an ngspice run exited badly or left an error in its log."""
    text = log_path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit {returncode}"
        raise SimulationError(f"{log_path}: {detail}")


def measured(log_path: Path, name: str) -> float:
    """The value of a .meas or print line 'name = value' in a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
    found = pattern.findall(log_path.read_text(errors="replace"))
    if not found:
        raise SimulationError(f"{log_path}: no value of {name}")
    return float(found[-1])
