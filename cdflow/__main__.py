"""Composite-device flow command line."""

import argparse
import sys

from . import FlowError


def cmd_ft(args):
    from . import ft
    from .design import STAGES
    pts = ft.sweep(args.corner, vce=args.vce, fmeas=args.fmeas)
    print(f"# npn13G2 Nx=1 ({ft.EMITTER_UM2:.4f} um2 emitter), VCE = {args.vce} V, corner {args.corner}")
    print("# vbe_v  ic_ma  jc_ma_um2  ft_ghz")
    for p in pts:
        print(f"# {p.vbe:.3f}  {p.ic * 1e3:.4f}  {p.jc_ma_um2:.3f}  {p.ft / 1e9:.1f}")
    pk = ft.peak(pts)
    print(f"peak_ft_ghz = {pk.ft / 1e9:.4g}")
    print(f"peak_ft_ic_ma_per_unit = {pk.ic * 1e3:.4g}")
    print(f"peak_ft_jc_ma_um2 = {pk.jc_ma_um2:.4g}")
    for st in STAGES:
        per = st.current_ma / st.units
        jc = per / ft.EMITTER_UM2
        f_t = ft.ft_at(pts, per * 1e-3)
        print(f"{st.name}_jc_ma_um2 = {jc:.4g}")
        print(f"{st.name}_ft_ghz = {f_t / 1e9:.4g}")
        print(f"#   {st.name}: {st.current_ma:g} mA in {st.units:g} units = {jc / pk.jc_ma_um2:.2f} of the "
              f"peak-fT density; {st.reason}")


def cmd_composite(args):
    from .touchstone import read_touchstone, read_wrdata_sparams
    from .composite import extract
    if args.file.lower().endswith(".s2p"):
        ntwk = read_touchstone(args.file)
    else:
        ntwk = read_wrdata_sparams(args.file)
    for line in extract(ntwk, args.f0).lines():
        print(line)


def cmd_tank(args):
    from .tuned_load import size
    t = size(args.f0, args.bw, args.rout, args.cout * 1e-15, cc=args.cc * 1e-15,
             qcoil=args.qcoil, margin=args.margin)
    for line in t.lines():
        print(line)


def cmd_budget(args):
    from .budget import cascade, parse_stage, sfdr_db
    stages = [parse_stage(s) for s in args.stage]
    g, nf, iip3 = cascade(stages)
    print(f"gain_db = {g:.4g}")
    print(f"nf_db = {nf:.4g}")
    print(f"iip3_dbm = {iip3:.4g}")
    if args.bw:
        print(f"sfdr_db = {sfdr_db(iip3, nf, args.bw):.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m cdflow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="step", required=True)
    p = sub.add_parser("ft", help="fT sweep of npn13G2 over current density")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vce", type=float, default=1.2)
    p.add_argument("--fmeas", type=float, default=20e9, help="frequency where |h21| is read")
    p.set_defaults(fn=cmd_ft)
    p = sub.add_parser("composite", help="gm, Rin||Cin, Rout||Cout at f0 from a two-port")
    p.add_argument("file", help="a .s2p Touchstone file, or a wrdata file of S_1_1 S_2_1 S_1_2 S_2_2")
    p.add_argument("--f0", type=float, default=26e9)
    p.set_defaults(fn=cmd_composite)
    p = sub.add_parser("tank", help="RC, LC (CC given) of a tuned load from the four relations")
    p.add_argument("--f0", type=float, required=True)
    p.add_argument("--bw", type=float, required=True)
    p.add_argument("--rout", type=float, required=True, help="device output resistance, ohm")
    p.add_argument("--cout", type=float, required=True, help="device output capacitance, fF")
    p.add_argument("--cc", type=float, default=0.0, help="added tank capacitance, fF")
    p.add_argument("--qcoil", type=float, default=15.0)
    p.add_argument("--margin", type=float, default=0.95, help="RC = margin * RCmax")
    p.set_defaults(fn=cmd_tank)
    p = sub.add_parser("budget", help="Friis cascade; stages as name:gain_db:nf_db:iip3_dbm")
    p.add_argument("--stage", action="append", required=True)
    p.add_argument("--bw", type=float, help="bandwidth for the SFDR, Hz")
    p.set_defaults(fn=cmd_budget)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
