"""Post of the rx2t bench: receiver IIP3 from a two-tone transient.

Tones f1 = 26.0 GHz and f2 = 26.2 GHz by default (equal levels, PIN_DBM available each),
LO 22 GHz: IF tones at 4.0 and 4.2 GHz, third-order products at 3.8 and 4.4 GHz.
--f1/--f2 set other tones (the rx2t_wide record: 26.0 and 27.0 GHz, IF 4.0 and 5.0 GHz,
products at 3.0 and 6.0 GHz); every tone must lie on the 0.1 GHz grid.
Each level is a `wrdata` record as the rx bench's (cdflow.post.rx); the spectrum is a
numpy DFT over whole common periods (5 ns) with no window.
IIP3 = Pin + (P_fund - P_im3)/2 with the weaker fundamental and the stronger
product (the lower reading).  Prints, per level, iip3_<label>_dbm; then
iip3_tr_dbm (the lower of the levels) and iip3_spread_db (their difference),
and the block currents of the first level (means over whole periods).

  --level LABEL:FILE:PIN_DBM   (repeatable, at least one)
  --f1 HZ, --f2 HZ, --lo HZ    the RF tones and the LO (default 26.0e9, 26.2e9, 22e9)
"""

from .. import FlowError
from ..twotone import two_tone_iip3, common_period
from .rx import load_record, emit_currents
from . import parser, run_dir, emit, main_guard

RL = 100.0


def main():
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
