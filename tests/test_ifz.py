"""IF buffer input impedance post."""

import numpy as np
import pytest

from test_post import run_post, figures

F = np.logspace(8, 11, 301)


def resistance(f_min, depth, base=30.0):
    """A real part that dips to base - depth at f_min (a grid point), with a reactance beside it."""
    x = np.log10(F / f_min)
    return base - depth * np.exp(-(x / 0.2) ** 2) - 1j * 1e12 / F


def write_record(path, z, mode):
    """wrdata columns of v(inp) v(inn) i(vprp) i(vprn) for a unit drive of one mode."""
    ip = np.ones_like(F, dtype=complex)
    in_ = -ip if mode == "dm" else ip
    vp = z * ip
    vn = z * in_
    cols = []
    for v in (vp, vn, ip, in_):
        cols += [F, v.real, v.imag]
    np.savetxt(path, np.column_stack(cols))


def write_run(folder, dm, cm, float_dm, float_cm):
    write_record(folder / "ifz_dm.txt", dm, "dm")
    write_record(folder / "ifz_cm.txt", cm, "cm")
    write_record(folder / "ifz_float_dm.txt", float_dm, "dm")
    write_record(folder / "ifz_float_cm.txt", float_cm, "cm")


def grid(f):
    return F[np.argmin(np.abs(F - f))]


def test_known_minima(tmp_path):
    f_dm, f_cm = grid(24e9), grid(5e9)
    write_run(tmp_path, resistance(f_dm, 45.0), resistance(f_cm, 20.0),
              resistance(f_dm, 10.0), resistance(f_cm, 100.0))
    r = run_post("cdflow.post.ifz", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["re_min_dm_ohm"] == pytest.approx(-15.0, abs=1e-6)
    assert fig["re_min_dm_ghz"] == pytest.approx(f_dm / 1e9, rel=1e-5)
    assert fig["re_min_cm_ohm"] == pytest.approx(10.0, abs=1e-6)
    assert fig["re_min_ohm"] == pytest.approx(-15.0, abs=1e-6)
    assert fig["re_min_ghz"] == pytest.approx(f_dm / 1e9, rel=1e-5)
    assert fig["re_min_float_ohm"] == pytest.approx(-70.0, abs=1e-6)
    assert fig["re_min_float_ghz"] == pytest.approx(f_cm / 1e9, rel=1e-5)
    assert "common mode" in r.stdout


@pytest.mark.parametrize("dm_depth, cm_depth, worst", [(40.0, 60.0, -30.0), (60.0, 40.0, -30.0)])
def test_worst_mode_either_order(tmp_path, dm_depth, cm_depth, worst):
    f_dm, f_cm = grid(30e9), grid(3e9)
    z_dm, z_cm = resistance(f_dm, dm_depth), resistance(f_cm, cm_depth)
    write_run(tmp_path, z_dm, z_cm, z_dm, z_cm)
    r = run_post("cdflow.post.ifz", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["re_min_ohm"] == pytest.approx(worst, abs=1e-6)
    assert fig["re_min_float_ohm"] == pytest.approx(worst, abs=1e-6)
    f_worst = f_cm if cm_depth > dm_depth else f_dm
    assert fig["re_min_ghz"] == pytest.approx(f_worst / 1e9, rel=1e-5)


@pytest.mark.parametrize("datasheet, floating", [(5.0, 50.0), (50.0, 5.0)])
def test_loads_are_kept_apart(tmp_path, datasheet, floating):
    f0 = grid(10e9)
    quiet = resistance(f0, 0.0)
    write_run(tmp_path, resistance(f0, datasheet), quiet, quiet, resistance(f0, floating))
    r = run_post("cdflow.post.ifz", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["re_min_ohm"] == pytest.approx(30.0 - datasheet, abs=1e-6)
    assert fig["re_min_float_ohm"] == pytest.approx(30.0 - floating, abs=1e-6)


def test_missing_record_fails(tmp_path):
    z = resistance(grid(10e9), 10.0)
    write_run(tmp_path, z, z, z, z)
    (tmp_path / "ifz_float_cm.txt").unlink()
    r = run_post("cdflow.post.ifz", tmp_path)
    assert r.returncode != 0
    assert "re_min" not in r.stdout


@pytest.mark.parametrize("damage", ["nan", "columns", "short_sweep", "wrong_mode", "text"])
def test_garbled_record_fails(tmp_path, damage):
    z = resistance(grid(10e9), 10.0)
    write_run(tmp_path, z, z, z, z)
    path = tmp_path / "ifz_dm.txt"
    data = np.loadtxt(path)
    if damage == "nan":
        data[40, 1] = np.nan
    elif damage == "columns":
        data = data[:, :9]
    elif damage == "short_sweep":
        data = data[:250]
    elif damage == "wrong_mode":
        write_record(path, z, "cm")
        data = np.loadtxt(path)
    if damage == "text":
        path.write_text(path.read_text()[:5000] + "\nnot a number here\n")
    else:
        np.savetxt(path, data)
    r = run_post("cdflow.post.ifz", tmp_path)
    assert r.returncode != 0
    assert "re_min" not in r.stdout
