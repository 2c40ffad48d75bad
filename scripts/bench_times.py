#!/usr/bin/env python3
# Prints the wall time of each bench run that signoff left in its output folder, slowest first.
import sys
from pathlib import Path


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ovars/spec")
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
        runs.append((log.stat().st_mtime - start.stat().st_mtime, bench, corner))
    if not runs:
        print(f"no bench runs under {spec}", file=sys.stderr)
        sys.exit(1)

    slowest = {}
    for seconds, bench, corner in runs:
        if seconds > slowest.get(bench, (0.0, ""))[0]:
            slowest[bench] = (seconds, corner)
    print("bench times (wall clock, slowest run of each bench):")
    for bench, (seconds, corner) in sorted(slowest.items(), key=lambda item: -item[1][0]):
        print(f"  {bench:14s} {seconds / 60:6.1f} min  at {corner}")
    total = sum(seconds for seconds, _, _ in runs)
    print(f"  all {len(runs)} runs together: {total / 60:.1f} min")


if __name__ == "__main__":
    main()
