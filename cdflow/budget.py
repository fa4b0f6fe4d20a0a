"""Cascade budget."""

from dataclasses import dataclass
import math

from . import FlowError


@dataclass
class Stage:
    name: str
    gain_db: float
    nf_db: float = 0.0
    iip3_dbm: float = math.inf


def _db(x):
    return 10 * math.log10(x)


def cascade(stages):
    """Return (gain_db, nf_db, iip3_dbm) of the stages in order, by Friis.

        G      = G1 * G2 * ...                           (power gains)
        F      = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...
        1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3 + ...  (powers in mW)
    """
    if not stages:
        raise FlowError("a cascade needs at least one stage")
    g = 1.0
    f = None
    inv_iip3 = 0.0
    for st in stages:
        for k in ("gain_db", "nf_db", "iip3_dbm"):
            v = getattr(st, k)
            if v != v:
                raise FlowError(f"stage {st.name}: {k} is NaN")
        if st.nf_db < 0:
            raise FlowError(f"stage {st.name}: a noise figure below 0 dB is impossible")
        fi = 10 ** (st.nf_db / 10)
        f = fi if f is None else f + (fi - 1) / g
        if math.isfinite(st.iip3_dbm):
            inv_iip3 += g / 10 ** (st.iip3_dbm / 10)
        g *= 10 ** (st.gain_db / 10)
    iip3 = math.inf if inv_iip3 == 0 else -_db(inv_iip3)
    return _db(g), _db(f), iip3


def sfdr_db(iip3_dbm, nf_db, bandwidth_hz):
    """SFDR = (2/3) (IIP3 - Nfloor), Nfloor = -174 dBm/Hz + 10 log10(B) + NF."""
    if bandwidth_hz <= 0:
        raise FlowError("the bandwidth must be positive")
    floor = -174 + _db(bandwidth_hz) + nf_db
    return 2.0 / 3.0 * (iip3_dbm - floor)


def parse_stage(text):
    """'name:gain_db:nf_db:iip3_dbm' (iip3 may be 'inf')."""
    parts = text.split(":")
    if len(parts) != 4:
        raise FlowError(f"stage {text!r}: expected name:gain_db:nf_db:iip3_dbm")
    try:
        return Stage(parts[0], float(parts[1]), float(parts[2]), float(parts[3]))
    except ValueError:
        raise FlowError(f"stage {text!r}: a number could not be read") from None
