"""Post of the rx2t bench."""

from .. import FlowError
from ..twotone import two_tone_iip3, common_period
from .rx import load_record, emit_currents
from . import parser, run_dir, emit, main_guard

RL = 100.0


def main():
    """Print iip3_<label>_dbm for each --level, then iip3_tr_dbm and iip3_spread_db.

    IIP3 = Pin + (P_fund - P_im3)/2 with the weaker fundamental and the stronger
    product. The tones default to 26.0 and 26.2 GHz (IM3 at 3.8 and 4.4 GHz), and
    every tone must lie on the 0.1 GHz grid. The block currents are those of the
    first level, as means over whole periods.
    """
    ap = parser(__doc__)
    ap.add_argument("--level", action="append", required=True)
    ap.add_argument("--f1", type=float, default=26.0e9)
    ap.add_argument("--f2", type=float, default=26.2e9)
    ap.add_argument("--lo", type=float, default=22e9)
    ap.add_argument("--tstart", type=float, default=20e-9)
    args = ap.parse_args()
    d = run_dir(args)
    fi1, fi2 = abs(args.f1 - args.lo), abs(args.f2 - args.lo)
    vals = []
    for text in args.level:
        parts = text.split(":")
        if len(parts) != 3:
            raise FlowError(f"--level {text!r}: expected LABEL:FILE:PIN_DBM")
        label, fname = parts[0], parts[1]
        try:
            pin = float(parts[2])
        except ValueError:
            raise FlowError(f"--level {text!r}: the level could not be read") from None
        t, v, cols = load_record(d / fname, args.tstart)
        if not vals:
            span = common_period([args.f1, args.f2, args.lo])
            emit_currents(t, cols, span * int((t[-1] - t[0]) / span * (1 + 1e-9)))
        pf, pim, val, _ = two_tone_iip3(t, v, fi1, fi2, pin, RL, also=(args.f1, args.f2, args.lo))
        emit(f"iip3_{label}_dbm", val)
        emit(f"im3_{label}_dbc", pim - pf)
        vals.append(val)
    emit("iip3_tr_dbm", min(vals))
    emit("iip3_spread_db", max(vals) - min(vals))


if __name__ == "__main__":
    main_guard(main)
