"""Each bench's run times from a finished `signoff run`: python bench_times.py [--seconds] build/signoff/lowfeed ...

A run's time is taken from its folder, from the deck (or a command's command line) written at its
start to the last line of its log.
"""
import sys
from pathlib import Path


def runs(folder):
    for log in sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/command.log")):
        start = log.with_name("run.sp" if log.name == "run.log" else "command.log.cmd")
        if start.exists():
            yield log.parent.parent.name, log.parent.name, log.stat().st_mtime - start.stat().st_mtime


def main():
    names = sys.argv[1:]
    unit, scale = "min", 60.0
    if names[:1] == ["--seconds"]:
        names = names[1:]
        unit, scale = "s", 1.0
    if not names:
        sys.exit("usage: bench_times.py [--seconds] FOLDER ...")
    print(f"| Configuration | Bench | Runs | Longest run | Longest, {unit} | Sum of runs, {unit} |")
    print("|---|---|---|---|---|---|")
    for name in names:
        folder = Path(name)
        table = {}
        for bench, run, seconds in runs(folder):
            table.setdefault(bench, []).append((seconds, run))
        if not table:
            sys.exit(f"bench_times: no runs under {folder}/spec")
        for bench, items in sorted(table.items()):
            longest, where = max(items)
            total = sum(seconds for seconds, _ in items)
            print(f"| {folder.name} | {bench} | {len(items)} | {where} | {longest / scale:.1f} | {total / scale:.1f} |")


if __name__ == "__main__":
    main()
