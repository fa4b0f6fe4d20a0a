"""Flow driver and composite-device post."""

import math

import numpy as np
import pytest

from cdflow import FlowError
from cdflow import flow
from cdflow.composite import synthetic_network
from cdflow.post.composite import split_node
from conftest import ROOT
from test_post import figures, run_post

F = np.linspace(20e9, 32e9, 25)
NODE = dict(gm=46e-3, rin=124.0, cin=63e-15, rout=84.0, cout=95e-15)  # a stage-1-like tank node
RC = 131.0


def write_wrdata(path, f, *vectors):
    cols = []
    for x in vectors:
        cols += [f, x.real, x.imag]
    np.savetxt(path, np.column_stack(cols))


def write_run(folder, rc=RC, crc=0.7e-15):
    s = synthetic_network(F, **NODE).s
    write_wrdata(folder / "cas.txt", F, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    y = 1 / rc + 2j * np.pi * F * crc
    write_wrdata(folder / "rc.txt", F, (1 - 50 * y) / (1 + 50 * y))


def test_post_recovers_the_node_and_splits_off_rc(tmp_path):
    write_run(tmp_path)
    res = run_post("cdflow.post.composite", tmp_path, "--sp", "cas.txt", "--rc", "rc.txt")
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert got["gm_ms"] == pytest.approx(46.0, rel=1e-4)
    assert got["rout_ohm"] == pytest.approx(84.0, rel=1e-4)
    assert got["cout_ff"] == pytest.approx(95.0, rel=1e-4)
    assert got["rc_ohm"] == pytest.approx(RC, rel=1e-4)
    assert got["rest_r_ohm"] == pytest.approx(1 / (1 / 84.0 - 1 / RC), rel=1e-4)


def test_post_refuses_an_rc_larger_than_the_node_allows(tmp_path):
    write_run(tmp_path, rc=60.0)  # 60 ohm alone conducts more than the 84 ohm node
    res = run_post("cdflow.post.composite", tmp_path, "--sp", "cas.txt", "--rc", "rc.txt")
    assert res.returncode == 2 and "not positive" in res.stderr
    assert "rest_r_ohm" not in res.stdout


def test_post_refuses_a_missing_rc_file(tmp_path):
    write_run(tmp_path)
    res = run_post("cdflow.post.composite", tmp_path, "--sp", "cas.txt", "--rc", "absent.txt")
    assert res.returncode == 2 and "no such file" in res.stderr


def test_split_node_refuses_a_negative_rc():
    with pytest.raises(FlowError, match="RC conductance"):
        split_node(complex(0.01, 0.02), complex(-0.001, 0))


def test_tank_on_a_node_resonates_its_whole_capacitance():
    node = {"cout_ff": 95.0, "rout_ohm": 84.0, "rest_r_ohm": 238.0}
    t = flow.tank(28.7e9, 1.5, node)
    w0 = 2 * math.pi * 28.7e9
    assert t.lc == pytest.approx(1 / (w0 * w0 * 95e-15), rel=1e-12)
    f0, ql = flow.resonance(t.lc, node)
    assert f0 == pytest.approx(28.7e9, rel=1e-12)
    # QL of the node with the coil's parallel loss 15*w0*L
    assert ql == pytest.approx(w0 * 95e-15 / (1 / 84.0 + 1 / (15 * w0 * t.lc)), rel=1e-12)


@pytest.mark.parametrize("tok, value", [("328p", 328e-12), ("4.5u", 4.5e-6), ("1meg", 1e6),
                                        ("26e9", 26e9), ("2.0U", 2e-6)])
def test_spice_value(tok, value):
    assert flow.spice_value(tok) == pytest.approx(value, rel=1e-12)


def test_spice_value_refuses_words():
    with pytest.raises(FlowError):
        flow.spice_value("{l}")


def test_parse_sim_reads_the_figures_line():
    out = ("cas1 tt: ic_lna1_ma=3.9731, f0_ghz=26, cout_ff=95.695, rest_r_ohm=238.24\n"
           "Not a sign-off. Schematic of lna_core, coil; runs in build/x\n")
    figs = flow.parse_sim(out, "cas1")
    assert figs == {"ic_lna1_ma": 3.9731, "f0_ghz": 26.0, "cout_ff": 95.695, "rest_r_ohm": 238.24}
    assert flow.parse_sim(out, "cas2") == {}


def test_coils_and_geometry_read_from_a_netlist():
    src = ("XLB lb_in lb_base coil l=370p f0=26e9   ; Lb\n"
           "* XLX a b coil l=1n  (a comment)\n"
           "XRC1 lc1_c vcc vss rppd w=4.5u l=2.0u   ; RC1\n")
    assert flow.coils(src) == {"XLB": ("lb_in", "lb_base", pytest.approx(370e-12))}
    assert flow.rppd_geometry(src, "XRC1") == (pytest.approx(4.5e-6), pytest.approx(2e-6))


def test_the_decks_copies_agree_with_ip(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert flow.check_decks() == []


REF = {"cout_ff": 95.0, "rc_ohm": 131.0, "rest_r_ohm": 238.0, "rout_ohm": 1 / (1 / 131.0 + 1 / 238.0)}


def test_retune_of_an_unchanged_node_keeps_coil_and_rc():
    lc, rc = flow.retune(328e-12, REF, REF)
    assert lc == pytest.approx(328e-12, rel=1e-12)
    assert rc == pytest.approx(131.0, rel=1e-9)


def test_retuned_tank_gives_back_f0_and_ql():
    ext = {"cout_ff": 131.0, "rest_r_ohm": 248.0}
    lc, rc = flow.retune(328e-12, REF, ext)
    ext["rout_ohm"] = 1 / (1 / rc + 1 / ext["rest_r_ohm"])
    f_ref, ql_ref = flow.resonance(328e-12, REF)
    f_new, ql_new = flow.resonance(lc, ext)
    assert f_new == pytest.approx(f_ref, rel=1e-12)
    assert ql_new == pytest.approx(ql_ref, rel=1e-12)


def test_retune_refuses_a_node_that_loads_below_the_ql():
    with pytest.raises(FlowError, match="no RC holds it"):
        flow.retune(328e-12, REF, {"cout_ff": 95.0, "rest_r_ohm": 60.0})
