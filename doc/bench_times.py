#!/usr/bin/env python3
"""Wall and CPU minutes of each bench of a sign-off run, for the README.

    python3 doc/bench_times.py watch CLONE SAMPLES.csv    sample until CLONE's `make test` ends
    python3 doc/bench_times.py table SAMPLES.csv          print the README's table

watch reads /proc every two seconds and writes, for each simulator or layout process whose working
folder lies under CLONE/build/signoff/, its pid, the folder, its user and system CPU seconds so far
and the time. A bench is the folder's first two parts below build/signoff/NAME/ (spec/BENCH or
cells/CELL). table takes each process's last sample as its CPU time and each bench's first and
last sample as its wall time. A process shorter than the two-second interval is not seen, and the
Python scripts of the command benches are not counted (their working folder is the project's).
"""

import csv
import os
import sys
import time
from pathlib import Path

TOOLS = ("ngspice", "magic", "netgen", "iverilog", "vvp", "klayout")
INTERVAL = 2.0


def processes(root: Path):
    tick = os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "comm").read_text().strip()
            if not command.startswith(TOOLS):
                continue
            folder = Path(os.readlink(entry / "cwd"))
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue  # the process ended while it was read
        if root not in folder.parents and folder != root:
            continue
        cpu = (int(fields[11]) + int(fields[12])) / tick
        yield entry.name, command, folder.relative_to(root), cpu


def running(clone: Path) -> bool:
    """Is a make of CLONE still running?"""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "make":
                continue
            if Path(os.readlink(entry / "cwd")) == clone:
                return True
        except OSError:
            continue
    return False


def watch(clone: Path, out: Path) -> int:
    root = clone / "build" / "signoff"
    seen_make = False
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time", "pid", "command", "folder", "cpu_s"])
        while True:
            now = time.time()
            if root.is_dir():
                for pid, command, folder, cpu in processes(root):
                    writer.writerow([f"{now:.1f}", pid, command, folder, f"{cpu:.2f}"])
                handle.flush()
            if running(clone):
                seen_make = True
            elif seen_make:
                return 0
            time.sleep(INTERVAL)


def bench_of(folder: str) -> str:
    parts = Path(folder).parts
    # NAME/spec/BENCH/... or NAME/cells/CELL/...
    return "/".join(parts[:3]) if len(parts) >= 3 else "/".join(parts)


def table(samples: Path) -> int:
    last_cpu: dict[tuple[str, str], float] = {}
    first: dict[str, float] = {}
    last: dict[str, float] = {}
    with samples.open() as handle:
        for line in csv.DictReader(handle):
            bench = bench_of(line["folder"])
            stamp = float(line["time"])
            last_cpu[(line["pid"], bench)] = float(line["cpu_s"])
            first[bench] = min(first.get(bench, stamp), stamp)
            last[bench] = max(last.get(bench, stamp), stamp)
    if not first:
        raise SystemExit(f"{samples}: no process was sampled")
    cpu: dict[str, float] = {}
    for (_, bench), seconds in last_cpu.items():
        cpu[bench] = cpu.get(bench, 0.0) + seconds
    print("| Bench | Wall minutes | CPU minutes |")
    print("|---|---|---|")
    for bench in sorted(first, key=lambda name: -cpu[name]):
        print(f"| {bench} | {(last[bench] - first[bench]) / 60:.1f} | {cpu[bench] / 60:.1f} |")
    print(f"| all | {(max(last.values()) - min(first.values())) / 60:.1f} "
          f"| {sum(cpu.values()) / 60:.1f} |")
    return 0


def main() -> int:
    if len(sys.argv) == 4 and sys.argv[1] == "watch":
        return watch(Path(sys.argv[2]).resolve(), Path(sys.argv[3]))
    if len(sys.argv) == 3 and sys.argv[1] == "table":
        return table(Path(sys.argv[2]))
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main())
