"""Post of the rx and rxband benches."""

import numpy as np

from .. import FlowError
from ..spice import read_wrdata
from ..twotone import tone_amplitudes, dbm, common_period
from . import parser, run_dir, emit, main_guard

RL = 100.0


CURRENTS = ("ic_lna1", "ic_lna2", "ic_mix", "ic_buf")


def load_record(path, tstart):
    """Return t, v(out) and a dict of the other columns (isup and the block currents)."""
    data = read_wrdata(path)
    if data.shape[1] != 12:
        raise FlowError(f"{path}: expected 12 columns (six time/value pairs: vout, isupply, "
                        f"{', '.join(CURRENTS)}), got {data.shape[1]}")
    t = data[:, 0]
    keep = t >= tstart - 1e-15
    if np.count_nonzero(keep) < 16:
        raise FlowError(f"{path}: fewer than 16 points after {tstart * 1e9:g} ns: the record is too short")
    cols = {"isup": data[keep, 3]}
    for k, name in enumerate(CURRENTS):
        cols[name] = data[keep, 5 + 2 * k]
    return t[keep], data[keep, 1], cols


def mean_over(t, x, length):
    """Time-weighted mean of x over the last `length` seconds of the record."""
    t0 = t[-1] - length
    if t0 < t[0] - 1e-15:
        raise FlowError("the record is shorter than the averaging window")
    n = 4096
    tu = t0 + length * (np.arange(n) + 0.5) / n
    return float(np.mean(np.interp(tu, t, x)))


def emit_currents(t, cols, length):
    for name in CURRENTS:
        emit(f"{name}_ma", mean_over(t, cols[name], length) * 1e3)


def parse_case(text):
    parts = text.split(":")
    if len(parts) != 4:
        raise FlowError(f"--case {text!r}: expected NAME:FILE:RF_HZ:PIN_DBM")
    try:
        return parts[0], parts[1], float(parts[2]), float(parts[3])
    except ValueError:
        raise FlowError(f"--case {text!r}: a number could not be read") from None


def main():
    """Print the conversion gain of each --case NAME:FILE:RF_HZ:PIN_DBM.

    Conversion gain is P(IF delivered into 100 ohm differential) over P(RF available
    from 50 ohm). With --leak, also lo_leak_dbm and i_q_ma of the first case. Block
    currents and i_q_ma are means over the same whole common periods as the spectrum,
    because the coils and devices also carry the RF.
    """
    ap = parser(__doc__)
    ap.add_argument("--case", action="append", required=True)
    ap.add_argument("--lo", type=float, default=22e9)
    ap.add_argument("--tstart", type=float, default=20e-9)
    ap.add_argument("--leak", action="store_true")
    args = ap.parse_args()
    d = run_dir(args)
    for k, text in enumerate(args.case):
        name, fname, frf, pin = parse_case(text)
        t, v, cols = load_record(d / fname, args.tstart)
        fif = abs(frf - args.lo)
        tones = [fif, args.lo] if args.leak and k == 0 else [fif]
        amp = tone_amplitudes(t, v, tones + [frf])
        emit(name, dbm(amp[0], RL) - pin)
        if k == 0:
            span = common_period([fif, args.lo, frf])
            span *= int((t[-1] - t[0]) / span * (1 + 1e-9))
            emit_currents(t, cols, span)
            if args.leak:
                emit("lo_leak_dbm", dbm(amp[1], RL))
                emit("i_q_ma", -mean_over(t, cols["isup"], span) * 1e3)


if __name__ == "__main__":
    main_guard(main)
