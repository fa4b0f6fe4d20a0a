"""Post of the lna bench."""

import numpy as np

from .. import FlowError
from ..stability import mu
from ..touchstone import read_wrdata_sparams, network_at
from ..spice import read_wrdata
from . import parser, run_dir, emit, main_guard

K = 1.380649e-23
T0 = 290.0
RS = 50.0


def nf_db(inoise):
    return 10 * np.log10(np.asarray(inoise) ** 2 / (4 * K * T0 * RS))


def band(f, lo, hi):
    sel = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if not np.any(sel):
        raise FlowError(f"no frequency point from {lo:g} to {hi:g} Hz")
    return sel


def min_re_zin(f, s11, lo=1e9, hi=10e9):
    """Least real part of the input impedance (port 2 in 50 ohm, as S11 was taken) from lo to hi,
    and where it falls."""
    sel = np.flatnonzero(band(f, lo, hi))
    if np.any(np.isclose(s11[sel], 1.0, rtol=0, atol=1e-12)):
        raise FlowError("S11 reads 1: the input impedance is unbounded")
    re_zin = np.real(RS * (1 + s11[sel]) / (1 - s11[sel]))
    k = int(np.argmin(re_zin))
    return float(re_zin[k]), float(f[sel][k])


def figures(ntwk, noise):
    f = ntwk.f
    s = ntwk.s
    db = lambda x: 20 * np.log10(np.abs(x))
    inband = band(f, 24e9, 28e9)
    if f[0] > 1e9 * (1 + 1e-9) or f[-1] < 150e9 * (1 - 1e-9):
        raise FlowError(f"the S-parameter sweep must cover 1 to 150 GHz (got {f[0]:g} to {f[-1]:g})")
    s21_26 = db(network_at(ntwk, 26e9, "s")[1, 0])
    out = {}
    out["s11_max_db"] = float(np.max(db(s[inband, 0, 0])))
    out["flat_db"] = float(np.max(np.abs(db(s[inband, 1, 0]) - s21_26)))
    m = mu(s)
    for name, hi in (("mu_min", 60e9), ("mu_min_150", 150e9)):
        sel = np.flatnonzero(band(f, 1e9, hi))
        k = sel[int(np.argmin(m[sel]))]
        out[name] = float(m[k])
        out[name + "_ghz"] = float(f[k] / 1e9)
    # Below 10 GHz |S12 S21| is near 1e-5 and mu reads +-1/|S22|, so only Re(Zin) shows the margin.
    out["min_re_zin_ohm"], where = min_re_zin(f, s[:, 0, 0])
    out["min_re_zin_ghz"] = where / 1e9
    out["gain_db"] = float(s21_26)
    out["s22_26_db"] = float(db(network_at(ntwk, 26e9, "s")[1, 1]))
    out["image_rej_db"] = float(s21_26 - db(network_at(ntwk, 18e9, "s")[1, 0]))
    fn, vn = noise[:, 0], noise[:, 1]
    nb = band(fn, 24e9, 28e9)
    if fn[0] > 24e9 * (1 + 1e-9) or fn[-1] < 28e9 * (1 - 1e-9):
        raise FlowError("the noise sweep must cover 24 to 28 GHz")
    if np.any(vn[nb] <= 0):
        raise FlowError("input noise is zero or negative: the noise run is not valid")
    nf = nf_db(vn[nb])
    out["nf_max_db"] = float(np.max(nf))
    out["nf_26_db"] = float(np.interp(26e9, fn, nf_db(vn)))
    return out


def main():
    """Print the LNA figures from lna_sp.txt and lna_noise.txt.

      s11_max_db   worst S11 from 24 to 28 GHz
      flat_db      largest |S21(f) - S21(26 GHz)| from 24 to 28 GHz
      mu_min       smallest mu from 1 to 60 GHz (mu_min_ghz where)
      mu_min_150   smallest mu from 1 to 150 GHz (mu_min_150_ghz where)
      min_re_zin_ohm  least Re(Zin) from 1 to 10 GHz, port 2 in 50 ohm (min_re_zin_ghz where)
      nf_max_db    worst NF from 24 to 28 GHz, 10 log10(inoise^2 / (4 k T0 50))
      gain_db      S21 at 26 GHz, with s22_26_db and image_rej_db = S21(26) - S21(18 GHz)
    """
    ap = parser(__doc__)
    args = ap.parse_args()
    d = run_dir(args)
    ntwk = read_wrdata_sparams(d / "lna_sp.txt")
    noise = read_wrdata(d / "lna_noise.txt", ncols=2)
    for k, v in figures(ntwk, noise).items():
        emit(k, v)


if __name__ == "__main__":
    main_guard(main)
