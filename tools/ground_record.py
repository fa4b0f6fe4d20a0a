#!/usr/bin/env python3
"""Common ground inductance record of the rc core."""

import argparse
import csv
import io
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

from lo_range import commit as head_commit, run_logged  # noqa: E402

CONFIG = "signoff/lna_core.toml"
OUT = ROOT / "build/records/ground"
TABLE = ROOT / "doc/records/ground.csv"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
LGND_PH = (0, 5, 10, 20, 30, 50)
FIGURES = ("mu_min", "mu_min_ghz", "mu_min_150", "mu_min_150_ghz", "min_re_zin_ohm",
           "min_re_zin_ghz", "s11_max_db", "gain_db")


EVERY_PIN_TABLE = ROOT / "doc/records/ground_every_pin.csv"
PINS = ROOT / "build/gds/lna_core_ground.json"


class RecordError(ValueError):
    pass


def case_name(corner, lgnd_ph):
    return f"lna.{corner}.{lgnd_ph:g}pH"


def run_case(corner, lgnd_ph, config=CONFIG, folder=OUT):
    out = folder / case_name(corner, lgnd_ph)
    cmd = ["signoff", "sim", config, "lna", "--corner", corner, "--samples", "0",
           "--at", f"lgnd={lgnd_ph:g}p", "--out", str(out.relative_to(ROOT))]
    return run_logged(cmd, Path(str(out) + ".log"), f"ground: lna {corner} {lgnd_ph:g} pH")


def read_log(text, corner, lgnd_ph):
    """The figures of the one summary line "lna CORNER lgnd=Xp: a=1, b=2, ..." of a run's log."""
    head = f"lna {corner} lgnd={lgnd_ph:g}p: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise RecordError(f"{corner} {lgnd_ph:g} pH: {len(lines)} summary lines, not one")
    figures = {}
    for item in lines[0][len(head):].split(", "):
        name, sep, value = item.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{corner} {lgnd_ph:g} pH: unreadable figure {item!r}") from None
        if not sep:
            raise RecordError(f"{corner} {lgnd_ph:g} pH: unreadable figure {item!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{corner} {lgnd_ph:g} pH: no {', '.join(missing)}")
    return {name: figures[name] for name in FIGURES}


def every_pin_case(corner, lgnd_ph, folder):
    """The case again on the same netlist with every vss pin grounded, not the port's alone."""
    from cdflow import FlowError
    from cdflow import ground

    run = folder / case_name(corner, lgnd_ph)
    source = run / "spec" / "lna" / f"{corner}_lgnd_{lgnd_ph:g}p"
    magic = run / "cells" / "lna_core" / "rc"
    out = folder.with_name(folder.name + ".every_pin") / case_name(corner, lgnd_ph)
    if not (source / "run.sp").is_file():
        raise RecordError(f"{source}: no run to repeat")
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(source, out)
    shutil.copy(run / "spice" / ".spiceinit", out / ".spiceinit")
    for name in ("lna_sp.txt", "lna_noise.txt"):
        (out / name).unlink(missing_ok=True)
    try:
        text, info = ground.every_pin_netlist((source / "cells.spice").read_text(),
                                              ground.read_netlist(magic / "flat.spice"),
                                              ground.read_coordinates(magic / "flat.res.ext"),
                                              ground.read_pins(PINS))
    except FlowError as exc:
        raise RecordError(f"{corner} {lgnd_ph:g} pH: {exc}") from None
    (out / "cells.spice").write_text(text)
    print(f"ground: {corner} {lgnd_ph:g} pH, every pin: {info['pin_nodes']} nodes in "
          f"{info['pins']} pins, {info['resistors']} resistors", flush=True)
    with open(out / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise RecordError(f"{out}/run.log: ngspice failed")
    post = subprocess.run([sys.executable, "-m", "cdflow.post.lna", "--dir", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    if post.returncode:
        raise RecordError(f"{corner} {lgnd_ph:g} pH, every pin: {post.stderr.strip()}")
    return read_post(post.stdout, f"{corner} {lgnd_ph:g} pH, every pin")


def read_post(text, where):
    """The figures of the lna post's "name = value" lines."""
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{where}: unreadable figure {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)}")
    return {name: figures[name] for name in FIGURES}


def stable(row):
    return row["mu_min"] >= 1 and row["mu_min_150"] >= 1 and row["min_re_zin_ohm"] >= 0


def largest_stable(rows, corners, levels):
    """The largest inductance up to which every level and corner is stable, or None."""
    best = None
    for lgnd_ph in sorted(levels):
        if not all(stable(rows[(corner, lgnd_ph)]) for corner in corners):
            break
        best = lgnd_ph
    return best


def table(rows, corners, levels, commit, config=CONFIG, every_pin=False):
    best = largest_stable(rows, corners, levels)
    out = io.StringIO()
    out.write("# generated by tools/ground_record.py (make ground-record); do not edit by hand\n")
    out.write(f"# signoff sim {config} lna --corner C --samples 0 --at lgnd=Lp at commit {commit}\n")
    if every_pin:
        out.write("# each run repeated with every vss pin grounded: the netlist's vss network replaced by\n"
                  "# Magic's whole one, every node inside a vss pin on vss (cdflow.ground.every_pin_netlist)\n")
    out.write("# lgnd: inductance between the RF ports' reference (node 0) and the IP's vss\n")
    out.write("# stable: mu 1-60 GHz >= 1, mu 1-150 GHz >= 1 and min Re(Zin) 1-10 GHz >= 0\n")
    out.write(f"# largest_stable_lgnd_ph = {'none' if best is None else f'{best:g}'}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["corner", "lgnd_ph", *FIGURES, "stable"])
    for corner in corners:
        for lgnd_ph in levels:
            row = rows[(corner, lgnd_ph)]
            writer.writerow([corner, f"{lgnd_ph:g}", *(f"{row[n]:.5g}" for n in FIGURES),
                             "yes" if stable(row) else "no"])
    return out.getvalue(), best


def main(argv=None):
    ap = argparse.ArgumentParser(description="lna bench on the rc core with a common ground inductance")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--report-only", action="store_true", help="read the logs of an earlier run")
    ap.add_argument("--config", default=CONFIG, help="another configuration of the core, for a trial")
    ap.add_argument("--table", default=str(TABLE.relative_to(ROOT)), help="the table written")
    args = ap.parse_args(argv)
    folder = OUT if args.config == CONFIG else OUT.with_name("ground." + Path(args.config).stem)
    out_table = ROOT / args.table
    cases = [(corner, lgnd_ph) for corner in CORNERS for lgnd_ph in LGND_PH]
    if not args.report_only:
        folder.mkdir(parents=True, exist_ok=True)
        print(f"ground: {len(cases)} runs, {args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = list(pool.map(lambda case: run_case(*case, args.config, folder), cases))
        print(f"ground: exit codes {codes} (a missed row exits 1)", flush=True)
    rows = {}
    try:
        for corner, lgnd_ph in cases:
            log = Path(str(folder / case_name(corner, lgnd_ph)) + ".log")
            if not log.is_file():
                raise RecordError(f"{log}: no log")
            rows[(corner, lgnd_ph)] = read_log(log.read_text(), corner, lgnd_ph)
    except RecordError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    text, best = table(rows, CORNERS, LGND_PH, head_commit(), args.config)
    out_table.parent.mkdir(parents=True, exist_ok=True)
    out_table.write_text(text)
    print(text, end="")
    print(f"ground: wrote {out_table.relative_to(ROOT)}; largest stable common ground inductance: "
          f"{'none of the grid' if best is None else f'{best:g} pH'}")
    if args.config != CONFIG:
        return 0

    # the same runs with every vss pin grounded
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda case: every_pin_case(*case, folder), cases))
    except RecordError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    rows = dict(zip(cases, found))
    text, best = table(rows, CORNERS, LGND_PH, head_commit(), args.config, every_pin=True)
    EVERY_PIN_TABLE.write_text(text)
    print(text, end="")
    print(f"ground: wrote {EVERY_PIN_TABLE.relative_to(ROOT)}; with every pin grounded, largest stable "
          f"common ground inductance: {'none of the grid' if best is None else f'{best:g} pH'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
