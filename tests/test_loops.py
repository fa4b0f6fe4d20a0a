"""Loop-gain bench probes and double injection."""

import numpy as np
import pytest

from conftest import CASES
from cdflow import FlowError
from cdflow import loops

BIAS, VCAS = loops.BREAKS


def lines_of(name):
    path = CASES / name
    return loops.logical_lines(path.read_text(), path.parent)


def line_of(lines, name):
    hits = [line for line in lines if line.split()[0] == name]
    assert len(hits) == 1
    return hits[0]


# ---------------------------------------------------------------------------------------------
# probe insertion

def test_c_netlist_gets_both_probes():
    lines = lines_of("loops_c.spice")
    lines, piece, new = loops.split_terminal(lines, BIAS)
    assert (piece, new) == ("gc", "gc_probe")
    assert line_of(lines, "X0").split()[:5] == ["X0", "x", "gc_probe", "vcc", "vcc"]
    assert line_of(lines, "X1").split()[:3] == ["X1", "gc", "gc"]
    lines, piece, new = loops.split_terminal(lines, VCAS)
    assert (piece, new) == ("wcas", "wcas_probe")
    assert line_of(lines, "XQS").split()[:5] == ["XQS", "vcas1", "wcas_probe", "vss", "vss"]
    assert line_of(lines, "XQM").split()[1] == "wcas"


def test_continued_line_is_read_whole():
    lines = lines_of("loops_c.spice")
    assert line_of(lines, "X10").endswith("pre_layout=0")


def test_rc_netlist_splits_the_device_piece():
    lines = lines_of("loops_rc.spice")
    lines, piece, new = loops.split_terminal(lines, BIAS)
    assert (piece, new) == ("gc__3", "gc_probe")
    assert line_of(lines, "X0").split()[1:3] == ["x__2", "gc_probe"]
    lines, piece, new = loops.split_terminal(lines, VCAS)
    assert (piece, new) == ("wcas__2", "wcas_probe")
    assert line_of(lines, "XQS").split()[1:3] == ["vcas1__label13xt4", "wcas_probe"]
    assert line_of(lines, "Rw168").split()[1] == "wcas__2"


def test_no_match_is_refused():
    lines = [line.replace("XQS vcas1 wcas", "XQS vcas1 wbad") for line in lines_of("loops_c.spice")]
    with pytest.raises(FlowError, match="no npn13g2"):
        loops.split_terminal(lines, VCAS)


def test_two_matches_are_refused():
    lines = lines_of("loops_rc.spice")
    k = lines.index(line_of(lines, "XQS"))
    lines.insert(k + 1, "XQS2 vcas1__label13xt9 wcas__label23xt0 vss vss npn13g2 nx=1")
    with pytest.raises(FlowError, match="2 devices"):
        loops.split_terminal(lines, VCAS)


@pytest.mark.parametrize("damage, message", [
    (lambda t: t.replace(".ends lna_core", ""), "no .ends"),
    (lambda t: t.replace("XQS vcas1 wcas vss vss npn13g2", "XQS vcas1 wcas npn13g2"), "2 nodes"),
    (lambda t: t.replace(".subckt bias", ".subckt bias_old"), "no .subckt bias"),
    (lambda t: "+ l=1u\n" + t, "continuation"),
])
def test_garbled_netlist_fails(tmp_path, damage, message):
    path = tmp_path / "garbled.spice"
    path.write_text(damage((CASES / "loops_c.spice").read_text()))
    with pytest.raises(FlowError, match=message):
        lines = loops.logical_lines(path.read_text(), tmp_path)
        for brk in loops.BREAKS:
            lines, _, _ = loops.split_terminal(lines, brk)


def test_missing_include_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        loops.logical_lines(".include nowhere.spice\n", tmp_path)


def test_stem_drops_piece_suffix():
    assert loops.stem("wcas__label23xt0") == "wcas"
    assert loops.stem("WCAS__2") == "wcas"
    assert loops.stem("wcas") == "wcas"


# ---------------------------------------------------------------------------------------------
# loop gain and margins

F = np.logspace(3, 11, 401)

# One pole and a delay: T = A0 / (1 + jf/fp) * exp(-j 2 pi f tau), A0 = 1000, fp = 1 MHz,
# tau = 100 ps.  Worked by hand:
#   unity gain where 1 + (f/fp)^2 = 1e6: f = 0.9999995 GHz;
#   phase there -atan(999.9995) - 360 * 1e9 * 100e-12 = -89.943 - 36.000 = -125.943 deg: PM 54.06 deg;
#   180 deg where atan(f/fp) + 36 deg/GHz * f = 180: f = 2.5006 GHz, |T| = 1000/2500.6 = 0.3999:
#   GM 7.96 dB.
A0, FP, TAU = 1000.0, 1e6, 100e-12
PM_HAND, UGF_HAND, GM_HAND = 54.06, 0.9999995e9, 7.96


def one_pole_delay(f):
    return A0 / (1 + 1j * f / FP) * np.exp(-2j * np.pi * f * TAU)


def probe_runs(t, ratio):
    """Probe records of a loop of gain t broken where Zout/Zin = ratio: the forward gain is
    A = t (1 + ratio), so Tv = A + ratio and Ti = (A + 1)/ratio."""
    a = t * (1 + ratio)
    tv, ti = a + ratio, (a + 1) / ratio
    vb = 1 / (1 + tv)
    va = vb - 1
    ix = 1 / (1 + ti)
    v_run = (va, vb, np.zeros_like(va))
    i_run = (ix * 1e3, ix * 1e3, -ix)
    return v_run, i_run


@pytest.mark.parametrize("ratio", [0.0 + 0.0j, 0.3 + 0.0j, 2.0 - 1.5j])
def test_one_pole_delay_margins(ratio):
    t = one_pole_delay(F)
    r = np.full(F.shape, ratio) if ratio != 0 else np.full(F.shape, 1e-9 + 0j)
    v_run, i_run = probe_runs(t, r)
    loops.check_broken(v_run, i_run)
    back = loops.loop_gain(*loops.injection_ratios(v_run, i_run))
    m = loops.margins(F, back)
    assert m["pm_deg"] == pytest.approx(PM_HAND, abs=1.0)
    assert m["ugf_hz"] == pytest.approx(UGF_HAND, rel=0.01)
    assert m["gm_db"] == pytest.approx(GM_HAND, abs=0.1)
    assert not m["gm_at_sweep_end"]


def test_frequency_dependent_ratio():
    t = one_pole_delay(F)
    v_run, i_run = probe_runs(t, 0.5 + 1j * F / 1e9)
    m = loops.margins(F, loops.loop_gain(*loops.injection_ratios(v_run, i_run)))
    assert m["pm_deg"] == pytest.approx(PM_HAND, abs=1.0)


def test_double_injection_recovers_the_loop_gain():
    """With a load of finite impedance Tv alone is not the loop gain; the double injection is."""
    t = one_pole_delay(F)
    v_run, i_run = probe_runs(t, np.full(F.shape, 2.0 - 1.5j))
    tv, ti = loops.injection_ratios(v_run, i_run)
    assert np.allclose(loops.loop_gain(tv, ti), t, rtol=1e-9, atol=0)
    k = np.argmin(np.abs(F - UGF_HAND))
    assert abs(tv[k] - t[k]) > 0.5 * abs(t[k])


def test_positive_feedback_fails():
    with pytest.raises(FlowError, match="positive"):
        loops.margins(F, -one_pole_delay(F))


def test_crossing_past_180_reads_negative():
    """Three coincident poles at 1 MHz and a gain of 100 cross unity past -180 degrees."""
    t = 100.0 / (1 + 1j * F / 1e6) ** 3
    f_c = 1e6 * np.sqrt(100 ** (2 / 3) - 1)
    by_hand = 180 - 3 * np.degrees(np.arctan(f_c / 1e6))
    m = loops.margins(F, t)
    assert by_hand < -20
    assert m["pm_deg"] == pytest.approx(by_hand, abs=1.0)


def shaped_loop(phase_low, phase_high):
    """|T| crosses unity near 10 MHz (down), 200 MHz (up) and 1 GHz (down); the phase sits at
    phase_low around the first crossing and at phase_high around the other two."""
    x = np.log10(F)
    db = np.interp(x, [3, 6, 7, 8, 8.5, 9, 11], [40, 20, 0, -20, 10, 0, -60])
    phase = np.interp(x, [3, 6, 7.5, 8.2, 11], [0, phase_low, phase_low, phase_high, phase_high])
    return 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("low, high", [(-120.0, -60.0), (-60.0, -120.0)])
def test_worse_of_unity_crossings_either_order(low, high):
    m = loops.margins(F, shaped_loop(low, high))
    assert m["pm_deg"] == pytest.approx(60.0, abs=0.5)
    if low < high:
        assert m["ugf_hz"] == pytest.approx(1e7, rel=0.05)
    else:
        assert 1e8 < m["ugf_hz"] < 2e9


def test_no_phase_crossing_uses_sweep_end():
    t = 100.0 / (1 + 1j * F / 1e6)
    m = loops.margins(F, t)
    assert m["gm_at_sweep_end"]
    assert m["gm_db"] == pytest.approx(-20 * np.log10(abs(t[-1])), abs=1e-9)
    assert m["pm_deg"] == pytest.approx(90.0, abs=1.0)


def test_no_unity_crossing_fails():
    with pytest.raises(FlowError, match="no phase margin"):
        loops.margins(F, 0.5 / (1 + 1j * F / 1e6))


def test_probe_outside_the_loop_fails():
    t = one_pole_delay(F)
    v_run, i_run = probe_runs(t, np.full(F.shape, 0.3 + 0j))
    dead = (np.zeros_like(F, dtype=complex), np.ones_like(F, dtype=complex), v_run[2])
    with pytest.raises(FlowError, match="not in the loop"):
        loops.check_broken(dead, i_run)


# ---------------------------------------------------------------------------------------------
# records

def write_probe(path, f, run):
    cols = []
    for v in run:
        cols += [f, v.real, v.imag]
    np.savetxt(path, np.column_stack(cols))


def test_measure_from_records(tmp_path):
    t = one_pole_delay(F)
    v_run, i_run = probe_runs(t, np.full(F.shape, 0.3 + 0j))
    write_probe(tmp_path / "loops_bias_v.txt", F, v_run)
    write_probe(tmp_path / "loops_bias_i.txt", F, i_run)
    m = loops.measure(tmp_path, "bias")
    assert m["pm_deg"] == pytest.approx(PM_HAND, abs=1.0)
    assert m["t0_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "columns"])
def test_bad_record_fails(tmp_path, damage):
    t = one_pole_delay(F)
    v_run, i_run = probe_runs(t, np.full(F.shape, 0.3 + 0j))
    write_probe(tmp_path / "loops_bias_v.txt", F, v_run)
    write_probe(tmp_path / "loops_bias_i.txt", F, i_run)
    path = tmp_path / "loops_bias_i.txt"
    data = np.loadtxt(path)
    if damage == "missing":
        path.unlink()
    else:
        if damage == "nan":
            data[10, 4] = np.nan
        elif damage == "short":
            data = data[:300]
        elif damage == "columns":
            data = data[:, :6]
        np.savetxt(path, data)
    with pytest.raises(FlowError):
        loops.measure(tmp_path, "bias")
