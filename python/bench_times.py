#!/usr/bin/env python3
"""CPU time of each bench run, read from the ngspice logs of a sign-off run."""

import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def main(root):
    logs = sorted(pathlib.Path(root).glob("*/spec/*/*/run.log"))
    if not logs:
        print(f"bench_times: no run logs under {root}", file=sys.stderr)
        return 1
    for log in logs:
        times = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        bench, point = log.parent.parent.name, log.parent.name
        shown = f"{max(times):10.1f} s" if times else "  no analysis time in run.log (cut off, or the deck prints none)"
        print(f"{bench:16s} {point:40s} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
