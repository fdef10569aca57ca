"""The search logic against the real-number model, in Icarus."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

from namtick.spice import ROOT, SimulationError

SOURCES = [ROOT / "rtl" / "namtick_cal.sv", ROOT / "model" / "namtick_model.sv",
           ROOT / "model" / "tb_search.sv"]

# transistor-run timing: 4 us settling and 4 us windows
RUN_TIMING = {"START": 7, "SETTLE": 4, "WINDOW": 4}
PRODUCT_TIMING = {"START": 1024, "SETTLE": 16, "WINDOW": 64}


def build(folder: Path, timing: dict) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    name = "search_" + "_".join(str(timing[key]) for key in ("START", "SETTLE", "WINDOW"))
    target = folder / f"{name}.vvp"
    overrides = [f"-Ptb_search.{key}={value}" for key, value in timing.items()]
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_search", *overrides, "-o", str(target),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog: {result.stderr.strip()}")
    return target


def run(program: Path, params: Path, log: Path, **options) -> dict:
    """Run the search (or a held code) and return code and frequency_hz, and after a search lock
    (0 or 1) and, once locked, lock_us."""
    arguments = [f"+model_params={params}"] + [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise SimulationError(f"{log}: the model run failed")
    figures = {}
    for name in ("code", "frequency_hz", "lock", "lock_us"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", result.stdout, flags=re.MULTILINE)
        if found:
            figures[name] = float(found[-1])
    needed = ("code", "frequency_hz") if "code" in options else ("code", "frequency_hz", "lock")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SimulationError(f"{log}: no {', '.join(missing)}")
    return figures
