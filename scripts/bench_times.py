#!/usr/bin/env python3
# Prints the wall time of the bench runs that signoff left in its output folder, slowest bench first.
import subprocess
import sys
from pathlib import Path


def run_start(start, log):
    """Creation time of the run's log where the file system keeps it, else the time its deck or command was written."""
    # signoff can write a deck before a core is free for it, and ngspice opens the log as it starts
    birth = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True).stdout.strip()
    if birth.isdigit() and int(birth) > 0:
        return float(birth)
    return start.stat().st_mtime


def collect(spec):
    """Every deck and command run below one signoff spec folder, as (seconds, bench, corner, start)."""
    runs = []
    # A deck run starts when its run.sp is written, a command run when its command line is.
    starts = [(deck, "run.log") for deck in spec.glob("*/*/run.sp")]
    starts += [(command, "command.log") for command in spec.glob("*/*/command.log.cmd")]
    for start, log_name in starts:
        log = start.with_name(log_name)
        if not log.is_file():
            print(f"{start.parent}: no {log_name}", file=sys.stderr)
            sys.exit(1)
        bench, corner = start.parent.parent.name, start.parent.name
        began = run_start(start, log)
        runs.append((log.stat().st_mtime - began, bench, corner, began))
    if not runs:
        print(f"no bench runs under {spec}", file=sys.stderr)
        sys.exit(1)
    return runs


def main():
    # The sign-off runs, then the reruns of the planted faults and the matrix configuration
    # that CI makes beside them. A folder named on the command line is read alone.
    if len(sys.argv) > 1:
        spec, others = Path(sys.argv[1]), []
    else:
        spec = Path("build/signoff/ovars/spec")
        others = [(f"fault {folder.parent.parent.name}", folder)
                  for folder in sorted(Path("build/signoff/ovars/faults").glob("*/run/spec"))]
        if not others:
            print("no fault runs under build/signoff/ovars/faults", file=sys.stderr)
            sys.exit(1)
        others.append(("ovars_matrix", Path("build/signoff/ovars_matrix/spec")))
    runs = collect(spec)

    # PER BENCH
    # first: when the bench's first run started, in minutes after the earliest run
    earliest = min(began for _, _, _, began in runs)
    benches = {}
    for seconds, bench, corner, began in runs:
        entry = benches.setdefault(bench, {"count": 0, "sum": 0.0, "slowest": 0.0, "corner": "", "first": began})
        entry["count"] += 1
        entry["sum"] += seconds
        entry["first"] = min(entry["first"], began)
        if seconds >= entry["slowest"]:
            entry["slowest"], entry["corner"] = seconds, corner
    print("bench times (wall clock, minutes):")
    print(f"  {'bench':26s} {'runs':>4s} {'sum':>7s} {'slowest':>8s} {'first':>6s}  slowest at")
    for bench, entry in sorted(benches.items(), key=lambda item: -item[1]["sum"]):
        first = (entry["first"] - earliest) / 60
        print(f"  {bench:26s} {entry['count']:4d} {entry['sum'] / 60:7.1f} {entry['slowest'] / 60:8.1f} {first:6.1f}  "
              f"{entry['corner']}")
    total = sum(seconds for seconds, _, _, _ in runs)
    count = len(runs)
    print(f"  sign-off runs together: {count} runs, {total / 60:.1f} min")

    # FAULTS AND MATRIX
    for name, folder in others:
        extra = collect(folder)
        seconds = sum(run[0] for run in extra)
        print(f"  {name:26s} {len(extra):4d} {seconds / 60:7.1f}")
        total += seconds
        count += len(extra)
    print(f"  all {count} runs together: {total / 60:.1f} min")


if __name__ == "__main__":
    main()
