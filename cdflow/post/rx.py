"""Post of the rx and rxband benches: conversion gain from transient records.

Each record is a `wrdata` file of (time, v(ifp) - v(ifn) across the 100 ohm
differential load[, time, supply current]).  The IF tone |RF - LO| is taken by
a numpy DFT over whole common periods of the uniformly resampled record, with
no window (cdflow.twotone).  Conversion gain is a power gain:
P(IF delivered into 100 ohm differential) / P(RF available from 50 ohm).

  --case NAME:FILE:RF_HZ:PIN_DBM   prints NAME = conversion gain in dB (repeatable)
  --lo HZ                          the LO frequency (default 22e9)
  --leak                           also prints lo_leak_dbm (the LO at the IF output)
                                   and i_q_ma (mean supply current) of the first case
"""

import numpy as np

from .. import FlowError
from ..spice import read_wrdata
from ..twotone import tone_amplitudes, dbm
from . import parser, run_dir, emit, main_guard

RL = 100.0


def load_record(path, tstart):
    data = read_wrdata(path)
    if data.shape[1] not in (2, 4):
        raise FlowError(f"{path}: expected 2 or 4 columns (time, vout[, time, isupply]), got {data.shape[1]}")
    t = data[:, 0]
    keep = t >= tstart - 1e-15
    if np.count_nonzero(keep) < 16:
        raise FlowError(f"{path}: fewer than 16 points after {tstart * 1e9:g} ns: the record is too short")
    isup = data[keep, 3] if data.shape[1] == 4 else None
    return t[keep], data[keep, 1], isup


def parse_case(text):
    parts = text.split(":")
    if len(parts) != 4:
        raise FlowError(f"--case {text!r}: expected NAME:FILE:RF_HZ:PIN_DBM")
    try:
        return parts[0], parts[1], float(parts[2]), float(parts[3])
    except ValueError:
        raise FlowError(f"--case {text!r}: a number could not be read") from None


def main():
    ap = parser(__doc__)
    ap.add_argument("--case", action="append", required=True)
    ap.add_argument("--lo", type=float, default=22e9)
    ap.add_argument("--tstart", type=float, default=20e-9)
    ap.add_argument("--leak", action="store_true")
    args = ap.parse_args()
    d = run_dir(args)
    for k, text in enumerate(args.case):
        name, fname, frf, pin = parse_case(text)
        t, v, isup = load_record(d / fname, args.tstart)
        fif = abs(frf - args.lo)
        tones = [fif, args.lo] if args.leak and k == 0 else [fif]
        amp = tone_amplitudes(t, v, tones + [frf])
        emit(name, dbm(amp[0], RL) - pin)
        if args.leak and k == 0:
            emit("lo_leak_dbm", dbm(amp[1], RL))
            if isup is None:
                raise FlowError(f"{fname}: no supply-current column for i_q_ma")
            emit("i_q_ma", float(np.mean(np.abs(isup))) * 1e3)


if __name__ == "__main__":
    main_guard(main)
