#!/usr/bin/env python3
"""The LO drive range on the transistors (`make lo-range`, outside CI and `make test`).

    python3 tools/lo_range.py [--levels -6,-3,0,3] [--corners tt,slow_hot]
                              [--benches rx2t,rxband,rx,dc] [--jobs 3] [--report-only]

Runs the receiver benches that the LO bears on (rx, rxband, rx2t, dc) at each LO level (dBm
available in total from the two 50 ohm sources) and corner, one `signoff sim` a case:

    signoff sim signoff/ikamix.toml BENCH --corner C --samples 0 --at temp=T --at lo_emf=V
        --out build/records/lo_range/BENCH.C.P

lo_emf is the EMF amplitude of each of the two LO sources (benches/rxfix.inc, benches/dc.sp):
V = sqrt(8 * 50 ohm * P_total / 2) = sqrt(0.2 * 10^(P/10)) V, 0.44721 V at 0 dBm (the benches'
own level).  temp is the corner's own, so rows that name other temperatures (vce_hot) run once.
At most --jobs runs at a time, each one ngspice thread.  --report-only runs nothing and
tabulates the run folders that exist.

The table takes every row that signoff judged on each run, with signoff's own verdict (met or
missed) and value from the run's log, and each row's limit and corners from signoff/ikamix.toml
and the locked limits file.  A row that the configuration holds at other corners only (power at
tt; vce_hot at fast_cold and 70 C) is printed at the others but marked "not required" and does
not bound the range.  It writes build/records/lo_range.txt (a generated file) and prints it.
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ikamix.toml"
OUT = ROOT / "build/records/lo_range"
TXT = ROOT / "build/records/lo_range.txt"
# the figures that the LO moves and no row judges, printed beside the rows
EXTRA = {"rx": ["lo_leak_dbm", "i_q_ma"], "rx2t": ["iip3_m35_dbm", "iip3_m30_dbm", "im3_m35_dbc"]}
ROW_RE = re.compile(r"^row (\S+), (met|missed)[^:]*: (\S+)")


def lo_emf(p_dbm):
    return f"{math.sqrt(0.2 * 10 ** (p_dbm / 10)):.5g}"


def load_config():
    """Rows (figure, min, max, unit, corners, at) and corners (temp, vdd) of the configuration."""
    rows, corners = {}, {}
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads((ROOT / path).read_text())
        if "include" in data:
            read(data["include"])
        for c in data.get("corner", []):
            corners[c["name"]] = c
        for r in data.get("spec", []):
            rows[r["name"]] = r

    read(CONFIG)
    return rows, corners


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def required_here(row, corner, temp):
    if "corners" in row and corner not in row["corners"]:
        return False
    temps = row.get("at", {}).get("temp")
    if temps is not None and temp not in temps:
        return False
    return True


def case_dir(bench, corner, level):
    return OUT / f"{bench}.{corner}.{level:+g}dBm"


def run_logged(cmd, log, label):
    """Run one `signoff sim` with its command line on top of its log; print and return its exit code."""
    with open(log, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.flush()
        rc = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT).returncode
    print(f"{label}: exit {rc} ({log.relative_to(ROOT)})", flush=True)
    return rc


def run_case(bench, corner, temp, level):
    d = case_dir(bench, corner, level)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
           "--at", f"temp={temp:g}", "--at", f"lo_emf={lo_emf(level)}", "--out", str(d.relative_to(ROOT))]
    return run_logged(cmd, Path(str(d) + ".log"), f"lo-range: {bench} {corner} {level:+g} dBm")


def summary_figures(line):
    """The figures of one `signoff sim` summary line, "BENCH CORNER[ temp=T]: a=1, b=2, ...": a dict
    name -> value (items that are not numbers are skipped)."""
    figs = {}
    for item in line.split(": ", 1)[1].split(", "):
        k, _, v = item.partition("=")
        try:
            figs[k.strip()] = float(v)
        except ValueError:
            pass
    return figs


def read_case(bench, corner, level):
    """Figures printed by the bench and signoff's row verdicts, or None if there is no log."""
    log = Path(str(case_dir(bench, corner, level)) + ".log")
    if not log.is_file():
        return None
    figs, rows = {}, {}
    for line in log.read_text().splitlines():
        if line.startswith(f"{bench} {corner}") and ": " in line:
            figs.update(summary_figures(line))
        m = ROW_RE.match(line)
        if m:
            rows[m.group(1)] = (m.group(2), float(m.group(3)))
    return {"figs": figs, "rows": rows, "log": log}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" (with uncommitted changes)" if dirty else "")


def report(benches, corners, levels, rows_cfg, corner_cfg, run_commit):
    out = []
    w = out.append
    w("# Generated by tools/lo_range.py (`make lo-range`); do not edit by hand.")
    w(f"# LO drive range on the transistors, at commit {run_commit}.")
    w(f"# Each case: signoff sim {CONFIG} BENCH --corner C --samples 0 --at temp=T --at lo_emf=V")
    w("# (lo_emf: EMF amplitude of each 50 ohm LO source, sqrt(0.2 * 10^(P/10)) V for P dBm available in total).")
    w("# Logs and runs: build/records/lo_range/BENCH.CORNER.PdBm(.log).")
    w("")
    summary = []
    for corner in corners:
        temp = corner_cfg[corner]["temp"]
        w(f"## corner {corner} (VCC {corner_cfg[corner]['vdd']:g} V, {temp:g} C)")
        head = f"{'bench':7} {'row / figure':22} {'limit':20}" + "".join(
            f" {f'{p:+g} dBm ({lo_emf(p)} V)':>22}" for p in levels)
        w(head)
        w("-" * len(head))
        holds = {p: True for p in levels}
        missing = {p: [] for p in levels}
        for bench in benches:
            cases = {p: read_case(bench, corner, p) for p in levels}
            names = []
            for p in levels:
                if cases[p] is None or not cases[p]["rows"]:
                    holds[p] = False
                    missing[p].append(bench + (" (not run)" if cases[p] is None else " (no row judged: run failed or unfinished)"))
                    continue
                for n in cases[p]["rows"]:
                    if n not in names:
                        names.append(n)
            for n in names:
                cfg = rows_cfg.get(n, {})
                req = required_here(cfg, corner, temp)
                cells = []
                for p in levels:
                    c = cases[p]
                    if c is None or n not in c["rows"]:
                        cells.append("--")
                        if req:
                            holds[p] = False
                        continue
                    verdict, val = c["rows"][n]
                    mark = "met" if verdict == "met" else "MISSED"
                    if not req:
                        mark = verdict + ", n/r"
                    elif verdict != "met":
                        holds[p] = False
                    cells.append(f"{val:.5g} {mark}")
                label = n + ("" if req else " *")
                w(f"{bench:7} {label:22} {limit_text(cfg):20}" + "".join(f" {c:>22}" for c in cells))
            for f in EXTRA.get(bench, []):
                cells = []
                for p in levels:
                    c = cases[p]
                    v = c["figs"].get(f) if c else None
                    cells.append("--" if v is None else f"{v:.5g}")
                w(f"{bench:7} {f:22} {'(figure, no row)':20}" + "".join(f" {c:>22}" for c in cells))
            if bench == "rx":
                # supply power with the LO applied, from the rx bench (RF at -40 dBm is negligible)
                cells = []
                for p in levels:
                    c = cases[p]
                    v = c["figs"].get("i_q_ma") if c else None
                    cells.append("--" if v is None else f"{v * corner_cfg[corner]['vdd']:.5g}")
                w(f"{bench:7} {'vdd*i_q_ma (mW)':22} {'(figure, no row)':20}" + "".join(f" {c:>22}" for c in cells))
        w("* not required at this corner or temperature by the configuration (printed, n/r: does not bound the range)")
        ok = [p for p in levels if holds[p]]
        # the contiguous range around the benches' own level (0 dBm) over which every row holds
        if 0 in ok:
            lo = hi = levels.index(0)
            while lo > 0 and levels[lo - 1] in ok:
                lo -= 1
            while hi < len(levels) - 1 and levels[hi + 1] in ok:
                hi += 1
            rng = f"{levels[lo]:+g} to {levels[hi]:+g} dBm"
        else:
            rng = "none: not every row holds at 0 dBm"
        bad = [f"{p:+g} dBm" + (f" ({'; '.join(missing[p])})" if missing[p] else "") for p in levels if not holds[p]]
        line = (f"{corner}: every required row holds from {rng} available in total (levels run: "
                f"{', '.join(f'{p:+g}' for p in levels)} dBm; a range that reaches an end level may reach beyond it)"
                + (f"; not held or not complete at: {', '.join(bad)}" if bad else ""))
        w(line)
        summary.append(line)
        w("")
    w("## LO range")
    out.extend(summary)
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--levels", default="-6,-3,0,3")
    ap.add_argument("--corners", default="tt,slow_hot")
    ap.add_argument("--benches", default="rx2t,rxband,rx,dc")   # the longest first
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--commit", help="the commit the runs were made at (default: HEAD)")
    args = ap.parse_args()
    levels = sorted(float(x) for x in args.levels.split(","))
    levels = [int(p) if p == int(p) else p for p in levels]
    corners = args.corners.split(",")
    benches = args.benches.split(",")
    rows_cfg, corner_cfg = load_config()
    for c in corners:
        if c not in corner_cfg:
            sys.exit(f"lo_range: no corner {c} in {CONFIG}")
    if args.jobs < 1 or args.jobs > 3:
        sys.exit("lo_range: --jobs is 1 to 3 (one ngspice thread a run, at most three at a time)")
    OUT.mkdir(parents=True, exist_ok=True)
    run_commit = args.commit or commit()
    bad = 0
    if not args.report_only:
        (OUT / "commit").write_text(run_commit + "\n")
        cases = [(b, c, corner_cfg[c]["temp"], p) for b in benches for c in corners for p in levels]
        with ThreadPoolExecutor(max_workers=args.jobs) as ex:
            bad = sum(1 for rc in ex.map(lambda a: run_case(*a), cases) if rc != 0)
    elif (OUT / "commit").is_file() and not args.commit:
        run_commit = (OUT / "commit").read_text().strip()
    # every bench, corner and level of the record is tabulated, not only those run now
    shown = [b for b in ("rx", "rxband", "rx2t", "dc") if args.report_only or b in benches]
    text = report(shown, corners, levels, rows_cfg, corner_cfg, run_commit)
    TXT.write_text(text)
    print(text, end="")
    print(f"lo-range: wrote {TXT.relative_to(ROOT)}" + (f"; {bad} runs exited non-zero" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
