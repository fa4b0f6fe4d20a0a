"""Friis cascade against a hand-worked example."""

import math

import pytest

from cdflow import FlowError
from cdflow.budget import Stage, cascade, sfdr_db, parse_stage


def test_three_stage_friis_by_hand():
    # LNA 14 dB / 3 dB / -6 dBm; mixer+buffer 2 dB / 14 dB / +2 dBm; IF amp 10 dB / 10 dB / +15 dBm
    st = [Stage("lna", 14, 3, -6), Stage("mix", 2, 14, 2), Stage("if", 10, 10, 15)]
    g, nf, iip3 = cascade(st)
    # by hand: G = 10^(2.6) = 398.1 -> 26 dB
    assert g == pytest.approx(26.0)
    # F = 1.9953 + (25.119 - 1)/25.119 + (10 - 1)/(25.119*1.5849) = 1.9953 + 0.96019 + 0.22607 = 3.18155
    assert 10 ** (nf / 10) == pytest.approx(3.18155, rel=1e-4)
    # 1/IIP3 = 1/0.25119 + 25.119/1.5849 + 39.811/31.623 = 3.98107 + 15.8489 + 1.25893 = 21.0889 mW^-1
    assert iip3 == pytest.approx(-10 * math.log10(21.0889), abs=1e-3)


def test_architecture_cascade_check():
    # the budgets: 1/IIP3 = 1/0.25 + 25.1/1.58 + 56/45 mW -> -13.2 dBm
    st = [Stage("lna", 10 * math.log10(25.1), 3.5, 10 * math.log10(0.25)),
          Stage("mix", 10 * math.log10(56 / 25.1), 14, 10 * math.log10(1.58)),
          Stage("buf", 0, 0, 10 * math.log10(45))]
    _, _, iip3 = cascade(st)
    assert iip3 == pytest.approx(-13.2, abs=0.05)


def test_sfdr():
    # SFDR = 2/3 (IIP3 - (-174 + 10 log10(B) + NF))
    assert sfdr_db(-13.2, 5.0, 2e9) == pytest.approx(2 / 3 * (-13.2 + 174 - 93.0103 - 5.0), abs=1e-3)


def test_bad_stage_refused():
    with pytest.raises(FlowError):
        parse_stage("lna:14:3")
    with pytest.raises(FlowError):
        cascade([])
    with pytest.raises(FlowError):
        cascade([Stage("x", 10, -1)])
