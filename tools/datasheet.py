#!/usr/bin/env python3
"""Writes the datasheet of ikamix (doc/datasheet.md and its plots) from a sign-off run.

    python3 tools/datasheet.py [RUN_DIR] [--commit HASH] [--out DIR] [--records DIR]

RUN_DIR is a finished `signoff run signoff/ikamix.toml` (default build/signoff/ikamix).  --commit
names the commit the run was made at, when HEAD has moved on since (default: HEAD, as
tools/results.py).  --out is where datasheet.md and the plots go (default doc/); --records holds
model_pin.csv (columns pin_dbm, pif_dbm, pim3_dbm among others, one row a level, '#' lines skipped)
and model_pin.txt (`p1db_in_dbm = X`, `iip3_dbm = Y`) of `make records` (default build/records).

Reads tools/datasheet.md.in (the guide's text), report.json and spec/values.csv of the run (columns
row, where, value, unit, netlist: one line a row and place), the post.log of each bench's corner for
figures that are no row (`NAME = value`), the limits of signoff/ikamix.toml with its locked include,
signoff/pending, and the bench records in RUN_DIR/spec/BENCH/CORNER/ for the plots.  A missing run
folder, file, figure or plot ends the run with an error and a non-zero exit, the records of `make
records` too; the only figures that may be absent are the model bench's (model.*),
printed as "not in this run".  doc/datasheet.md and its PNGs are generated files: this script is
their generator.
"""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402  (tools/results.py: rows, limits, provenance, number format)
from cdflow import FlowError  # noqa: E402
from cdflow.spice import read_wrdata  # noqa: E402
from cdflow.touchstone import read_wrdata_sparams  # noqa: E402
from cdflow.post.lna import nf_db  # noqa: E402
from cdflow.post.startup import rising_edges  # noqa: E402

TEMPLATE = ROOT / "tools" / "datasheet.md.in"
LAYOUT_PNG = ROOT / "doc" / "lna_core_layout.png"
MAX_PNG = 100_000
NOT_IN_RUN = "not in this run"

# Figures the datasheet lists that are no row of the sign-off: (label, figure, unit, what it is).
EXTRA = [
    ("lo_leakage", "rx.lo_leak_dbm", "dBm", "LO (22 GHz) at the IF port, into the 100 Ω load, on the rx bench"),
    ("image_rejection", "lna.image_rej_db", "dB", "LNA S21 at 26 GHz over S21 at the image, 18 GHz"),
    ("model_cg_26", "model.cg_db", "dB", "conversion gain at 26 GHz from the Verilog-A model"),
    ("model_cg_24", "model.cg_24_db", "dB", "conversion gain at 24 GHz from the Verilog-A model"),
    ("model_cg_28", "model.cg_28_db", "dB", "conversion gain at 28 GHz from the Verilog-A model"),
]

# Notes the table carries beside a row, in its "from" cell: {row: note}.
ROW_NOTES = {
    "model_agreement": "the transistors' short run of the model bench takes 1 ps steps, which read their "
                       "gain high, so a finer step widens the difference shown",
}

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+?)(?:[ _]temp[=_](?P<temp>-?[0-9.]+))?"
                   r"(?:[ _]sample[ _](?P<sample>\d+))?$")


class DatasheetError(Exception):
    """A missing or unreadable input: the message names it."""


def parse_where(w):
    m = WHERE.match(w.strip())
    if not m:
        raise DatasheetError(f"values.csv: cannot read the place {w!r}")
    return m.group("corner"), m.group("temp"), m.group("sample")


def need(path, what="file"):
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no such {what}")
    return Path(path)


def post_figures(path):
    out = {}
    for line in need(path).read_text(errors="replace").splitlines():
        k, sep, v = line.partition(" = ")
        if sep:
            try:
                out[k.strip()] = float(v)
            except ValueError:
                continue
    return out


class Run:
    """One finished sign-off run: its values, report and bench folders."""

    def __init__(self, path, corners):
        self.path = need(path, "run folder")
        if not self.path.is_dir():
            raise DatasheetError(f"{self.path}: not a folder")
        self.report = json.loads(need(self.path / "report.json").read_text())
        self.values = results.read_values(need(self.path / "spec" / "values.csv"))
        self.units = {}
        with open(self.path / "spec" / "values.csv", newline="") as fh:
            for rec in csv.DictReader(fh):
                self.units.setdefault(rec["row"], rec.get("unit", ""))
        self.corners = corners
        self.rows = results.rows_of("signoff/ikamix.toml")
        self.by_name = {r["name"]: r for r in self.rows}

    def figure_at_corners(self, figure):
        """[(where, value)] of a figure at the corners (no mismatch samples): from the rows of
        values.csv that carry it, else from each corner's post.log of its bench."""
        seen = {}
        for r in self.rows:
            if r["figure"] != figure:
                continue
            for w, v in self.values.get(r["name"], []):
                if parse_where(w)[2] is None:
                    seen.setdefault(w, v)
        if seen:
            return list(seen.items())
        bench, _, name = figure.partition(".")
        bdir = self.path / "spec" / bench
        if not bdir.is_dir():
            return []
        out = []
        for d in sorted(bdir.iterdir()):
            if not d.is_dir():
                continue
            corner, temp, sample = parse_where(d.name)
            if sample is not None or corner not in self.corners:
                continue
            # a deck bench's post prints into post.log; a command bench (model) into command.log
            log = d / "post.log" if (d / "post.log").is_file() else d / "command.log"
            figs = post_figures(log)
            if name in figs:
                out.append((d.name.replace("_temp_", " temp="), figs[name]))
        return out

    def bench_dir(self, bench, where):
        d = self.path / "spec" / bench / where.replace(" temp=", "_temp_")
        return need(d, "bench folder")


def temp_text(where):
    _, t, _ = parse_where(where)
    return f"{t} °C" if t is not None else ""


def spread(vals, corners):
    """min, max and a short 'over' text of [(where, value)]."""
    lo = min(vals, key=lambda x: x[1])
    hi = max(vals, key=lambda x: x[1])
    names = []
    temps = set()
    for w, _ in vals:
        c, t, _ = parse_where(w)
        if c not in names:
            names.append(c)
        if t is not None:
            temps.add(float(t))
    over = "4 corners" if set(names) == set(corners) else ", ".join(names)
    if temps:
        over += " at " + " and ".join(f"{t:g}" for t in sorted(temps)) + " °C"
    return lo, hi, over


def pretty(where):
    """'slow_cold temp=0 sample 3' as 'slow_cold, 0 °C, sample 3'."""
    c, t, k = parse_where(where)
    return ", ".join([c] + ([f"{t} °C"] if t is not None else []) + ([f"sample {k}"] if k is not None else []))


def cell(x):
    return f"{results.fmt(x[1])} ({pretty(x[0])})"


def typ_text(tt_vals):
    if not tt_vals:
        return "–"
    if len(tt_vals) == 1:
        return results.fmt(tt_vals[0][1])
    return " / ".join(f"{results.fmt(v)} ({temp_text(w)})" for w, v in tt_vals)


def row_status(run, r, pending, vals):
    """The sign-off's verdict of a row, worded as tools/results.py words it."""
    items = {i["name"]: i for i in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    item = items.get(r["name"])
    status = item["status"] if item else "not judged"
    if item and item["status"] == "fail":
        status = "pending" if f"ikamix:spec:{r['name']}" in pending else "FAIL"
        if not vals:
            status += ": not measured"
    if r.get("stretch"):
        status = "stretch: " + ("not measured" if not vals else status)
    return status


UNITS = {"us": "µs", "uA": "µA", "ua": "µA"}


def shown_unit(r):
    """The row with its unit as the datasheet prints it (µs, µA)."""
    r = dict(r)
    if r.get("unit"):
        r["unit"] = UNITS.get(r["unit"], r["unit"])
    return r


def table(run, pending, drawn):
    """The characteristics table and the list of figures not in this run."""
    head = ["| row | figure | min | typ (tt) | max | unit | over | limit | status | from |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    lines, missing = list(head), []
    corners = run.corners
    for r in run.rows:
        name, fig = r["name"], r["figure"]
        bench = fig.split(".")[0]
        src = f"{results.provenance(fig, drawn)}, `{bench}` bench"
        if name in ROW_NOTES:
            src += f"; {ROW_NOTES[name]}"
        r = shown_unit(r)
        unit = r.get("unit", "")
        tags = [t for t, on in (("locked", r["locked"]), ("stretch", r.get("stretch"))) if on]
        label = f"{name}{' (' + ', '.join(tags) + ')' if tags else ''}"
        vals = run.values.get(name, [])
        if not vals:
            if bench == "model" and not (run.path / "spec" / "model").is_dir():
                missing.append(f"`{fig}` (row {name}): the model bench is not in this run.")
                lines.append(f"| {label} | `{fig}` | {NOT_IN_RUN} | | | {unit} | | {results.limit_text(r)} | "
                             f"{row_status(run, r, pending, vals)} | {src} |")
                continue
            raise DatasheetError(f"values.csv has no value of row {name} ({fig})")
        samples = [(w, v) for w, v in vals if parse_where(w)[2] is not None]
        if "samples" in r:
            if not samples:
                raise DatasheetError(f"values.csv has no mismatch sample of row {name}")
            lo, hi, _ = spread(samples, corners)
            temps = sorted({parse_where(w)[1] for w, _ in samples} - {None}, key=float)
            over = f"{len({parse_where(w)[2] for w, _ in samples})} mismatch samples at tt"
            if temps:
                over += " at " + " and ".join(temps) + " °C"
            tt = [(w, v) for w, v in run.figure_at_corners(fig) if parse_where(w)[0] == "tt"]
        else:
            cv = [(w, v) for w, v in vals if parse_where(w)[2] is None]
            if not cv:
                raise DatasheetError(f"values.csv has no corner value of row {name}")
            lo, hi, over = spread(cv, corners)
            tt = [(w, v) for w, v in cv if parse_where(w)[0] == "tt"]
        lines.append(f"| {label} | `{fig}` | {cell(lo)} | {typ_text(tt)} | {cell(hi)} | {unit} | {over} | "
                     f"{results.limit_text(r)} | {row_status(run, r, pending, vals)} | {src} |")
    for label, fig, unit, what in EXTRA:
        bench = fig.split(".")[0]
        src = f"{results.provenance(fig, drawn)}, `{bench}` bench"
        vals = run.figure_at_corners(fig)
        if not vals:
            if bench == "model" and not (run.path / "spec" / "model").is_dir():
                missing.append(f"`{fig}` ({what}): the model bench is not in this run.")
                lines.append(f"| {label} (no row) | `{fig}` | {NOT_IN_RUN} | | | {unit} | | – | – | {src} |")
                continue
            raise DatasheetError(f"no corner of bench {bench} printed {fig} (post.log or command.log)")
        lo, hi, over = spread(vals, corners)
        tt = [(w, v) for w, v in vals if parse_where(w)[0] == "tt"]
        lines.append(f"| {label} (no row) | `{fig}` | {cell(lo)} | {typ_text(tt)} | {cell(hi)} | {unit} | "
                     f"{over} | – | – | {src} |")
    return lines, missing


# ---------------------------------------------------------------------------------------------
# plots

COLORS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_cold": "tab:green"}


def save(fig, path):
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_PNG:
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_PNG}")
    print(f"datasheet: wrote {path} ({size // 1000} kB)")
    return path.name


def plot_lna(run, out):
    fig, ax = plt.subplots(1, 3, figsize=(9, 3.2))
    for c in run.corners:
        d = run.bench_dir("lna", c)
        nt = read_wrdata_sparams(d / "lna_sp.txt")
        noise = read_wrdata(d / "lna_noise.txt", ncols=2)
        f = nt.f / 1e9
        col = COLORS.get(c)
        ax[0].plot(f, 20 * np.log10(np.abs(nt.s[:, 0, 0])), color=col, label=c)
        ax[1].plot(f, 20 * np.log10(np.abs(nt.s[:, 1, 0])), color=col, label=c)
        ax[2].plot(noise[:, 0] / 1e9, nf_db(noise[:, 1]), color=col, label=c)
    for a in ax[:2]:
        a.axvspan(24, 28, color="0.9", zorder=0)
        a.set_xlim(0, 60)
        a.set_xlabel("frequency (GHz)")
    ax[0].hlines(-8, 24, 28, colors="k", linestyles="--", label="limit")
    ax[0].set_ylabel("S11 (dB)")
    ax[1].set_ylabel("S21 (dB)")
    ax[2].axhline(5, color="k", ls="--", label="limit")
    ax[2].set_xlabel("frequency (GHz)")
    ax[2].set_ylabel("NF (dB), source at 290 K")
    ax[0].legend(fontsize=7, loc="lower right")
    for a in ax:
        a.grid(alpha=0.3)
    fig.suptitle("LNA at the four corners (lna bench)", fontsize=10)
    fig.tight_layout()
    return save(fig, out / "datasheet_lna.png")


def plot_cg(run, out):
    figs = [(24, "rxband.cg_24_db"), (26, "rx.cg_db"), (28, "rxband.cg_28_db")]
    model = [(24, "model.cg_24_db"), (26, "model.cg_db"), (28, "model.cg_28_db")]
    fig, ax = plt.subplots(figsize=(8.5, 3.6))
    have_model = False
    for c in run.corners:
        pts = []
        for f, name in figs:
            v = dict(run.figure_at_corners(name)).get(c)
            if v is None:
                raise DatasheetError(f"{name} at {c}: not in values.csv of the run")
            pts.append((f, v))
        x, y = zip(*pts)
        ax.plot(x, y, "o-", color=COLORS.get(c), label=f"{c} (transistors)")
        mp = [(f, dict(run.figure_at_corners(name)).get(c)) for f, name in model]
        mp = [(f, v) for f, v in mp if v is not None]
        if mp:
            have_model = True
            x, y = zip(*mp)
            ax.plot(x, y, "x--", color=COLORS.get(c), label=f"{c} (model)")
    ax.axhline(10, color="k", ls="--", label="limit 10 dB")
    ax.set_xlabel("RF frequency (GHz); IF = RF − 22 GHz")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_xticks([24, 25, 26, 27, 28])
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.set_title("Conversion gain, RF at −40 dBm, LO 0 dBm (rx, rxband benches)", fontsize=10)
    fig.tight_layout()
    return save(fig, out / "datasheet_cg.png"), have_model


def read_records(records):
    """model_pin.csv and model_pin.txt of `make records`."""
    csvp, txtp = records / "model_pin.csv", records / "model_pin.txt"
    need(csvp, "file (run `make records`)")
    need(txtp, "file (run `make records`)")
    with open(csvp, newline="") as fh:
        lines = fh.readlines()
    notes = [line.lstrip("# ").strip() for line in lines if line.lstrip().startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.lstrip().startswith("#")))
    try:
        data = np.array([[float(r["pin_dbm"]), float(r["pif_dbm"]), float(r["pim3_dbm"])] for r in rows])
    except (KeyError, ValueError) as exc:
        raise DatasheetError(f"{csvp}: needs numeric columns pin_dbm, pif_dbm, pim3_dbm ({exc})") from None
    if data.shape[0] < 2:
        raise DatasheetError(f"{csvp}: fewer than two input levels")
    info = {}
    for line in txtp.read_text().splitlines():
        if line.lstrip().startswith("#"):
            continue
        k, sep, v = line.partition("=")
        if sep:
            info[k.strip()] = v.strip()
    for k in ("p1db_in_dbm", "iip3_dbm"):
        try:
            info[k] = float(info[k])
        except (KeyError, ValueError):
            raise DatasheetError(f"{txtp}: no number for {k}") from None
    if notes:
        info["source"] = notes[0]
    return data[np.argsort(data[:, 0])], info


def plot_pin(rec, out):
    data, info = rec
    pin, pif, pim3 = data.T
    p1, ip3 = info["p1db_in_dbm"], info["iip3_dbm"]
    fig, ax = plt.subplots(figsize=(7, 3.8))
    ax.plot(pin, pif, "o-", ms=3, label="IF output, one tone")
    ax.plot(pin, pim3, "s-", ms=3, label="IM3 output, two tones")
    # the small-signal asymptotes (slopes 1 and 3) through the lowest level, up to IIP3
    g = pif[0] - pin[0]
    x = np.linspace(pin[0], ip3, 20)
    ax.plot(x, x + g, "k:", lw=0.8)
    ax.plot(x, pim3[0] + 3 * (x - pin[0]), "k:", lw=0.8)
    ax.plot([ip3], [ip3 + g], "k^", label=f"IIP3 {ip3:.1f} dBm")
    ax.axvline(p1, color="tab:red", ls="--", lw=0.8, label=f"input P1dB {p1:.1f} dBm")
    ax.axvline(-18, color="0.5", ls=":", lw=0.8, label="IIP3 limit −18 dBm")
    ax.set_xlabel("RF input power at 26 GHz, a tone (dBm)")
    ax.set_ylabel("output power (dBm)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Verilog-A model: IF output and IM3 against input power (make records)", fontsize=10)
    fig.tight_layout()
    return save(fig, out / "datasheet_pin.png")


def plot_compression(rec, out):
    data, info = rec
    fig, ax = plt.subplots(figsize=(7, 3.6))
    ax.plot(data[:, 0], data[:, 1] - data[:, 0], "x-", ms=4, color="tab:orange",
            label=f"Verilog-A model, input P1dB {info['p1db_in_dbm']:.1f} dBm")
    ax.axvline(info["p1db_in_dbm"], color="tab:orange", ls=":", lw=0.8)
    ax.set_xlabel("RF input power at 26 GHz, available (dBm)")
    ax.set_ylabel("conversion gain (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Verilog-A model (make records): conversion gain at tt", fontsize=10)
    fig.tight_layout()
    return save(fig, out / "datasheet_compression.png")


def plot_startup(run, out, vdd):
    bdir = need(run.path / "spec" / "startup", "bench folder")
    dirs = sorted((d for d in bdir.iterdir() if d.is_dir() and parse_where(d.name)[0] == "tt"
                   and parse_where(d.name)[2] is None), key=lambda d: float(parse_where(d.name)[1] or 27))
    if not dirs:
        raise DatasheetError(f"{bdir}: no tt run of the startup bench")
    names = ["LNA stage 1", "LNA stage 2", "mixer", "IF buffer"]
    cols = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    temps = []
    for k, d in enumerate(dirs):
        data = read_wrdata(d / "start_en.txt")
        if data.shape[1] != 10:
            raise DatasheetError(f"{d / 'start_en.txt'}: expected 10 columns, got {data.shape[1]}")
        t = data[:, 0] * 1e6
        ls = "-" if k == 0 else "--"
        temp = parse_where(d.name)[1] or "27"
        temps.append(temp)
        edges = rising_edges(data[:, 0], data[:, 1], vdd / 2)
        for j in range(4):
            i = np.abs(data[:, 3 + 2 * j]) * 1e3
            for a in ax:
                a.plot(t, i, ls, color=cols[j], lw=1, label=f"{names[j]}, {temp} °C" if a is ax[0] else None)
        if not edges:
            raise DatasheetError(f"{d / 'start_en.txt'}: EN never rises")
        ax[1].axvline(edges[-1] * 1e6, color="0.4", ls=ls, lw=0.8)
        ts = dict(run.values.get("startup", [])).get(d.name.replace("_temp_", " temp="))
        if ts is None:
            raise DatasheetError(f"values.csv: no startup value at {d.name}")
        ax[1].axvline(edges[-1] * 1e6 + ts, color="k", ls=ls, lw=0.8)
    for a in ax:
        a.set_xlabel("time (µs)")
        a.grid(alpha=0.3)
    for a in ax:
        a.set_ylim(-0.5, 13.5)  # the supply's 1 ns step at t = 0 charges the nodes: its spike is cut
    ax[0].set_ylabel("block current (mA)")
    ax[0].legend(fontsize=6, ncol=4, loc="upper center")
    ax[1].set_xlim(3.95, 4.6)
    ax[1].set_title("second EN edge (grey) and t_start (black)", fontsize=8)
    fig.suptitle(f"Start-up from EN at tt (startup bench): EN high at 0.1 µs, low at 3 µs, high at 4 µs; "
                 f"{' and '.join(temps)} °C", fontsize=9)
    fig.tight_layout()
    return save(fig, out / "datasheet_startup.png"), temps


# ---------------------------------------------------------------------------------------------


def run_commit(commit):
    if commit is not None:
        return commit, False
    c = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "ip", "benches",
                            "cdflow", "signoff", "layout"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return c, bool(dirty)


def worst_text(run, row):
    r = shown_unit(run.by_name[row])
    vals = [(w, v) for w, v in run.values.get(row, []) if parse_where(w)[2] is None]
    if not vals:
        raise DatasheetError(f"values.csv has no value of row {row}")
    w = results.worst_of(r, vals)
    return f"{results.fmt(w[1])} {r.get('unit', '')} at worst ({pretty(w[0])}; limit {results.limit_text(r)})"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/ikamix"))
    ap.add_argument("--commit")
    ap.add_argument("--out", default=str(ROOT / "doc"))
    ap.add_argument("--records", default=str(ROOT / "build/records"))
    args = ap.parse_args(argv)

    limits = tomllib.loads((ROOT / "signoff/ikamix.limits.toml").read_text())
    corners = [c["name"] for c in limits["corner"]]
    vdd = {c["name"]: c["vdd"] for c in limits["corner"]}
    run = Run(args.run, corners)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, why = line.partition(" ")
            pending[key.strip()] = why.strip()
    commit, dirty = run_commit(args.commit)
    stamp = datetime.datetime.fromtimestamp((run.path / "report.json").stat().st_mtime, datetime.timezone.utc)
    drawn = results.core_drawn()
    try:
        shown = run.path.resolve().relative_to(ROOT)
    except ValueError:
        shown = run.path
    runline = (f"`signoff run signoff/ikamix.toml` at commit {commit}{' (with uncommitted changes)' if dirty else ''}, "
               f"{stamp:%Y-%m-%d %H:%M} UTC, verdict {run.report.get('verdict', '?')}")

    tab, missing = table(run, pending, drawn)
    missing.insert(0, "The LO drive range: every figure of this run was taken at 0 dBm available in total; "
                      "the range (−6 to +3 dBm at tt and slow_hot, every row held) is `make lo-range`'s, "
                      "outside this run (\"Driving the LO\" above).")
    plots = []
    name = plot_lna(run, out)
    plots += [f"![LNA S11, S21 and NF at the four corners]({name})", "",
              f"LNA S11 and S21 from 1 to 60 GHz (the band shaded) and NF from 24 to 28 GHz, at the four "
              f"corners; lna bench (extracted core with its coils) of the run: {runline}.", ""]
    name, have_model = plot_cg(run, out)
    plots += [f"![Conversion gain against RF frequency]({name})", "",
              "Conversion gain at RF 24, 26 and 28 GHz (IF 2, 4 and 6 GHz) at the four corners: rows "
              "conversion_gain (rx bench) and cg_band_low, cg_band_high (rxband bench)"
              + ("; crosses: the Verilog-A model (model bench)" if have_model else
                 "; the model's points are not in this run") + f". Run: {runline}.", ""]
    if not have_model:
        missing.append("The model's conversion gain at 24, 26 and 28 GHz is not in the conversion-gain plot "
                       "(the model bench is not in this run).")
    rec = read_records(Path(args.records))
    name = plot_pin(rec, out)
    extra = []
    if "cg_small_db" in rec[1]:
        extra.append(f"small-signal conversion gain {float(rec[1]['cg_small_db']):.2f} dB")
    if "source" in rec[1]:
        extra.append(rec[1]["source"].replace("generated by ", "written by `", 1).replace(" from ", "` from ", 1)
                     if rec[1]["source"].startswith("generated by ") else rec[1]["source"])
    extra += [f"{k} {v}" for k, v in rec[1].items()
              if k not in ("p1db_in_dbm", "iip3_dbm", "cg_small_db", "source")]
    extra = "; ".join(extra)
    plots += [f"![Verilog-A model: IF output and IM3 against input power]({name})", "",
              f"The Verilog-A model's IF output and third-order product against input power, input P1dB "
              f"{rec[1]['p1db_in_dbm']:.2f} dBm and IIP3 {rec[1]['iip3_dbm']:.2f} dBm marked: its input-power "
              f"sweep at 26 GHz, from model_pin.csv and model_pin.txt of `make records`"
              + (f" ({extra})" if extra else "") + ".", ""]
    name = plot_compression(rec, out)
    p1_model = rec[1]["p1db_in_dbm"]
    plots += [f"![Verilog-A model: conversion gain against input power]({name})", "",
              f"Conversion gain against RF input power at 26 GHz at tt on the Verilog-A model, input P1dB "
              f"{p1_model:.2f} dBm, from `make records` as above.", ""]
    p1db_text = (f"At 26 GHz and tt, the Verilog-A model's input P1dB is {p1_model:.1f} dBm (`make records`, "
                 f"see the curves below; not judged by a row, and not from this run). The transistors' P1dB is "
                 f"not given, because the rx bench's 1 ps step reads their compression too deep. Other corners "
                 f"were not run.")
    name, temps = plot_startup(run, out, vdd["tt"])
    plots += [f"![Start-up from EN at tt]({name})", "",
              f"The four block currents at tt, {' and '.join(temps)} °C, as EN rises at 0.1 µs, falls at "
              f"3 µs and rises again at 4 µs (the startup row times the second edge); startup bench of the "
              f"run: {runline}.", ""]
    need(LAYOUT_PNG)
    layout = [f"![The drawn LNA core]({LAYOUT_PNG.name})", "",
              "The LNA's active core (both cascode stages with their bias and MIM capacitors, no coils), "
              "drawn from the kit's device cells by layout/lna_core.py (`make layout-png`). Its DRC, LVS and "
              "extraction are judged by `signoff run signoff/lna_core.toml`, which also holds the LNA's own "
              "rows on its extraction with wire resistance (rc); every receiver figure above comes from its "
              "extracted netlist (C only)."]

    header = (f"<!-- Generated by tools/datasheet.py from tools/datasheet.md.in and the sign-off run "
              f"{shown} (commit {commit}); do not edit by hand: `make datasheet`. -->")
    corners_md = ["| corner | MOS | resistors, capacitors, HBTs | VCC | temperature |", "|---|---|---|---|---|"]
    for c in limits["corner"]:
        corners_md.append(f"| {c['name']} | {c['process']} | {c.get('hbt', 'typical')} | {c['vdd']:g} V | "
                          f"{c['temp']:g} °C |")
    runtext = (f"Generated by tools/datasheet.py (`make datasheet`) from the run {runline}, in {shown}. "
               f"Every figure, table cell and plot below comes from that run unless it names another. "
               f"\"from\" says where a figure comes from: \"extracted core\" is a transistor bench with the LNA "
               f"core's extracted layout (C only, with the coils and their lead inductors) and the other blocks "
               f"from their schematics; \"schematic\" the same with the core's schematic; \"model\" the "
               f"Verilog-A model; \"method\" a bench that holds no block.")
    tab_notes = ["", "min and max are over the four corners (and the temperatures a row names), or over the "
                 "mismatch samples at tt for the NAME_mismatch rows, each with where it was; typ is tt "
                 "without mismatch. Rows marked (no row) are figures the benches print that no limit judges. "
                 "\"status\" is the sign-off's verdict of the row (pending: it stands in signoff/pending)."]
    fill = {
        "@HEADER@": header,
        "@RUN@": runtext,
        "@CORNERS@": "\n".join(corners_md),
        "@TSTART@": worst_text(run, "startup"),
        "@TRAMP@": worst_text(run, "ramp_startup"),
        "@SHDN@": worst_text(run, "shutdown_current"),
        "@TABLE@": "\n".join(tab + tab_notes),
        "@P1DB@": p1db_text,
        "@PLOTS@": "\n".join(plots).rstrip(),
        "@LAYOUT@": "\n".join(layout),
        "@MISSING@": "\n".join(f"- {m}" for m in missing),
    }
    text = need(TEMPLATE).read_text()
    for k, v in fill.items():
        if k not in text:
            raise DatasheetError(f"{TEMPLATE}: no {k} to fill")
        text = text.replace(k, v)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DatasheetError(f"{TEMPLATE}: unfilled {', '.join(sorted(set(left)))}")
    (out / "datasheet.md").write_text(text)
    for m in missing:
        print(f"datasheet: {NOT_IN_RUN}: {m}")
    print(f"datasheet: wrote {out / 'datasheet.md'} from {shown} at commit {commit}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, FlowError, OSError, KeyError, json.JSONDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
