"""Writes tests/cases/datasheet_run/: a tiny sign-off run folder for the datasheet generator's test.

Generated files (committed beside this generator; run it again when signoff/ikamix.toml gains a
row: python3 tests/cases/make_datasheet_run.py).  It holds what tools/datasheet.py reads and no
more: report.json, spec/values.csv with every row that is no model row (each at its corners,
two mismatch samples a NAME_mismatch row), and a few records a corner: the lna bench's S-parameters
and noise (a few points), post.log of the lna and rx benches (the figures that are no row), and a
short start-up record at tt.  The model bench's rows are left out on purpose: the datasheet must
print them as "not in this run".  Every number is made up; none is a result of ikamix.
"""

import csv
import json
import shutil
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = HERE / "datasheet_run"


def rows():
    cfg = tomllib.loads((ROOT / "signoff/ikamix.toml").read_text())
    lim = tomllib.loads((ROOT / cfg["include"]).read_text())
    return lim["corner"], lim["spec"] + cfg.get("spec", [])


def value(r, k):
    """A value inside the row's limits, a little different at each place k."""
    if "min" in r and "max" in r:
        return (r["min"] + r["max"]) / 2 + 0.01 * k * (r["max"] - r["min"])
    if "min" in r:
        return r["min"] + 1 + 0.1 * k
    return r["max"] - 0.5 - 0.05 * k


def places(r, corners):
    temps = r.get("at", {}).get("temp", [None])
    if "samples" in r:
        return [f"tt{'' if t is None else f' temp={t}'} sample {s}" for t in temps for s in (1, 2)]
    cs = r.get("corners", corners)
    return [f"{c}{'' if t is None else f' temp={t}'}" for c in cs for t in temps]


def lna_records(d, k):
    f = np.array([1, 4, 8, 12, 16, 18, 20, 22, 24, 25, 26, 27, 28, 30, 35, 40, 50, 60]) * 1e9
    s11 = 0.2 + 0.6 * np.abs(f - 26e9) / 34e9 + 0.01 * k
    s21 = 5.0 * np.exp(-((f - 26e9) / 8e9) ** 2) + 0.05
    s12 = 0.01 * np.ones_like(f)
    s22 = 0.1 * np.ones_like(f)
    cols = []
    for x in (s11, s21 * (1 - 0.02 * k), s12, s22):
        cols += [f, x, 0 * f]
    np.savetxt(d / "lna_sp.txt", np.column_stack(cols), fmt="%.5g")
    fn = np.linspace(24e9, 28e9, 5)
    np.savetxt(d / "lna_noise.txt", np.column_stack([fn, 1.2e-9 * (1 + 0.03 * k) * np.ones_like(fn)]),
               fmt="%.5g")
    (d / "post.log").write_text(f"gain_db = {14 - 0.2 * k:g}\nimage_rej_db = {5 - 0.3 * k:g}\n")


def startup_record(d):
    t = np.concatenate([np.linspace(0, 0.1e-6, 3), np.linspace(0.11e-6, 3e-6, 12),
                        np.linspace(3.01e-6, 4e-6, 4), np.linspace(4.01e-6, 7e-6, 14)])
    en = np.where(((t > 0.105e-6) & (t < 3.005e-6)) | (t > 4.005e-6), 1.8, 0.0)
    cols = [t, en]
    for ma in (4, 5, 5, 8):
        on = ((t > 0.2e-6) & (t < 3.005e-6)) | (t > 4.2e-6)
        cols += [t, np.where(on, ma * 1e-3, 0.0)]
    np.savetxt(d / "start_en.txt", np.column_stack(cols), fmt="%.5g")


def main():
    corners, specs = rows()
    names = [c["name"] for c in corners]
    if OUT.exists():
        shutil.rmtree(OUT)
    (OUT / "spec").mkdir(parents=True)
    items = []
    with open(OUT / "spec" / "values.csv", "w", newline="") as fh:
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for r in specs:
            if r["figure"].startswith("model."):
                items.append({"name": r["name"], "status": "fail"})
                continue
            for k, where in enumerate(places(r, names)):
                w.writerow([r["name"], where, f"{value(r, k):.6g}", r.get("unit", ""), "extracted"])
            items.append({"name": r["name"], "status": "pass"})
    (OUT / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}},
                                                indent=1) + "\n")
    for k, c in enumerate(names):
        d = OUT / "spec" / "lna" / c
        d.mkdir(parents=True)
        lna_records(d, k)
        d = OUT / "spec" / "rx" / c
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"cg_db = 18\nlo_leak_dbm = {-40 + k:g}\n")
    d = OUT / "spec" / "startup" / "tt_temp_0"
    d.mkdir(parents=True)
    startup_record(d)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
