"""Post of the startup bench."""

import math
import os

import numpy as np

from .. import FlowError
from ..spice import read_wrdata
from . import parser, run_dir, emit, main_guard

NEVER = float("inf")  # internal: never settled (printed as 99 us)
NEVER_US = 99.0


def us(seconds):
    return NEVER_US if seconds == NEVER else seconds * 1e6


def columns(path, ncurrents):
    data = read_wrdata(path)
    want = 2 * (1 + ncurrents)
    if data.shape[1] != want:
        raise FlowError(f"{path}: expected {want} columns (time/value pairs), got {data.shape[1]}")
    t = data[:, 0]
    return t, data[:, 1], [data[:, 3 + 2 * k] for k in range(ncurrents)]


def rising_edges(t, v, level):
    above = v >= level
    idx = np.where(~above[:-1] & above[1:])[0]
    out = []
    for i in idx:
        out.append(float(np.interp(level, [v[i], v[i + 1]], [t[i], t[i + 1]])))
    return out


def settle_time(t, i, t_from, t_to, final, design):
    """Time after t_from from which i stays within 2 % of final up to t_to;
    NEVER when final is not within 20 % of design."""
    if abs(final - design) > 0.2 * abs(design):
        return NEVER
    sel = (t >= t_from) & (t <= t_to)
    tt, ii = t[sel], i[sel]
    if tt.size < 2:
        raise FlowError("too few points between the edge and the end of the window")
    bad = np.abs(ii - final) > 0.02 * abs(final)
    if not np.any(bad):
        return 0.0
    k = int(np.where(bad)[0][-1])
    if k == tt.size - 1:
        return NEVER
    return float(tt[k + 1] - t_from)


def main():
    """Print t_start_us, t_start_first_us, t_ramp_us and the final block currents.

    t_start_us runs from EN crossing VCC/2 on the later rising edge until every block
    current stays within 2 % of its final value, which must itself lie within 20 % of
    design, else 99. t_start_first_us is the same from the first edge, against the
    value just before EN falls. t_ramp_us runs from the source reaching its corner
    value, against the value 5 us later (0 when it is there already).
    """
    ap = parser(__doc__)
    ap.add_argument("--design", action="append", required=True, help="NAME=MA")
    ap.add_argument("--ramp-final-delay", type=float, default=5e-6)
    args = ap.parse_args()
    d = run_dir(args)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise FlowError("SIGNOFF_VDD is not set: the supply voltage of this corner is unknown")
    design = []
    for spec in args.design:
        name, _, val = spec.partition("=")
        try:
            design.append((name, float(val) * 1e-3))
        except ValueError:
            raise FlowError(f"--design {spec!r}: the current could not be read") from None
    n = len(design)

    t, en, cur = columns(d / "start_en.txt", n)
    cur = [np.abs(c) for c in cur]
    edges = rising_edges(t, en, vdd / 2)
    if len(edges) < 2:
        raise FlowError(f"start_en.txt: EN rises {len(edges)} times; the bench must toggle it twice")
    t1, t2 = edges[0], edges[-1]
    falls = rising_edges(t, -en, -vdd / 2)
    tfall = [x for x in falls if t1 < x < t2]
    if not tfall:
        raise FlowError("start_en.txt: no falling edge of EN between the two rising edges")
    tf = tfall[0]
    worst1 = worst2 = 0.0
    for (name, des), i in zip(design, cur):
        fin1 = float(np.interp(tf - 1e-9, t, i))
        fin2 = float(i[-1])
        worst1 = max(worst1, settle_time(t, i, t1, tf - 1e-9, fin1, des))
        worst2 = max(worst2, settle_time(t, i, t2, t[-1], fin2, des))
        emit(f"{name}_ma", fin2 * 1e3)
    emit("t_start_us", us(worst2))
    emit("t_start_first_us", us(worst1))

    # time the ramp on the source: v(vcc) sits a few mV under it behind the supply wire, short of
    # the 0.1 % threshold
    t, vsup, cur = columns(d / "start_ramp.txt", n)
    cur = [np.abs(c) for c in cur]
    reach = np.where(vsup >= vdd * (1 - 1e-3))[0]
    if reach.size == 0:
        raise FlowError("start_ramp.txt: the supply source never reaches its corner value")
    tr = float(t[reach[0]])
    tfin = tr + args.ramp_final_delay
    if tfin > t[-1] + 1e-12:
        raise FlowError("start_ramp.txt: the record ends before the final-value time")
    worst = 0.0
    for (name, des), i in zip(design, cur):
        fin = float(np.interp(tfin, t, i))
        worst = max(worst, settle_time(t, i, tr, tfin, fin, des))
    emit("t_ramp_us", us(worst))


if __name__ == "__main__":
    main_guard(main)
