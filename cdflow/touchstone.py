"""S-parameter readers."""

from pathlib import Path

import numpy as np
import skrf

from . import FlowError


def check_network(ntwk, nports=2, source="network"):
    """Refuse a network that is not a finite, ordered `nports`-port."""
    f = np.asarray(ntwk.f, dtype=float)
    s = np.asarray(ntwk.s)
    if s.ndim != 3 or s.shape[1] != nports or s.shape[2] != nports:
        got = s.shape[1] if s.ndim == 3 else "unknown"
        raise FlowError(f"{source}: expected a {nports}-port, got {got} ports")
    if f.size == 0:
        raise FlowError(f"{source}: no frequency points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise FlowError(f"{source}: NaN or infinite values in the data")
    if f.size > 1 and not np.all(np.diff(f) > 0):
        raise FlowError(f"{source}: frequencies are not in increasing order")
    return ntwk


def _raw_touchstone_freqs(path, nports):
    """Frequencies as written in the file, in Hz, so that their order can be
    checked before any reader sorts them."""
    unit = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    mult = 1e9
    values = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].lower().split()
            for w in words:
                if w in unit:
                    mult = unit[w]
            continue
        if line.startswith("["):
            continue
        for tok in line.split():
            try:
                values.append(float(tok))
            except ValueError:
                raise FlowError(f"{path}: unparsed token {tok!r} in the data") from None
    per_point = 1 + 2 * nports * nports
    if len(values) == 0:
        raise FlowError(f"{path}: no data")
    if len(values) % per_point:
        raise FlowError(
            f"{path}: truncated or wrong port count: {len(values)} numbers is no multiple "
            f"of {per_point} (one frequency and {nports * nports} complex values a point)")
    arr = np.asarray(values).reshape(-1, per_point)
    return arr[:, 0] * mult, arr


def read_touchstone(path, nports=2):
    """Read a Touchstone file and refuse garbled input with a clear error."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    suffix = path.suffix.lower()
    if suffix != f".s{nports}p":
        raise FlowError(f"{path}: expected a .s{nports}p file (a {nports}-port), got {suffix!r}")
    freqs, arr = _raw_touchstone_freqs(path, nports)
    if not np.all(np.isfinite(arr)):
        raise FlowError(f"{path}: NaN or infinite values in the data")
    if freqs.size > 1 and not np.all(np.diff(freqs) > 0):
        raise FlowError(f"{path}: frequencies are not in increasing order")
    try:
        ntwk = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf's own complaint, passed on
        raise FlowError(f"{path}: unreadable Touchstone data ({exc})") from None
    return check_network(ntwk, nports, str(path))


def read_wrdata_sparams(path, nports=2):
    """Read S-parameters that ngspice wrote with
    `wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2` (complex vectors: each column pair is
    frequency, real, imaginary, in that order)."""
    from .spice import read_wrdata
    n = nports * nports
    data = read_wrdata(path, ncols=3 * n)
    f = data[:, 0]
    s = np.empty((data.shape[0], nports, nports), dtype=complex)
    order = [(i, j) for j in range(nports) for i in range(nports)]  # S11 S21 S12 S22
    for k, (i, j) in enumerate(order):
        s[:, i, j] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    ntwk = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    return check_network(ntwk, nports, str(path))


def network_at(ntwk, f0, what="s"):
    """Parameter matrix `what` (s, y, z) at f0, linearly interpolated between the
    two nearest points; f0 outside the data is refused."""
    f = ntwk.f
    if f0 < f[0] or f0 > f[-1]:
        raise FlowError(f"{f0:g} Hz lies outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    m = getattr(ntwk, what)
    k = np.searchsorted(f, f0)
    if k < len(f) and np.isclose(f[k], f0, rtol=1e-9, atol=0):
        return m[k]
    a = (f0 - f[k - 1]) / (f[k] - f[k - 1])
    return (1 - a) * m[k - 1] + a * m[k]
