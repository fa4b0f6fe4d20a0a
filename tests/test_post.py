"""Bench posts on synthetic run folders."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from cdflow import FlowError
from cdflow.spice import hbt_terminals, read_raw
from cdflow.stability import mu
from cdflow.post import startup as startup_post
from cdflow.post.dc import bottom_vce


def run_post(module, folder, *args, env=None):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", module, "--dir", str(folder), *args],
                          cwd=ROOT, capture_output=True, text=True, env=e)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k.strip()] = float(v)
    return out


def write_sp(folder, f, s11, s21, s12, s22):
    cols = [f]
    for x in (s11, s21, s12, s22):
        cols += [x.real, x.imag, f]
    np.savetxt(folder / "lna_sp.txt", np.column_stack(cols[:-1]))


def test_lna_post_on_a_known_two_port(tmp_path):
    f = np.linspace(1e9, 150e9, 1491)
    s11 = np.full(f.shape, 0.1 + 0j)        # -20 dB
    s22 = np.full(f.shape, 0.2 + 0j)
    s21 = 5.0 * np.exp(-((f - 26e9) / 20e9) ** 2) + 0j
    # feedback peaking at 90 GHz: the least mu of the whole sweep, outside the 1-60 GHz figure
    s12 = 0.01 + 0.5 * np.exp(-((f - 90e9) / 5e9) ** 2) + 0j
    s21 += 3.0 * np.exp(-((f - 90e9) / 5e9) ** 2)
    write_sp(tmp_path, f, s11, s21, s12, s22)
    fn = np.linspace(24e9, 28e9, 41)
    k, t0 = 1.380649e-23, 290.0
    vn = np.sqrt(4 * k * t0 * 50 * 10 ** (3.0 / 10))  # NF = 3 dB
    np.savetxt(tmp_path / "lna_noise.txt", np.column_stack([fn, np.full(fn.shape, vn)]))
    r = run_post("cdflow.post.lna", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert fig["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-6)
    edge = 20 * np.log10(5.0 * np.exp(-(2e9 / 20e9) ** 2))
    assert fig["flat_db"] == pytest.approx(20 * np.log10(5.0) - edge, abs=1e-6)
    assert fig["nf_max_db"] == pytest.approx(3.0, abs=1e-9)
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    low = f <= 60e9 * (1 + 1e-9)
    assert fig["mu_min"] == pytest.approx(float(np.min(mu(s[low]))), rel=1e-5)
    assert fig["mu_min_150"] == pytest.approx(float(np.min(mu(s))), rel=1e-5)
    assert fig["mu_min_150_ghz"] == pytest.approx(90.0, abs=0.05)
    assert fig["mu_min_150"] < 1 < fig["mu_min"]


def test_lna_post_refuses_a_missing_noise_file(tmp_path):
    f = np.linspace(1e9, 150e9, 1491)
    z = np.zeros(f.shape, complex)
    write_sp(tmp_path, f, z, z + 1, z, z)
    r = run_post("cdflow.post.lna", tmp_path)
    assert r.returncode != 0
    assert "lna_noise.txt" in r.stderr and "no such file" in r.stderr
    assert "nf_max_db" not in r.stdout


def run_lna_post_on_sweep(tmp_path, f):
    z = np.zeros(f.shape, complex)
    write_sp(tmp_path, f, z, z + 1, z, z)
    np.savetxt(tmp_path / "lna_noise.txt", np.column_stack([np.linspace(24e9, 28e9, 5), np.ones(5)]))
    return run_post("cdflow.post.lna", tmp_path)


def test_lna_post_refuses_a_short_sweep(tmp_path):
    r = run_lna_post_on_sweep(tmp_path, np.linspace(20e9, 30e9, 101))
    assert r.returncode != 0 and "1 to 150 GHz" in r.stderr


def test_lna_post_refuses_a_sweep_that_stops_at_60_ghz(tmp_path):
    r = run_lna_post_on_sweep(tmp_path, np.linspace(1e9, 60e9, 591))
    assert r.returncode != 0 and "1 to 150 GHz" in r.stderr
    assert "mu_min" not in r.stdout


def test_lna_post_refuses_a_garbled_sweep(tmp_path):
    f = np.linspace(1e9, 150e9, 1491)
    z = np.zeros(f.shape, complex)
    write_sp(tmp_path, f, z, z + 1, z, z)
    lines = (tmp_path / "lna_sp.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace(" ", " nan ", 1)
    (tmp_path / "lna_sp.txt").write_text("\n".join(lines) + "\n")
    np.savetxt(tmp_path / "lna_noise.txt", np.column_stack([np.linspace(24e9, 28e9, 5), np.ones(5)]))
    r = run_post("cdflow.post.lna", tmp_path)
    assert r.returncode != 0 and "lna_sp.txt" in r.stderr
    assert "mu_min" not in r.stdout


def test_mu_of_a_passive_pad_is_above_one_and_of_an_active_mismatch_below():
    pad = np.array([[0.0, 0.5], [0.5, 0.0]], complex)      # matched 6 dB pad: mu = 1/0.25
    assert mu(pad) == pytest.approx(4.0)
    osc = np.array([[0.9, 0.3], [3.0, 0.9]], complex)      # gain with strong feedback
    assert mu(osc) < 1


def startup_record(folder, dead=False, slow=False):
    t = np.arange(0, 7e-6, 2e-9)
    en = np.where(((t > 100e-9) & (t < 3e-6)) | (t > 4e-6), 1.8, 0.0)
    cols = [t, en]
    for design in (4e-3, 5e-3, 5e-3, 8e-3):
        i = np.zeros_like(t)
        for edge, stop in ((100e-9, 3e-6), (4e-6, 7e-6)):
            tau = 300e-9 if slow else 50e-9
            on = (t >= edge) & (t < stop)
            i[on] = design * (1 - np.exp(-(t[on] - edge) / tau))
        if dead:
            i[:] = 1e-9
        cols += [t, i]
    np.savetxt(folder / "start_en.txt", np.column_stack(cols))
    t = np.arange(0, 15e-6, 5e-9)
    vcc = np.minimum(t / 10e-6, 1.0) * 1.8
    cols = [t, vcc]
    for design in (4e-3, 5e-3, 5e-3, 8e-3):
        i = design * np.clip((vcc - 0.9) / 0.9, 0, 1)
        if dead:
            i[:] = 1e-9
        cols += [t, i]
    np.savetxt(folder / "start_ramp.txt", np.column_stack(cols))


DESIGN = ["--design", "ic_lna1=4", "--design", "ic_lna2=5", "--design", "ic_mix=5", "--design", "ic_buf=8"]


def test_startup_post_times_a_live_core(tmp_path):
    startup_record(tmp_path)
    r = run_post("cdflow.post.startup", tmp_path, *DESIGN, env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    # 2 % of final after an exponential of 50 ns: 50 ns * ln(50) = 196 ns, from the EN mid-point
    assert 0.15 < fig["t_start_us"] < 0.25
    assert fig["t_ramp_us"] == pytest.approx(0.0)
    assert fig["ic_buf_ma"] == pytest.approx(8.0, rel=1e-3)


def test_startup_post_fails_a_dead_core_with_99(tmp_path):
    startup_record(tmp_path, dead=True)
    r = run_post("cdflow.post.startup", tmp_path, *DESIGN, env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["t_start_us"] == 99.0
    assert fig["t_ramp_us"] == 99.0


def test_startup_post_needs_the_corner_supply(tmp_path):
    startup_record(tmp_path)
    r = run_post("cdflow.post.startup", tmp_path, *DESIGN, env={"SIGNOFF_VDD": ""})
    assert r.returncode != 0 and "SIGNOFF_VDD" in r.stderr


def test_settle_time_rejects_a_current_far_from_design():
    t = np.linspace(0, 1e-6, 101)
    i = np.full_like(t, 5e-3)
    assert startup_post.settle_time(t, i, 0.0, 1e-6, 5e-3, 4e-3) == startup_post.NEVER  # +25 %
    assert startup_post.settle_time(t, i, 0.0, 1e-6, 5e-3, 4.5e-3) == 0.0


NETLIST = """
.subckt inner a b vss
XQ1 a b e1 vss npn13G2 Nx=2
XR1 e1 vss vss rppd w=1u l=1u
.ends inner
.subckt outer c d vss
Xi c d vss inner
XQ2 c n1
+ d vss npn13G2 Nx=1
.ends outer
"""


def test_hbt_terminals_flattens_the_hierarchy():
    top = "Xdut vcc in 0 outer\n"
    got = hbt_terminals([NETLIST, top])
    assert ("xdut.xi.xq1", "vcc", "xdut.xi.e1") in got
    assert ("xdut.xq2", "vcc", "in") in got


def test_raw_reader_refuses_a_truncated_file(tmp_path):
    p = tmp_path / "x.raw"
    p.write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                 "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
                 " 0\t0.0\n\t1.0\n 1\t1e-9\n\t1.1\n")
    with pytest.raises(FlowError, match="truncated"):
        read_raw(p)


def rx_record(path, amp_if, fif=4e9, lo=22e9, frf=26e9, t0=19.9e-9, t1=22e-9, currents=(4e-3, 5e-3, 5e-3, 8e-3)):
    t = np.arange(t0, t1 + 0.5e-12, 1e-12)
    v = amp_if * np.cos(2 * np.pi * fif * t) + 0.01 * np.cos(2 * np.pi * lo * t)
    cols = [t, v, t, np.full_like(t, -24e-3)]
    for i0 in currents:  # a DC value with the RF on top, as a coil carries it
        cols += [t, i0 + 1e-3 * np.cos(2 * np.pi * frf * t)]
    np.savetxt(path, np.column_stack(cols))


def test_rx_post_gives_the_known_conversion_gain(tmp_path):
    # -40 dBm in; IF of 0.2 V peak into 100 ohm is 0.2 mW = -6.99 dBm: 33.01 dB
    rx_record(tmp_path / "rx_tran.txt", 0.2)
    r = run_post("cdflow.post.rx", tmp_path, "--case", "cg_db:rx_tran.txt:26e9:-40", "--leak")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["cg_db"] == pytest.approx(40 + 10 * np.log10(0.2 ** 2 / 200 / 1e-3), abs=1e-3)
    assert fig["i_q_ma"] == pytest.approx(24.0, rel=1e-6)
    assert fig["ic_mix_ma"] == pytest.approx(5.0, rel=1e-3)   # the RF averages out over whole periods
    # the LO at 22 GHz sampled at 1 ps reads a little low through linear resampling
    assert fig["lo_leak_dbm"] == pytest.approx(10 * np.log10(0.01 ** 2 / 200 / 1e-3), abs=0.05)


def test_rx_post_refuses_a_record_with_missing_columns(tmp_path):
    t = np.arange(19.9e-9, 22e-9, 1e-12)
    np.savetxt(tmp_path / "rx_tran.txt", np.column_stack([t, np.cos(2 * np.pi * 4e9 * t)]))
    r = run_post("cdflow.post.rx", tmp_path, "--case", "cg_db:rx_tran.txt:26e9:-40")
    assert r.returncode != 0 and "12 columns" in r.stderr
    assert "cg_db" not in r.stdout


def rx2t_record(path, fi1, fi2, a_fund, a_im3, t0=9.9e-9, t1=20e-9):
    # the IF tones of equal amplitude and both third-order products, 0.5 ps steps as the bench
    t = np.arange(t0, t1 + 0.25e-12, 0.5e-12)
    v = a_fund * (np.cos(2 * np.pi * fi1 * t) + np.cos(2 * np.pi * fi2 * t))
    v += a_im3 * (np.cos(2 * np.pi * (2 * fi1 - fi2) * t) + np.cos(2 * np.pi * (2 * fi2 - fi1) * t))
    cols = [t, v, t, np.full_like(t, -24e-3)]
    for i0 in (4e-3, 5e-3, 5e-3, 8e-3):
        cols += [t, np.full_like(t, i0)]
    np.savetxt(path, np.column_stack(cols))


@pytest.mark.parametrize("tones", [(), ("--f1", "26.0e9", "--f2", "27.0e9")])
def test_rx2t_post_gives_the_known_iip3_at_both_spacings(tmp_path, tones):
    # default tones 26.0/26.2 GHz (IF 4.0/4.2 GHz), and the wide record's 26.0/27.0 GHz (IF 4.0/5.0)
    fi2 = 5.0e9 if tones else 4.2e9
    a_f, a_i = 0.05, 0.05 * 10 ** (-40 / 20)       # IM3 -40 dBc at -35 dBm: IIP3 = -15 dBm
    rx2t_record(tmp_path / "a.txt", 4.0e9, fi2, a_f, a_i)
    rx2t_record(tmp_path / "b.txt", 4.0e9, fi2, a_f, a_i * 10 ** (10 / 20))  # 5 dB up: IM3 10 dB up
    r = run_post("cdflow.post.rx2t", tmp_path, "--level", "m35:a.txt:-35", "--level", "m30:b.txt:-30",
                 "--tstart", "10e-9", *tones)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["iip3_m35_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert fig["iip3_m30_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert fig["iip3_spread_db"] == pytest.approx(0.0, abs=0.02)
    assert fig["ic_buf_ma"] == pytest.approx(8.0, rel=1e-6)



def test_dc_power_refuses_a_record_that_does_not_resolve_the_lo():
    # the dc bench's first form: steps of up to 5 ns over the LO window, the sine read at zero at
    # both ends; the mean over LO periods must refuse it rather than give the quiescent power
    from cdflow.post.dc import mean_over_periods
    period = 1 / 22e9
    t_coarse = np.array([0.0, 5.0987e-6, 5.103e-6])
    with pytest.raises(FlowError):
        mean_over_periods(t_coarse, np.ones(3), period, 22, max_step=period / 20)
    t_fine = np.arange(0, 22 * period + 1e-18, 0.5e-12)
    x = 1.0 + 0.1 * np.sin(2 * np.pi * 22e9 * t_fine)
    assert mean_over_periods(t_fine, x, period, 22, max_step=period / 20) == pytest.approx(1.0, abs=1e-4)


def run_lna_post_on_input(tmp_path, zin):
    f = np.linspace(1e9, 150e9, 1491)
    s11 = (zin(f) - 50) / (zin(f) + 50)
    z = np.zeros(f.shape, complex)
    write_sp(tmp_path, f, s11, z + 1, z + 1e-5, z + 0.1)
    np.savetxt(tmp_path / "lna_noise.txt", np.column_stack([np.linspace(24e9, 28e9, 5), np.ones(5)]))
    r = run_post("cdflow.post.lna", tmp_path)
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def test_lna_post_reads_a_series_rc_input(tmp_path):
    fig = run_lna_post_on_input(tmp_path, lambda f: 25.0 + 1 / (2j * np.pi * f * 1e-12))
    print("series R-C:", fig["min_re_zin_ohm"], fig["min_re_zin_ghz"])
    assert fig["min_re_zin_ohm"] == pytest.approx(25.0, abs=1e-6)


def test_lna_post_reads_a_negative_input_resistance_and_where(tmp_path):
    # -9.6 ohm at 2.8 GHz, rising on both sides, and a deeper dip at 30 GHz outside the band
    def zin(f):
        g = (f - 2.8e9) / 1e9
        return -9.6 + 3.0 * g ** 2 - 40 * np.exp(-((f - 30e9) / 1e9) ** 2) + 1j * (20 + f / 1e9)
    fig = run_lna_post_on_input(tmp_path, zin)
    print("negative input:", fig["min_re_zin_ohm"], fig["min_re_zin_ghz"])
    assert fig["min_re_zin_ohm"] == pytest.approx(-9.6, abs=1e-6)
    assert fig["min_re_zin_ghz"] == pytest.approx(2.8, abs=1e-6)


def test_lna_post_picks_the_lower_of_two_dips_in_either_order(tmp_path):
    for low, high, depth in ((2.0e9, 8.0e9, (-3.0, -1.0)), (2.0e9, 8.0e9, (-1.0, -3.0))):
        def zin(f):
            return (5 + depth[0] - depth[0] * np.minimum(1, ((f - low) / 0.5e9) ** 2)
                    + depth[1] - depth[1] * np.minimum(1, ((f - high) / 0.5e9) ** 2) + 10j)
        fig = run_lna_post_on_input(tmp_path, zin)
        where = 2.0 if depth[0] < depth[1] else 8.0
        assert fig["min_re_zin_ohm"] == pytest.approx(5 + min(depth), abs=1e-6)
        assert fig["min_re_zin_ghz"] == pytest.approx(where, abs=1e-6)


def test_lna_post_refuses_an_open_input(tmp_path):
    f = np.linspace(1e9, 150e9, 1491)
    z = np.zeros(f.shape, complex)
    write_sp(tmp_path, f, z + 1, z + 1, z, z)
    np.savetxt(tmp_path / "lna_noise.txt", np.column_stack([np.linspace(24e9, 28e9, 5), np.ones(5)]))
    r = run_post("cdflow.post.lna", tmp_path)
    assert r.returncode != 0 and "unbounded" in r.stderr
    assert "min_re_zin_ohm" not in r.stdout


DC_NETLIST = """Xdut vcc 0 core
.subckt core vcc vss
XQ2 vcc vcas m1 vss npn13G2 Nx=10
XQ1A m1 b1 e1a vss npn13G2 Nx=10
XQ1B m1 b1 e1b vss npn13G2 Nx=10
XQ4 vcc vcas m2 vss npn13G2 Nx=10
XQ3 m2 b3 e3 vss npn13G2 Nx=5
.ends core
"""

BOTTOM = ["--bottom", "Q1=xdut.m1", "--bottom", "Q3=xdut.m2"]


def dc_record(folder, volts):
    """A dc run folder: flat voltages, 20 mA from vcc, 1 ps steps over the last LO periods."""
    t = np.concatenate([[0.0, 90e-9, 1e-6], np.arange(5.1e-6, 5.103e-6, 1e-12)])
    names = ["time", "i(vcc)"] + [f"v({n})" for n in volts]
    cols = [t, np.full_like(t, -20e-3)] + [np.full_like(t, v) for v in volts.values()]
    lines = ["Title: dc", "Date: d", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {t.size}", "Variables:"]
    lines += [f"\t{k}\t{n}\tx" for k, n in enumerate(names)]
    lines.append("Values:")
    for k in range(t.size):
        lines.append(f" {k}\t{cols[0][k]:.12e}")
        lines += [f"\t{c[k]:.12e}" for c in cols[1:]]
    (folder / "dc.raw").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(DC_NETLIST)


def dc_volts(q1, q3):
    # Q1B's emitter sits 30 mV above Q1A's, so the group's least is Q1B
    return {"vcc": 1.8, "vcas": 1.3, "m1": q1 + 0.05, "e1a": 0.02, "e1b": 0.05,
            "m2": q3 + 0.07, "e3": 0.07, "b1": 0.9, "b3": 0.95}


def flat(volts):
    """Flattened names: vcc is the top level's, the rest the instance's."""
    return {n if n == "vcc" else f"xdut.{n}": v for n, v in volts.items()}


@pytest.mark.parametrize("q1, q3, device", [(0.38, 0.41, "Q1, xdut.xq1b"),
                                             (0.41, 0.38, "Q3, xdut.xq3")])
def test_dc_post_takes_the_least_bottom_vce(tmp_path, q1, q3, device):
    volts = dc_volts(q1, q3)
    dc_record(tmp_path, flat(volts))
    r = run_post("cdflow.post.dc", tmp_path, *BOTTOM, env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["vce_q1_v"] == pytest.approx(q1, abs=1e-6)
    assert fig["vce_q3_v"] == pytest.approx(q3, abs=1e-6)
    assert fig["vce_min_v"] == pytest.approx(0.38, abs=1e-6)
    # the cascodes, vcc to the lower of m1 and m2
    assert fig["vce_max_v"] == pytest.approx(1.8 - min(volts["m1"], volts["m2"]), abs=1e-6)
    assert f"vce_min_at: {device}" in r.stderr


def test_dc_post_refuses_a_bottom_device_it_cannot_find(tmp_path):
    dc_record(tmp_path, flat(dc_volts(0.38, 0.41)))
    r = run_post("cdflow.post.dc", tmp_path, *BOTTOM, "--bottom", "Gm=xdut.e",
                 env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode != 0 and "bottom device Gm" in r.stderr
    assert "vce_min_v" not in r.stdout


def test_dc_post_refuses_a_bottom_group_without_its_net(tmp_path):
    dc_record(tmp_path, flat(dc_volts(0.38, 0.41)))
    r = run_post("cdflow.post.dc", tmp_path, "--bottom", "Q1", env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode != 0 and "LABEL=NET" in r.stderr
    assert "vce_min_v" not in r.stdout


def test_dc_post_never_reads_a_voltage_from_a_current(tmp_path):
    # the record holds i(vcc) but not v(vcc), which the cascodes' collectors need
    volts = flat(dc_volts(0.38, 0.41))
    del volts["vcc"]
    dc_record(tmp_path, volts)
    r = run_post("cdflow.post.dc", tmp_path, *BOTTOM, env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode != 0 and "voltage of vcc" in r.stderr
    assert "vce_max_v" not in r.stdout


def test_bottom_vce_joins_the_pieces_of_an_rc_net():
    # "rc" extraction splits m1 into pieces: both devices still belong to Q1
    hbts = [("x.qa", "x.m1__1", "x.ea"), ("x.qb", "x.m1__2", "x.eb"), ("x.qc", "x.m10", "0")]
    volts = {"x.m1__1": 0.5, "x.m1__2": 0.48, "x.ea": 0.1, "x.eb": 0.12, "x.m10": 0.2, "0": 0.0}
    got = bottom_vce(hbts, volts.__getitem__, [("Q1", "x.m1")])
    assert got["Q1"][0] == pytest.approx(0.36) and got["Q1"][1:] == ("x.qb", 2)
