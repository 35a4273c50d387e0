"""The CPU that a sign-off run's simulations took, added up from its logs.

Usage: python3 tools/cpu_sum.py build/signoff/mbar [build/signoff/core ...]

Each plain deck's run.log holds ngspice's own line "Total elapsed time (seconds) = X",
which at one thread a run is about its CPU; each command bench prints
"ngspice_cpu_s = X", the CPU of the ngspice runs it started (their children's user and
system time). Prints one line a bench with its total and its count of runs, then the
sum. A run folder with neither line is counted as unknown and named: a run whose time
cannot be read makes the total a lower bound, and the script says so and exits 1.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

DECK = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
COMMAND = re.compile(r"^ngspice_cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(folder):
    """CPU seconds of one run folder, or None when none of its logs tells."""
    total, seen = 0.0, False
    for name, pattern in (("run.log", DECK), ("command.log", COMMAND)):
        log = folder / name
        if log.is_file():
            for value in pattern.findall(log.read_text(errors="replace")):
                total += float(value)
                seen = True
    return total if seen else None


def collect(out):
    """{bench folder: [seconds or None for each run folder]}: every folder under OUT
    that holds a run.log or a command.log is one run, keyed by its parent (the bench,
    e.g. spec/pce; planted faults' runs sit under their own folders)."""
    out = Path(out)
    if not out.is_dir():
        raise FileNotFoundError(f"{out} is not a folder")
    folders = sorted({log.parent for name in ("run.log", "command.log")
                      for log in out.rglob(name)})
    runs = defaultdict(list)
    for folder in folders:
        runs[str(folder.relative_to(out).parent)].append(run_seconds(folder))
    return dict(runs)


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    grand, unknown = 0.0, []
    for out in argv:
        try:
            runs = collect(out)
        except FileNotFoundError as error:
            print(f"cpu_sum: {error}", file=sys.stderr)
            return 1
        if not runs:
            print(f"cpu_sum: no run logs under {out}", file=sys.stderr)
            return 1
        for bench, secs in sorted(runs.items()):
            known = [s for s in secs if s is not None]
            unknown += [f"{out}/{bench}"] * (len(secs) - len(known))
            grand += sum(known)
            print(f"{out}/{bench}: {sum(known):.0f} s in {len(known)} runs"
                  + (f", {len(secs) - len(known)} unread" if len(known) < len(secs) else ""))
    print(f"cpu_sum: {grand:.0f} s of ngspice CPU")
    if unknown:
        print(f"cpu_sum: {len(unknown)} run folders name no time ({unknown[0]} ...): "
              "the sum is a lower bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
