"""Post of the dc bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import FlowError
from ..spice import read_raw, hbt_terminals
from . import parser, run_dir, emit, main_guard


def at(t, x, t0):
    if t0 < t[0] or t0 > t[-1]:
        raise FlowError(f"time {t0:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(t0, t, x))


def vector(plot, name):
    key = name.lower()
    if key in plot:
        return plot[key]
    alt = {f"v({key})", f"i({key})", key.replace("v(", "").rstrip(")")}
    for k in alt:
        if k in plot:
            return plot[k]
    raise FlowError(f"vector {name} is not in the record (is it saved?)")


def voltage(plot, net):
    """A node's voltage vector; never a branch current of the same name (i(vcc) beside vcc)."""
    key = net.lower()
    for name in (key, f"v({key})"):
        if name in plot:
            return plot[name]
    raise FlowError(f"the voltage of {net} is not in the record (is it saved?)")


def probe_sum(plot, spec):
    total = None
    for part in spec.split("+"):
        sign = 1.0
        if part.startswith("-"):
            sign, part = -1.0, part[1:]
        v = sign * vector(plot, part)
        total = v if total is None else total + v
    return total


def mean_over_periods(t, x, period, nper, max_step=None):
    tend = t[-1]
    t0 = tend - nper * period
    if t0 < t[0]:
        raise FlowError("the LO-on part of the record is shorter than the periods asked for")
    if max_step is not None:
        steps = np.diff(t[t >= t0 - 1e-18])
        if steps.size == 0 or np.max(steps) > max_step * (1 + 1e-6):
            big = np.max(steps) if steps.size else float("nan")
            raise FlowError(f"the record steps up to {big:g} s over the last {nper} LO periods: "
                            f"coarser than {max_step:g} s, it does not resolve the LO")
    n = max(64 * nper, 1)
    tu = t0 + nper * period * np.arange(n) / n
    return float(np.mean(np.interp(tu, t, x)))


def net_stem(net):
    """A flattened net's name without the piece suffix that "rc" extraction adds (NET__N)."""
    return net.lower().split("__", 1)[0]


def bottom_vce(hbts, volts, groups):
    """Least VCE of each group of bottom devices.

    hbts: [(path, collector, emitter)]; volts(net): the net's voltage at the reading time;
    groups: [(label, collector net)], each group being every npn13G2 whose collector is on that
    net. Returns {label: (vce, path, count)}; a group that finds no device is refused."""
    found = {}
    for label, net in groups:
        want = net_stem(net)
        worst, count = None, 0
        for path, c, e in hbts:
            if net_stem(c) != want:
                continue
            count += 1
            v = volts(c) - volts(e)
            if worst is None or v < worst[0]:
                worst = (v, path)
        if worst is None:
            raise FlowError(f"no npn13G2 has its collector on {net} (bottom device {label})")
        found[label] = (worst[0], worst[1], count)
    return found


def main():
    """Print the quiescent figures from dc.raw and the run's flattened netlist.

      vce_max_v    the largest collector-emitter voltage of any npn13G2 at t_read
      vce_min_v    the least collector-emitter voltage of the bottom devices at t_read, each
                   group named by --bottom LABEL=NET (every npn13G2 with its collector on NET)
      vce_LABEL_v  the least of that group
      i_shdn_ua    supply current with EN low (at t_off)
      i_q_ma       supply current at t_read (EN high, no LO)
      p_mw         VDD times the mean supply current over whole LO periods at the end,
                   whose steps must give 20 points a period or finer
      NAME_v       each --node NAME=NET voltage at t_read
      ic_..._ma    each --probe NAME=VECTOR[+VECTOR...] at t_read
    """
    ap = parser(__doc__)
    ap.add_argument("--t-off", type=float, default=90e-9, help="EN low reading time")
    ap.add_argument("--t-read", type=float, default=5.1e-6, help="quiescent reading time")
    ap.add_argument("--supply", default="i(vcc)", help="supply branch current vector")
    ap.add_argument("--lo", type=float, default=22e9)
    ap.add_argument("--lo-periods", type=int, default=22)
    ap.add_argument("--node", action="append", default=[], help="NAME=NET")
    ap.add_argument("--probe", action="append", default=[], help="NAME=VECTOR[+VECTOR]")
    ap.add_argument("--bottom", action="append", default=[], help="LABEL=COLLECTOR NET")
    args = ap.parse_args()
    d = run_dir(args)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise FlowError("SIGNOFF_VDD is not set: the supply voltage of this corner is unknown")
    plot = read_raw(d / "dc.raw")[-1]
    t = vector(plot, "time").real
    netlist = [(d / "cells.spice").read_text()] if (d / "cells.spice").is_file() else []
    runsp = d / "run.sp"
    if not runsp.is_file():
        raise FlowError(f"{runsp}: the run's netlist is missing")
    netlist.append(runsp.read_text())
    hbts = hbt_terminals(netlist)
    if not hbts:
        raise FlowError("no npn13G2 found in the netlist: nothing to judge")

    def volts(net):
        return 0.0 if net == "0" else at(t, voltage(plot, net).real, args.t_read)

    worst = None
    for path, c, e in hbts:
        v = volts(c) - volts(e)
        if worst is None or v > worst[0]:
            worst = (v, path)
    emit("vce_max_v", worst[0])
    print(f"vce_max_at: {worst[1]} ({len(hbts)} HBTs)", file=sys.stderr)

    # bottom devices
    groups = []
    for spec in args.bottom:
        label, _, net = spec.partition("=")
        if not label or not net:
            raise FlowError(f"--bottom {spec}: give LABEL=NET")
        groups.append((label, net))
    if groups:
        found = bottom_vce(hbts, volts, groups)
        for label, (v, path, count) in found.items():
            emit(f"vce_{label.lower()}_v", v)
            print(f"vce_{label.lower()}_at: {path} ({count} HBTs on its collector net)", file=sys.stderr)
        label = min(found, key=lambda k: found[k][0])
        emit("vce_min_v", found[label][0])
        print(f"vce_min_at: {label}, {found[label][1]}", file=sys.stderr)
    isup = -vector(plot, args.supply).real  # a source's branch current flows in at +
    emit("i_shdn_ua", at(t, isup, args.t_off) * 1e6)
    emit("i_q_ma", at(t, isup, args.t_read) * 1e3)
    emit("p_mw", vdd * mean_over_periods(t, isup, 1 / args.lo, args.lo_periods,
                                         max_step=1 / (args.lo * 20)) * 1e3)
    for spec in args.node:
        name, _, net = spec.partition("=")
        emit(f"{name}_v", at(t, voltage(plot, net).real, args.t_read))
    for spec in args.probe:
        name, _, vec = spec.partition("=")
        emit(f"{name}_ma", at(t, probe_sum(plot, vec).real, args.t_read) * 1e3)


if __name__ == "__main__":
    main_guard(main)
