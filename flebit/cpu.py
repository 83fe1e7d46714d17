# ==============================================================================
# cpu.py  CPU seconds of every run of a sign-off folder
# ==============================================================================
"""Print the CPU seconds of the runs in one or more sign-off output folders.

    python3 -m flebit.cpu build/signoff/flebit_array build/signoff/flebit

signoff writes NAME.log.cmd before it starts a tool and NAME.log while the tool
runs, one core for each. A run's time is the last write of its log less the
log's birth, so that a wait for a free core is left out. Every tool here runs
on one thread, so this time is the run's CPU time, or more where the machine
held more runs than cores.
"""

import collections
import os
import re
import subprocess
import sys
from pathlib import Path


class CpuError(Exception):
    pass


Run = collections.namedtuple("Run", "part bench point seconds")

NESTED = re.compile(r"(^|[\s/])signoff run\b")


def birth_times(paths):
    """Birth time of each file, in seconds, from stat(1), which reads it through statx."""
    if not paths:
        return {}
    try:
        done = subprocess.run(["stat", "--format=%W %n", "--", *map(str, paths)], capture_output=True, text=True)
    except OSError as error:
        raise CpuError(f"stat did not start: {error}") from None
    if done.returncode:
        raise CpuError(f"stat failed: {done.stderr.strip()}")
    times = {}
    for line in done.stdout.splitlines():
        value, _, name = line.partition(" ")
        times[name] = int(value)
    if len(times) != len(paths):
        raise CpuError(f"stat gave {len(times)} birth times for {len(paths)} logs")
    return times


def classify(relative):
    """(part, bench, point) of a log, from its path inside the output folder.

    part is "rows" or "fault NAME", bench the bench or check, and point the
    corner folder of a bench run ("" for a check such as drc or lvs). A fault's
    own sign-off run writes into faults/NAME/run/.
    """
    parts = list(relative.parts[:-1])
    where = "rows"
    if parts and parts[0] == "faults":
        if len(parts) < 2:
            raise CpuError(f"{relative}: a log directly under faults/ belongs to no fault")
        where = f"fault {parts[1]}"
        parts = parts[2:]
        if parts[:1] == ["run"]:
            parts = parts[1:]
    if parts and parts[0] == "spec":
        if len(parts) != 3:
            raise CpuError(f"{relative}: a bench run is spec/BENCH/POINT/NAME.log")
        return where, parts[1], parts[2]
    return where, "/".join(parts) or relative.stem, ""


def runs(folder):
    """Every tool run of a sign-off output folder, as Run records."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuError(f"{folder}: no such sign-off output folder")
    commands = sorted(folder.rglob("*.log.cmd"))
    if not commands:
        raise CpuError(f"{folder}: no tool run (no *.log.cmd file); is this a sign-off output folder?")
    logs = []
    for command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise CpuError(f"{command}: its log {log.name} is missing, so the run never started or was removed")
        # A planted fault's own sign-off run only waits for the runs that it
        # starts, and those are counted where they ran.
        if NESTED.search(command.read_text(errors="replace")):
            continue
        logs.append(log)

    born = birth_times(logs)
    found = []
    for log in logs:
        start = born[str(log)]
        if start <= 0:
            raise CpuError(f"{log}: the file system keeps no birth time, so the run's start is unknown")
        seconds = os.stat(log).st_mtime - start
        if seconds < -1:
            raise CpuError(f"{log}: last written {-seconds:.0f} s before it was made")
        found.append(Run(*classify(log.relative_to(folder)), max(seconds, 0.0)))
    return merged(found)


def merged(found):
    """One Run for each bench point or check, its logs' seconds summed (a deck and its post script)."""
    totals = {}
    for run in found:
        key = run[:3]
        totals[key] = totals.get(key, 0.0) + run.seconds
    return [Run(*key, seconds) for key, seconds in totals.items()]


def table(found):
    """Lines of the report: every bench run, then the sums by bench and by part."""
    lines = [f"{'part':<28} {'bench or check':<18} {'point':<26} {'CPU s':>9}"]
    ordered = sorted(found, key=lambda run: (run.part != "rows", run.part, run.bench, run.point))
    lines += [f"{run.part:<28} {run.bench:<18} {run.point or '-':<26} {run.seconds:9.1f}" for run in ordered]

    by_bench = collections.defaultdict(lambda: [0, 0.0])
    by_part = collections.defaultdict(lambda: [0, 0.0])
    for run in found:
        for sums, key in ((by_bench, (run.part, run.bench)), (by_part, run.part)):
            sums[key][0] += 1
            sums[key][1] += run.seconds

    lines += ["", f"{'part':<28} {'bench or check':<18} {'runs':>6} {'CPU s':>9}"]
    for (part, bench), (count, seconds) in sorted(by_bench.items(), key=lambda item: -item[1][1]):
        lines.append(f"{part:<28} {bench:<18} {count:6d} {seconds:9.1f}")
    lines += ["", f"{'part':<28} {'runs':>6} {'CPU s':>9}"]
    for part, (count, seconds) in sorted(by_part.items(), key=lambda item: -item[1][1]):
        lines.append(f"{part:<28} {count:6d} {seconds:9.1f}")
    lines.append(f"{'total':<28} {len(found):6d} {sum(run.seconds for run in found):9.1f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(word.startswith("-") for word in argv):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        for folder in argv:
            print(f"CPU seconds of {folder}")
            print("\n".join(table(runs(folder))))
            print()
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
