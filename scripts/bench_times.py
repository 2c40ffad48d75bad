#!/usr/bin/env python3
# Prints the wall time of each bench run that signoff left in its output folder, slowest first.
import sys
from pathlib import Path


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ovars/spec")
    runs = []
    for deck in spec.glob("*/*/run.sp"):
        log = deck.with_name("run.log")
        if not log.is_file():
            print(f"{deck.parent}: no run.log", file=sys.stderr)
            sys.exit(1)
        bench, corner = deck.parent.parent.name, deck.parent.name
        runs.append((log.stat().st_mtime - deck.stat().st_mtime, bench, corner))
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


if __name__ == "__main__":
    main()
