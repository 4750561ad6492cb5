#!/usr/bin/env python3
"""Minutes of simulator time a bench, from the run folders that signoff leaves under build/signoff.

A run's time is from its command file (written as the simulator or the bench command starts) to
the last write of its log. Every run is one thread (one ngspice at a time in a command bench), so
with no more runs than cores this is its CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def bench_minutes(root):
    """Minutes and run count a bench, keyed by the run folder's parent path under root."""
    minutes = defaultdict(float)
    runs = defaultdict(int)
    # a deck's run leaves run.log.cmd and run.log, a command bench's run command.log.cmd and command.log
    commands = sorted([*Path(root).rglob("run.log.cmd"), *Path(root).rglob("command.log.cmd")])
    for command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise ValueError(f"{command.parent}: a run with no log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{command.parent}: the log is older than its command")
        bench = command.parent.parent.relative_to(root).as_posix()
        minutes[bench] += seconds / 60
        runs[bench] += 1
    if not runs:
        raise ValueError(f"no run folders under {root}")
    return dict(minutes), dict(runs)


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    try:
        minutes, runs = bench_minutes(root)
    except ValueError as error:
        print(f"minutes by bench: {error}")
        return 1
    print("simulator minutes by bench (one thread a run):")
    for bench in sorted(minutes, key=minutes.get, reverse=True):
        print(f"  {minutes[bench]:7.1f}  {runs[bench]:3d} runs  {bench}")
    print(f"  {sum(minutes.values()):7.1f}  {sum(runs.values()):3d} runs  all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
