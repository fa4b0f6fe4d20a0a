#!/usr/bin/env python3
"""CPU seconds of each bench of a sign-off run."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
CMD_LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def benches(run):
    """CPU seconds of each run of each bench, and the logs that give none.

    Each deck's `rusage time` writes "Total analysis time (seconds) = X" into run.log, the
    CPU time of its analyses without the loading of the kit's models. A command bench has no
    run.log, and its command prints `cpu_s = X` into command.log instead.
    """
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"error: {spec} is missing: no sign-off run there")
    out, unread = {}, []
    logs = sorted(spec.glob("*/*/run.log"))
    logs += sorted(p for p in spec.glob("*/*/command.log") if not (p.parent / "run.log").exists())
    for log in sorted(logs):
        pattern = LINE if log.name == "run.log" else CMD_LINE
        times = [float(x) for x in pattern.findall(log.read_text(errors="replace"))]
        if not times:
            unread.append(str(log))
            continue
        bench = log.parent.parent.name
        out.setdefault(bench, []).append((sum(times), log.parent.name))
    return out, unread


def main(argv):
    if not argv:
        print("usage: python3 tools/bench_cpu.py RUN_FOLDER [RUN_FOLDER ...]")
        return 2
    bad = []
    for run in argv:
        out, unread = benches(run)
        bad += unread
        total = sum(t for runs in out.values() for t, _ in runs)
        print(f"CPU seconds a bench, {run} (ngspice analyses, one thread a run):")
        for bench, runs in sorted(out.items(), key=lambda kv: -sum(t for t, _ in kv[1])):
            t, where = max(runs)
            print(f"  {bench:10s} {len(runs):4d} runs {sum(x for x, _ in runs):9.1f} s   longest {t:7.1f} s ({where})")
        print(f"  {'total':10s} {sum(len(r) for r in out.values()):4d} runs {total:9.1f} s = {total / 60:.1f} CPU-min")
    for log in bad:
        print(f"error: no 'Total analysis time' (run.log) or 'cpu_s' (command.log) line in {log}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
