"""Composite-device model from a known two-port."""

import numpy as np
import pytest

from conftest import CASES
from cdflow import FlowError
from cdflow.composite import extract
from cdflow.touchstone import read_touchstone
import make_cases_path  # noqa: F401  (puts tests/cases on the path)
import make_cases


def test_known_model_recovered_within_0p1_percent():
    ntwk = read_touchstone(CASES / "composite_known.s2p")
    m = extract(ntwk, 26e9)
    k = make_cases.KNOWN
    for name, got in (("gm", m.gm), ("rin", m.rin), ("cin", m.cin), ("rout", m.rout), ("cout", m.cout)):
        assert got == pytest.approx(k[name], rel=1e-3), name
    assert m.y12_over_y21 < 1e-9


def test_between_grid_points_interpolates_and_stays_close():
    ntwk = read_touchstone(CASES / "composite_known.s2p")
    m = extract(ntwk, 26.5e9)
    assert m.gm == pytest.approx(make_cases.KNOWN["gm"], rel=1e-3)
    assert m.rin == pytest.approx(make_cases.KNOWN["rin"], rel=2e-2)


def test_case_file_is_what_the_generator_writes(tmp_path):
    ntwk = make_cases.network()
    ntwk.write_touchstone(str(tmp_path / "x"), form="ri")
    a = read_touchstone(tmp_path / "x.s2p")
    b = read_touchstone(CASES / "composite_known.s2p")
    assert np.allclose(a.s, b.s, rtol=1e-12, atol=1e-14)


@pytest.mark.parametrize("name, words", [
    ("garbled_truncated.s2p", "truncated"),
    ("garbled_nan.s2p", "NaN"),
    ("garbled_unordered.s2p", "increasing order"),
    ("garbled_oneport.s1p", "2-port"),
])
def test_garbled_touchstone_refused_by_name(name, words):
    with pytest.raises(FlowError) as exc:
        read_touchstone(CASES / name)
    assert words in str(exc.value)


def test_missing_file_refused():
    with pytest.raises(FlowError, match="no such file"):
        read_touchstone(CASES / "absent.s2p")


def test_f0_outside_data_refused():
    ntwk = read_touchstone(CASES / "composite_known.s2p")
    with pytest.raises(FlowError, match="outside"):
        extract(ntwk, 40e9)


def test_cli_prints_the_model(capsys):
    from cdflow.__main__ import main
    assert main(["composite", str(CASES / "composite_known.s2p"), "--f0", "26e9"]) == 0
    out = capsys.readouterr().out
    assert "gm_ms = 120" in out and "cout_ff = 32" in out


def test_cli_refuses_garbled_with_exit_2(capsys):
    from cdflow.__main__ import main
    assert main(["composite", str(CASES / "garbled_nan.s2p")]) == 2
    assert "NaN" in capsys.readouterr().err
