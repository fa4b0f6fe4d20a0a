"""Spectra of transient records and two-tone IIP3."""

from fractions import Fraction
import math

import numpy as np

from . import FlowError

GRID_HZ = 1e8  # every tone of the benches lies on a 0.1 GHz grid


def common_period(freqs, grid=GRID_HZ):
    """The shortest time that holds a whole number of periods of every tone."""
    ks = []
    for f in freqs:
        if not (f > 0 and math.isfinite(f)):
            raise FlowError(f"tone frequency {f!r} is not a positive number")
        k = f / grid
        if abs(k - round(k)) > 1e-6:
            raise FlowError(f"tone {f:g} Hz is not on the {grid:g} Hz grid")
        ks.append(int(round(k)))
    g = 0
    for k in ks:
        g = math.gcd(g, k)
    return 1.0 / (g * grid)


def uniform(t, x, n):
    """Resample (t, x) to n uniform points over [t[0], t[-1]) by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise FlowError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise FlowError("the record holds NaN or infinite values")
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise FlowError("record times are not strictly increasing")
    tu = t[0] + (t[-1] - t[0]) * np.arange(n) / n
    return tu, np.interp(tu, t, x)


def tone_amplitudes(t, x, freqs, tstart=None, points_per_period=None):
    """Peak amplitudes of the tones `freqs` in the record (t, x).

    A numpy DFT with no window over the longest whole number of common periods that
    ends at the last sample (and starts no earlier than tstart), resampled to a
    uniform grid. Each tone must land on an integer bin of it. ngspice's own fft is
    not used, because it pads and windows, which reads tones low.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.size != x.size:
        raise FlowError("time and signal must be vectors of one length")
    if tstart is not None:
        keep = t >= tstart - 1e-18
        t, x = t[keep], x[keep]
    if t.size < 2:
        raise FlowError("the record is empty")
    tc = common_period(freqs)
    span = t[-1] - t[0]
    ncycles = int(math.floor(span / tc * (1 + 1e-9)))
    if ncycles < 1:
        raise FlowError(
            f"the record ({span * 1e9:.4g} ns) is shorter than one common period "
            f"({tc * 1e9:.4g} ns) of the tones")
    length = ncycles * tc
    fmax = max(freqs)
    if points_per_period is None:
        points_per_period = 64
    # at least 64 points a period of the highest tone, and no coarser than the
    # record's own median step, so that LO harmonics do not alias onto a tone
    n = int(math.ceil(length * fmax * points_per_period))
    steps = np.diff(t[t >= t[-1] - length - 1e-18])
    if steps.size:
        n = max(n, int(math.ceil(length / np.median(steps))))
    t0 = t[-1] - length
    # drop samples before t0 but keep one on each side for the interpolation
    k0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    tt, xx = t[k0:], x[k0:]
    tu = t0 + length * np.arange(n) / n
    if not (np.all(np.diff(tt) > 0)):
        raise FlowError("record times are not strictly increasing")
    if not (np.all(np.isfinite(tt)) and np.all(np.isfinite(xx))):
        raise FlowError("the record holds NaN or infinite values")
    xu = np.interp(tu, tt, xx)
    spec = np.fft.rfft(xu) / n
    out = []
    for f in freqs:
        b = f * length
        if abs(b - round(b)) > 1e-6 * max(1.0, b):
            raise FlowError(f"tone {f:g} Hz falls off-bin ({b:.6g}) in a {length * 1e9:.6g} ns record")
        kb = int(round(b))
        if kb <= 0 or kb >= n // 2:
            raise FlowError(f"tone {f:g} Hz is outside the resolved band of the record")
        out.append(2 * abs(spec[kb]))
    return np.array(out)


def check_on_bin(freqs, length):
    """Raise unless every tone makes a whole number of periods in `length` seconds."""
    for f in freqs:
        b = f * length
        if abs(b - round(b)) > 1e-6 * max(1.0, b):
            raise FlowError(f"tone {f:g} Hz falls off-bin ({b:.6g}) in a {length * 1e9:.6g} ns record")


def dbm(amplitude, r_ohm):
    """Power in dBm of a sine of peak `amplitude` volts across r_ohm."""
    p = amplitude ** 2 / (2 * r_ohm)
    if p <= 0:
        return -math.inf
    return 10 * math.log10(p / 1e-3)


def iip3_dbm(pin_dbm, pout_fund_dbm, pout_im3_dbm):
    """Input IP3 from one two-tone point (per-tone powers): Pin + (Pfund - Pim3)/2."""
    if not all(math.isfinite(v) for v in (pin_dbm, pout_fund_dbm, pout_im3_dbm)):
        raise FlowError("a two-tone power is not finite (no IM3 product found?)")
    return pin_dbm + (pout_fund_dbm - pout_im3_dbm) / 2.0


def two_tone_iip3(t, x, f1, f2, pin_dbm, r_ohm, also=(), tstart=None):
    """One two-tone reading of the record (t, x) across r_ohm, the project's way (the rx2t bench):
    the tones f1, f2 and their third-order products 2f1-f2, 2f2-f1; the weaker tone and the
    stronger product give IIP3 = Pin + (P_tone - P_im3)/2, the lower reading.  `also` adds tones
    that set the common period and the resampling (the RF tones and the LO of a mixer's record).
    Returns (P_tone dBm, P_im3 dBm, IIP3 dBm, IM3/tone amplitude ratio)."""
    im_lo, im_hi = abs(2 * f1 - f2), abs(2 * f2 - f1)
    a = tone_amplitudes(t, x, [f1, f2, im_lo, im_hi, *also], tstart=tstart)
    y1, y3 = min(a[0], a[1]), max(a[2], a[3])
    pf, pim = dbm(y1, r_ohm), dbm(y3, r_ohm)
    return pf, pim, iip3_dbm(pin_dbm, pf, pim), y3 / y1
