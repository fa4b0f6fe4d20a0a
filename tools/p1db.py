#!/usr/bin/env python3
"""The rx bench at tt at RF levels of -45 to -12.5 dBm, against the model's curve of `make records`.

The rx bench steps at 1 ps, at which the transistors' compression reads too deep, so the input P1dB
this script prints for them is not a figure of the transistors and is stated nowhere; the table
goes to build/records/p1db.csv, which is never committed.
"""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from cdflow import FlowError  # noqa: E402
from cdflow.post.rx import RL, load_record  # noqa: E402
from cdflow.twotone import dbm, tone_amplitudes  # noqa: E402
from lo_range import commit as head_commit, run_logged  # noqa: E402

CONFIG = "signoff/ikamix.toml"
CORNER = "tt"
OUT = ROOT / "build/records/p1db"
TABLE = ROOT / "build/records/p1db.csv"
RECORDS = ROOT / "build/records"
LEVELS = "-45,-40,-35,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5"
F_RF, F_LO = 26e9, 22e9
TSTART = 10e-9
AGREE_DB = 0.5


def emf(p_dbm):
    """EMF amplitude behind 50 ohm for p_dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def arf_text(p_dbm):
    return f"{emf(p_dbm):.6g}"


def case_dir(p_dbm):
    return OUT / f"rx.{p_dbm:+g}dBm"


def run_case(p_dbm):
    d = case_dir(p_dbm)
    cmd = ["signoff", "sim", CONFIG, "rx", "--corner", CORNER, "--samples", "0", "-j", "1",
           "--at", f"arf={arf_text(p_dbm)}", "--out", str(d.relative_to(ROOT))]
    return run_logged(cmd, Path(str(d) + ".log"), f"p1db: rx at {p_dbm:+g} dBm")


def deck_arf(deck):
    """The value of arf that ngspice takes from a run's deck: its last `.param arf=` line."""
    found = re.findall(r"^\.param\s+(?:.*\s)?arf\s*=\s*([^\s]+)", Path(deck).read_text(), re.M | re.I)
    if not found:
        raise FlowError(f"{deck}: no .param arf")
    text = found[-1].lower()
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def conversion_gain(path, p_dbm, tstart=TSTART):
    """Conversion gain in dB from an rx record at p_dbm available, and its drift: the gain over
    the record's second half less that over its first half."""
    t, v, _ = load_record(path, tstart)
    fif = abs(F_RF - F_LO)
    tones = [fif, F_RF]
    gain = dbm(tone_amplitudes(t, v, tones)[0], RL) - p_dbm
    middle = (t[0] + t[-1]) / 2
    first = t <= middle + 1e-15
    early = dbm(tone_amplitudes(t[first], v[first], tones)[0], RL) - p_dbm
    late = dbm(tone_amplitudes(t, v, tones, tstart=middle)[0], RL) - p_dbm
    return gain, late - early


def input_p1db(levels, gains):
    """Input power where the gain falls 1 dB below its value at the lowest level, by linear
    interpolation between the two levels around the first crossing."""
    p = np.asarray(levels, dtype=float)
    g = np.asarray(gains, dtype=float)
    if p.ndim != 1 or p.shape != g.shape or p.size < 3:
        raise FlowError("a compression curve needs at least three levels, each with one gain")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(g))):
        raise FlowError("a compression curve holds a value that is not a number")
    order = np.argsort(p)
    p, g = p[order], g[order]
    if np.any(np.diff(p) <= 0):
        raise FlowError("a compression curve repeats a level")
    target = g[0] - 1
    for k in range(1, p.size):
        if g[k] <= target:
            return float(p[k - 1] + (p[k] - p[k - 1]) * (g[k - 1] - target) / (g[k - 1] - g[k]))
    raise FlowError(f"the gain never falls 1 dB below {g[0]:.2f} dB up to {p[-1]:g} dBm: extend the levels")


def read_case(p_dbm):
    """Conversion gain and drift of one level's run; refuses a run whose deck did not take its level."""
    runs = sorted(case_dir(p_dbm).glob("spec/rx/*/rx_tran.txt"))
    if len(runs) != 1:
        raise FlowError(f"{case_dir(p_dbm)}: {len(runs)} rx records, expected one (run failed or not run)")
    folder = runs[0].parent
    arf = deck_arf(folder / "run.sp")
    if abs(arf / emf(p_dbm) - 1) > 1e-4:
        raise FlowError(f"{folder / 'run.sp'}: arf {arf:g} V, expected {emf(p_dbm):g} V for {p_dbm:g} dBm")
    return conversion_gain(runs[0], p_dbm)


def read_model(records):
    """The model's curve (pin_dbm, cg_db) and input P1dB from model_pin.csv and model_pin.txt."""
    csv_path, txt_path = Path(records) / "model_pin.csv", Path(records) / "model_pin.txt"
    for path in (csv_path, txt_path):
        if not path.is_file():
            raise FlowError(f"{path}: no such file (run `make records` first)")
    lines = csv_path.read_text().splitlines()
    source = next((ln.lstrip("# ").strip() for ln in lines if ln.startswith("#")), "")
    curve = []
    for rec in csv.DictReader(ln for ln in lines if not ln.startswith("#")):
        try:
            curve.append((float(rec["pin_dbm"]), float(rec["cg_db"])))
        except (KeyError, TypeError, ValueError):
            raise FlowError(f"{csv_path}: needs numeric columns pin_dbm and cg_db") from None
    if len(curve) < 3:
        raise FlowError(f"{csv_path}: fewer than three levels")
    found = re.search(r"^p1db_in_dbm\s*=\s*(\S+)", txt_path.read_text(), re.M)
    try:
        p1 = float(found.group(1))
    except (AttributeError, ValueError):
        raise FlowError(f"{txt_path}: no number for p1db_in_dbm") from None
    if not math.isfinite(p1):
        raise FlowError(f"{txt_path}: p1db_in_dbm is not a number")
    return sorted(curve), p1, source


def write_table(path, transistors, model, p1_tr, p1_model, run_commit, model_source):
    """The table: both curves on the union of their levels, the two P1dB in its header."""
    tr = {p: (g, drift) for p, g, drift in transistors}
    md = dict(model)
    levels = sorted(set(tr) | set(md))
    lines = [
        "# generated by tools/p1db.py (make p1db); do not edit by hand",
        f"# transistors: signoff sim {CONFIG} rx --corner {CORNER} --samples 0 --at arf=V at commit {run_commit}",
        f"# model: {model_source}",
        f"# p1db_transistors_dbm = {p1_tr:.3f}",
        f"# p1db_model_dbm = {p1_model:.3f}",
        f"# difference_db = {p1_model - p1_tr:.3f}",
        "pin_dbm,cg_transistors_db,drift_db,cg_model_db",
    ]
    for p in levels:
        g, drift = tr.get(p, (None, None))
        cells = [f"{p:g}"] + ["" if x is None else f"{x:.4f}" for x in (g, drift, md.get(p))]
        lines.append(",".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--levels", default=LEVELS, help="dBm available at 26 GHz, with commas between them")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--records", default=str(RECORDS), help="folder of model_pin.csv and model_pin.txt")
    ap.add_argument("--table", default=str(TABLE))
    ap.add_argument("--report-only", action="store_true", help="tabulate the runs that exist")
    args = ap.parse_args(argv)
    levels = sorted(float(x) for x in args.levels.split(","))
    if not 1 <= args.jobs <= 2:
        raise FlowError("--jobs is 1 or 2 (one ngspice thread a run)")

    # check the model's files before the long runs
    model, p1_model, model_source = read_model(args.records)

    # run the levels
    OUT.mkdir(parents=True, exist_ok=True)
    commit_file = OUT / "commit"
    if args.report_only:
        if not commit_file.is_file():
            raise FlowError(f"{commit_file}: no such file (the levels were never run)")
        run_commit = commit_file.read_text().strip()
    else:
        run_commit = head_commit()
        commit_file.write_text(run_commit + "\n")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = list(pool.map(run_case, levels))
        failed = [f"{p:+g} dBm" for p, rc in zip(levels, codes) if rc != 0]
        if failed:
            raise FlowError(f"signoff sim failed at {', '.join(failed)}")

    # read the curve
    curve = []
    for p in levels:
        g, drift = read_case(p)
        curve.append((p, g, drift))
        print(f"p1db: {p:+6.1f} dBm  conversion gain {g:7.3f} dB  drift over the record {drift:+.3f} dB")
    p1_tr = input_p1db([c[0] for c in curve], [c[1] for c in curve])
    text = write_table(Path(args.table), curve, model, p1_tr, p1_model, run_commit, model_source)
    print(text, end="")
    difference = p1_model - p1_tr
    verdict = "within" if abs(difference) <= AGREE_DB else "OUTSIDE"
    print(f"p1db: transistors {p1_tr:.2f} dBm, model {p1_model:.2f} dBm, model - transistors "
          f"{difference:+.2f} dB ({verdict} {AGREE_DB} dB); wrote {args.table}")
    print("p1db: the rx bench steps at 1 ps, which reads the transistors' compression too deep: "
          "their P1dB above is not a figure of the transistors")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
