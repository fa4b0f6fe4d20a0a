"""Tuned-load sizing of a lossy tank."""

import numpy as np
import pytest

from cdflow import FlowError
from cdflow.tuned_load import size, tank_response, measure_f0_bw


def test_lossy_tank_hits_f0_and_bw():
    # a cascode output of 2 kohm || 40 fF, band 22-30 GHz, Q = 15 coil
    t = size(26e9, 8e9, rout=2000.0, cout=40e-15, cc=30e-15, qcoil=15.0, margin=1.0)
    assert t.ql == pytest.approx(26 / 8)
    assert t.qun == pytest.approx(2 * t.ql)
    f = np.linspace(10e9, 45e9, 35001)
    f0, bw = measure_f0_bw(f, tank_response(t, f, series_coil=False))
    assert f0 == pytest.approx(26e9, rel=1e-3)
    assert bw == pytest.approx(8e9, rel=1e-2)
    # with the coil as the series L-R of ip/coil.spice the same tank stays close
    f0s, bws = measure_f0_bw(f, tank_response(t, f, series_coil=True))
    assert f0s == pytest.approx(26e9, rel=1e-2)
    assert bws == pytest.approx(8e9, rel=5e-2)


def test_coil_loss_is_counted_in_qun():
    lossless = size(26e9, 8e9, 2000.0, 40e-15, cc=30e-15, qcoil=1e9, margin=1.0)
    lossy = size(26e9, 8e9, 2000.0, 40e-15, cc=30e-15, qcoil=15.0, margin=1.0)
    assert lossy.rcmax > lossless.rcmax  # the coil already loads the tank
    assert lossy.rcoil == pytest.approx(15 * 2 * np.pi * 26e9 * lossy.lc)


def test_rc_below_rcmax_widens_the_band():
    t = size(26e9, 8e9, 2000.0, 40e-15, cc=30e-15, margin=0.9)
    f = np.linspace(10e9, 45e9, 35001)
    _, bw = measure_f0_bw(f, tank_response(t, f, series_coil=False))
    assert bw > 8e9


def test_unreachable_band_refused():
    with pytest.raises(FlowError, match="cannot be reached"):
        size(26e9, 1e9, rout=200.0, cout=10e-15, qcoil=15.0)


def test_bad_numbers_refused():
    with pytest.raises(FlowError):
        size(26e9, -1, 2000.0, 40e-15)
    with pytest.raises(FlowError):
        size(26e9, 8e9, 2000.0, 0.0)
