#!/usr/bin/env python3
"""Wall time of each bench run in a sign-off output folder, against the time budget.

A run's start is the time its command file was written, its end the last write of its log
(run.log of a deck, command.log of a command bench).
The budget is 3 minutes a run at tt and 1 minute a mismatch sample; runs over it are marked.
"""

import argparse
import sys
from pathlib import Path

TT_BUDGET_S = 180.0
SAMPLE_BUDGET_S = 60.0


def runs(root):
    # a deck's run writes run.log, a command bench's command.log
    commands = list(Path(root).glob("spec/*/*/run.log.cmd")) + list(Path(root).glob("spec/*/*/command.log.cmd"))
    for command in sorted(commands):
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.exists():
            raise FileNotFoundError(f"{log} is missing")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        yield command.parent.parent.name, command.parent.name, seconds


def budget(run):
    """Seconds allowed for a run folder such as tt, tt_sample_3 or ss_cold_tramp_1e-06."""
    if "_sample_" in run:
        return SAMPLE_BUDGET_S
    if run == "tt" or run.startswith("tt_"):
        return TT_BUDGET_S
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        found = list(runs(args.folder))
    except FileNotFoundError as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"bench_times.py: no runs under {args.folder}/spec", file=sys.stderr)
        return 1
    for bench, run, seconds in found:
        limit = budget(run)
        mark = " over budget" if limit is not None and seconds > limit else ""
        print(f"{bench:14s} {run:28s} {seconds:8.1f} s{mark}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
