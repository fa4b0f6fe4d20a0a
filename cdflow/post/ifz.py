"""Post of the ifz bench."""

import numpy as np

from .. import FlowError
from ..spice import read_wrdata
from . import parser, run_dir, emit, main_guard

F_LOW = 0.1e9
F_HIGH = 100e9
MODES = ("dm", "cm")
MODE_WORDS = {"dm": "differential mode", "cm": "common mode"}
LOADS = {"": "the datasheet load", "float": "100 ohm floating"}

# Each drive must be one mode: the other mode's current may be at most this share of it.
PURITY = 1e-3


def read_record(path):
    """Frequency, v(inp), v(inn), i(vprp), i(vprn) of one AC run (wrdata: frequency, re, im per
    vector)."""
    data = read_wrdata(path, ncols=12)
    f = data[:, 0]
    for k in (3, 6, 9):
        if not np.array_equal(data[:, k], f):
            raise FlowError(f"{path}: the vectors do not share one frequency column")
    if np.any(np.diff(f) <= 0):
        raise FlowError(f"{path}: frequencies do not rise")
    if f[0] > F_LOW * (1 + 1e-9) or f[-1] < F_HIGH * (1 - 1e-9):
        raise FlowError(f"{path}: the sweep must cover {F_LOW / 1e9:g} to {F_HIGH / 1e9:g} GHz "
                        f"(got {f[0] / 1e9:g} to {f[-1] / 1e9:g})")
    vp, vn, ip, in_ = (data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7, 10))
    return f, vp, vn, ip, in_


def mode_impedance(vp, vn, ip, in_, mode):
    """Per-side input impedance of one mode: half the differential impedance, or twice the
    common-mode impedance of the two inputs tied."""
    drive = ip - in_ if mode == "dm" else ip + in_
    other = ip + in_ if mode == "dm" else ip - in_
    if np.any(np.abs(drive) == 0):
        raise FlowError(f"no {MODE_WORDS[mode]} current at the inputs")
    if np.any(np.abs(other) > PURITY * np.abs(drive)):
        raise FlowError(f"the drive is not {MODE_WORDS[mode]}: the inputs' currents do not match")
    return ((vp - vn) if mode == "dm" else (vp + vn)) / drive


def re_min(f, z):
    """Smallest real part and its frequency."""
    k = int(np.argmin(z.real))
    return float(z.real[k]), float(f[k])


def worst(minima):
    """The worst (smallest) of {key: (re_ohm, f_hz)}; returns its key."""
    if not minima:
        raise FlowError("no impedance record")
    return min(minima, key=lambda key: minima[key][0])


def main():
    ap = parser(__doc__)
    args = ap.parse_args()
    d = run_dir(args)

    # read every record first, so a missing one prints nothing
    minima = {}
    for load in LOADS:
        for mode in MODES:
            name = f"ifz_{load}_{mode}.txt" if load else f"ifz_{mode}.txt"
            f, *record = read_record(d / name)
            minima[load, mode] = re_min(f, mode_impedance(*record, mode))

    for load in LOADS:
        tag = f"_{load}" if load else ""
        for mode in MODES:
            value, f_min = minima[load, mode]
            emit(f"re_min{tag}_{mode}_ohm", value)
            emit(f"re_min{tag}_{mode}_ghz", f_min / 1e9)
        key = worst({k: v for k, v in minima.items() if k[0] == load})
        value, f_min = minima[key]
        emit(f"re_min{tag}_ohm", value)
        emit(f"re_min{tag}_ghz", f_min / 1e9)
        print(f"ifz: with {LOADS[load]} the least input resistance is {value:.3g} ohm, "
              f"{MODE_WORDS[key[1]]} at {f_min / 1e9:.3g} GHz")


if __name__ == "__main__":
    main_guard(main)
