"""Spectra by a windowless DFT over whole common periods."""

import math

import numpy as np
import pytest

from conftest import CASES
from cdflow import FlowError
from cdflow.twotone import tone_amplitudes, dbm, iip3_dbm, common_period, check_on_bin
import make_cases_path  # noqa: F401
import make_cases

TT = make_cases.TT


def load(name):
    d = np.loadtxt(CASES / name)
    return d[:, 0], d[:, 1]


def test_record_length_is_no_power_of_two():
    t, _ = load("twotone_known.txt")
    assert t.size & (t.size - 1) != 0


def test_known_im3_gives_known_iip3_within_0p1_db():
    t, x = load("twotone_known.txt")
    f1, f2 = TT["f1"], TT["f2"]
    a = tone_amplitudes(t, x, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    assert a[0] == pytest.approx(TT["a_fund"], rel=2e-3)
    pf = dbm(min(a[:2]), 100)
    pim = dbm(max(a[2:]), 100)
    expect = TT["pin_dbm"] + 20 * math.log10(TT["a_fund"] / TT["a_im3"]) / 2
    assert iip3_dbm(TT["pin_dbm"], pf, pim) == pytest.approx(expect, abs=0.1)


def test_whole_periods_are_used_not_the_whole_record():
    # the record is 10.13 ns; two common periods (10 ns) are used, so the
    # stray 0.13 ns does not leak: the LO leak reads its true size
    t, x = load("twotone_known.txt")
    a = tone_amplitudes(t, x, [22e9])
    assert a[0] == pytest.approx(0.02, rel=5e-3)


def test_record_shorter_than_a_common_period_refused():
    t, x = load("twotone_short.txt")
    with pytest.raises(FlowError, match="shorter than one common period"):
        tone_amplitudes(t, x, [TT["f1"], TT["f2"]])


def test_tone_off_the_grid_refused():
    t, x = load("twotone_known.txt")
    with pytest.raises(FlowError, match="grid"):
        tone_amplitudes(t, x, [4.0e9, 4.25e9])


def test_tone_off_bin_refused():
    with pytest.raises(FlowError, match="off-bin"):
        check_on_bin([4.0e9, 4.2e9], 2.6e-9)


def test_nan_in_record_refused():
    t, x = load("twotone_known.txt")
    x = x.copy()
    x[-100] = np.nan
    with pytest.raises(FlowError, match="NaN"):
        tone_amplitudes(t, x, [TT["f1"], TT["f2"]])


def test_unordered_times_refused():
    t, x = load("twotone_known.txt")
    t = t.copy()
    t[-50], t[-49] = t[-49], t[-50]
    with pytest.raises(FlowError, match="increasing"):
        tone_amplitudes(t, x, [TT["f1"], TT["f2"]])


def test_common_period_of_the_benches():
    assert common_period([26e9, 22e9, 4e9]) == pytest.approx(0.5e-9)
    assert common_period([26.0e9, 26.2e9, 22e9]) == pytest.approx(5e-9)
