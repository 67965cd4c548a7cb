#!/usr/bin/env python3
"""The README's table of CI's runs: for each bench of a finished `signoff run`, how many runs it
made, their wall minutes added up and the longest, and the CPU seconds that the benches which
measure their own (cpu_s) printed. Read from the run folders that signoff leaves
(OUT/spec/BENCH/RUN/): a run's wall time is from its folder's first file to its last write, so
for a one-thread run it is its CPU time stretched by whatever else shared the machine.

    python3 doc/cpu_table.py build/signoff/ambrez [build/signoff/int1 ...]

Prints a Markdown table; fails when a folder holds no runs.
"""
import re
import sys
from pathlib import Path


def run_span(folder):
    """(wall seconds, cpu seconds or None) of one run folder."""
    # the run's own files (a link to a built file, e.g. the logic for d_cosim, carries that file's times)
    stats = [p.lstat() for p in folder.rglob("*") if p.is_file() and not p.is_symlink()]
    if not stats:
        return 0.0, None
    wall = max(st.st_mtime for st in stats) - min(st.st_ctime for st in stats)
    cpu = None
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.is_file():
            found = re.findall(r"(?m)^cpu_s\s*=\s*([0-9.eE+-]+)", log.read_text(errors="replace"))
            if found:
                cpu = float(found[-1])
    return wall, cpu


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    print("| configuration | bench | runs | wall minutes, added | longest run, minutes | CPU minutes printed by the bench (cpu_s) |")
    print("|---|---|---|---|---|---|")
    for out in argv[1:]:
        spec = Path(out) / "spec"
        benches = sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []
        if not benches:
            print(f"error: {spec} holds no bench folders", file=sys.stderr)
            return 1
        for bench in benches:
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            spans = [run_span(r) for r in runs]
            walls = [w for w, _ in spans]
            cpus = [c for _, c in spans if c is not None]
            plural = "s" if len(cpus) != 1 else ""
            cpu = f"{sum(cpus) / 60:.1f} ({len(cpus)} run{plural})" if cpus else "not printed"
            print(f"| {Path(out).name} | {bench.name} | {len(runs)} | {sum(walls) / 60:.1f} | "
                  f"{max(walls, default=0) / 60:.1f} | {cpu} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
