"""Tuned-load sizing."""

from dataclasses import dataclass
import math

import numpy as np

from . import FlowError


@dataclass
class TunedLoad:
    f0: float
    bw: float
    ql: float
    qun: float
    rout: float
    cout: float
    cc: float
    lc: float
    rcoil: float
    rcmax: float
    rc: float
    rload: float

    def lines(self):
        return [
            f"ql = {self.ql:.6g}",
            f"qun = {self.qun:.6g}",
            f"cc_ff = {self.cc * 1e15:.6g}",
            f"lc_nh = {self.lc * 1e9:.6g}",
            f"rcoil_parallel_ohm = {self.rcoil:.6g}",
            f"rcmax_ohm = {self.rcmax:.6g}",
            f"rc_ohm = {self.rc:.6g}",
            f"rload_match_ohm = {self.rload:.6g}",
        ]


def size(f0, bw, rout, cout, cc=0.0, qcoil=15.0, margin=0.95):
    """Size RC, LC (and keep CC) of a parallel tuned load on a device output Rout || Cout.

    The four relations of "Design flow for D-band BiCMOS receiver blocks", section 2:

        QL   = f0 / BW
        QL   = QUN / 2                                  (conjugate match)
        QUN  = w0 * (Cout + CC) * (RCmax || Rout || Rcoil)
        w0^2 = 1 / (LC * (CC + Cout))

    Rcoil = Qcoil * w0 * LC, the coil's parallel loss, is counted in QUN, which the
    reference leaves out. RC = margin * RCmax, so the bandwidth is at least BW. A
    bandwidth that the node cannot give is refused.
    """
    for name, v in (("f0", f0), ("bw", bw), ("rout", rout), ("qcoil", qcoil)):
        if not (v > 0 and math.isfinite(v)):
            raise FlowError(f"{name} must be a positive number, got {v!r}")
    if cout < 0 or cc < 0:
        raise FlowError("capacitances must not be negative")
    if not 0 < margin <= 1:
        raise FlowError(f"margin must lie in (0, 1], got {margin}")
    w0 = 2 * math.pi * f0
    ctot = cout + cc
    if ctot <= 0:
        raise FlowError("Cout + CC must be positive: no capacitance to resonate")
    ql = f0 / bw
    qun = 2 * ql
    lc = 1 / (w0 * w0 * ctot)
    rcoil = qcoil * w0 * lc
    gtot = w0 * ctot / qun
    g_rc = gtot - 1 / rout - 1 / rcoil
    if g_rc <= 0:
        raise FlowError(
            f"BW = {bw:g} Hz cannot be reached: Rout || Rcoil = "
            f"{1 / (1 / rout + 1 / rcoil):.4g} ohm already loads the tank below QUN = {qun:.3g}; "
            f"add CC (more capacitance) or accept a narrower band")
    rcmax = 1 / g_rc
    rc = margin * rcmax
    rload = 1 / (1 / rc + 1 / rout + 1 / rcoil)
    return TunedLoad(f0, bw, ql, qun, rout, cout, cc, lc, rcoil, rcmax, rc, rload)


def tank_response(load, freqs, series_coil=True, rload=None):
    """|Z(f)| of the loaded tank: Rout || Cout || CC || RC || coil || Rload.
    The coil is a series L-R with R = w0*L/Q (as ip/coil.spice), or its parallel
    equivalent at f0 when series_coil is False.  Rload defaults to the
    conjugate-match value."""
    f = np.asarray(freqs, dtype=float)
    w = 2 * np.pi * f
    w0 = 2 * np.pi * load.f0
    rl = load.rload if rload is None else rload
    y = 1 / load.rout + 1 / load.rc + 1 / rl + 1j * w * (load.cout + load.cc)
    if series_coil:
        rs = w0 * load.lc / (load.rcoil / (w0 * load.lc))  # = w0*L/Q
        y = y + 1 / (rs + 1j * w * load.lc)
    else:
        y = y + 1 / load.rcoil + 1 / (1j * w * load.lc)
    return np.abs(1 / y)


def measure_f0_bw(freqs, zmag):
    """Peak frequency and -3 dB bandwidth of a response sampled finely enough."""
    f = np.asarray(freqs, dtype=float)
    z = np.asarray(zmag, dtype=float)
    k = int(np.argmax(z))
    if k == 0 or k == len(z) - 1:
        raise FlowError("the response peaks at the edge of the frequency range")
    half = z[k] / math.sqrt(2)
    lo = np.where(z[:k] < half)[0]
    hi = np.where(z[k:] < half)[0]
    if lo.size == 0 or hi.size == 0:
        raise FlowError("the -3 dB points lie outside the frequency range")
    i = lo[-1]
    j = k + hi[0]
    flo = np.interp(half, [z[i], z[i + 1]], [f[i], f[i + 1]])
    fhi = np.interp(half, [z[j], z[j - 1]], [f[j], f[j - 1]])
    # the peak itself by a parabola through its three samples
    a, b, c = z[k - 1], z[k], z[k + 1]
    d = 0.5 * (a - c) / (a - 2 * b + c)
    fpk = f[k] + d * (f[k + 1] - f[k])
    return fpk, fhi - flo
