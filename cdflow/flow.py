"""Composite-device flow at tt."""

import math
from pathlib import Path
import re
import subprocess
import sys
import tomllib

from . import FlowError
from .budget import Stage, cascade, sfdr_db
from .tuned_load import size

CONFIG = "flow/flow.toml"

# tank nodes as sized
# These are the schematic with its estimated wire loads, which the drawn core's schematic no
# longer carries (cas1 and cas2 at commit eb2aa1a). lc_h is each coil with its lead as sized, so
# that the extraction's f0 shift reads the same after a retune.
SIZED = {1: {"cout_ff": 95.695, "rout_ohm": 84.44, "rc_ohm": 130.8, "rest_r_ohm": 238.24, "lc_h": 328e-12},
         2: {"cout_ff": 95.592, "rout_ohm": 105.63, "rc_ohm": 251.56, "rest_r_ohm": 182.08, "lc_h": 410e-12}}
RETUNE_PCT = 2.0  # retune a tank whose f0 extraction moves by more than this

# Stage 1 sits above the band against the 1/f fall of both degenerated stages, and stage 2 is
# stagger-tuned below it. QL is 1.5 a tank, under the limit of 2.
TANKS = {1: (28.7e9, 1.5), 2: (25.5e9, 1.5)}

# The cell's ports cannot split the cascode's own Rout (8-10 kohm, 2-4 % of the node's
# conductance) from the tank's load, so Rout is taken as open and RCmax comes out 2-3 % low.
OPEN = 1e9
QCOIL = 15.0


# the netlists' values

def text(path):
    return Path(path).read_text()


def comments(path):
    """A netlist with its comment lines run together, so that a quote may wrap."""
    return re.sub(r"\s*\n\*\s*", " ", text(path))


def quote(pattern, src, fmt):
    """A netlist comment's figure, formatted, or a note that none stands there now."""
    m = re.search(pattern, src, re.S)
    return fmt.format(*m.groups()) if m else "no quoted figure"


def spice_value(tok):
    """A SPICE number with a scale suffix: 328p -> 3.28e-10."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", tok.strip().lower())
    if not m:
        raise FlowError(f"{tok!r} is no SPICE number")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale[m.group(2)]


def coils(src):
    """Coil instances of a netlist: name -> (node a, node b, l in henry)."""
    out = {}
    for m in re.finditer(r"^(X\w+)\s+(\S+)\s+(\S+)\s+coil\s+l=(\S+)", src, re.M | re.I):
        out[m.group(1).upper()] = (m.group(2), m.group(3), spice_value(m.group(4)))
    return out


def rppd_geometry(src, name):
    m = re.search(rf"^{name}\s.*?rppd\s+w=(\S+)\s+l=(\S+)", src, re.M | re.I)
    if not m:
        raise FlowError(f"{name}: no rppd instance")
    return spice_value(m.group(1)), spice_value(m.group(2))


# coils that each deck replaces by an ideal feed
REPLACED = {"flow/cas1.sp": ("XLB", "XLC1"), "flow/cas2.sp": ("XLC1", "XLC2")}


def check_decks():
    """The decks copy coils and RC from ip/: say where a copy has drifted or is missing."""
    lna = coils(text("ip/lna.spice"))
    core = text("ip/lna_core.spice")
    notes = []
    for deck, rc in (("flow/cas1.sp", "XRC1"), ("flow/cas2.sp", "XRC2")):
        got = coils(text(deck))
        for name, (a, b, l) in lna.items():
            if name in REPLACED[deck] or (name.endswith("L") and name[:-1] in REPLACED[deck]):
                continue
            if name not in got:
                notes.append(f"{deck} lacks {name} of ip/lna.spice")
            elif got[name][:2] != (a, b) or not math.isclose(got[name][2], l, rel_tol=1e-6):
                notes.append(f"{deck} {name} {got[name]} differs from ip/lna.spice {(a, b, l)}")
        for name in got:
            if name not in lna:
                notes.append(f"{deck} {name} is not in ip/lna.spice")
        if rppd_geometry(text(deck), rc + "c") != rppd_geometry(core, rc):
            notes.append(f"{deck} {rc}c differs from ip/lna_core.spice {rc}")
    return notes


def tank_coil(lna, k):
    """The stage-k tank coil with its lead inductor (ip/lna.spice XLCk + XLCkL)."""
    return lna[f"XLC{k}"][2] + (lna[f"XLC{k}L"][2] if f"XLC{k}L" in lna else 0.0)


# signoff sim

def has_layout(cell="lna_core"):
    cfg = tomllib.loads(text(CONFIG))
    for c in cfg.get("cell", []):
        if c.get("name") == cell and c.get("layout"):
            return c["layout"]
    return None


def sim(bench, view="schematic"):
    """Figures of one flow deck at tt, on the schematic or on the extracted core."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"]
    if view == "schematic":
        cmd.append("--schematic")
    res = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    figs = parse_sim(res.stdout, bench)
    if res.returncode != 0 or not figs:
        raise FlowError(f"{' '.join(cmd)} failed:\n{res.stdout}{res.stderr}")
    if view == "extracted" and "Schematic of lna_core" in res.stdout:
        raise FlowError(f"{' '.join(cmd)} ran the schematic of lna_core, not its extraction")
    return figs


def parse_sim(out, bench):
    """Figures of the line 'BENCH tt: a=1, b=2' that `signoff sim` prints."""
    for line in out.splitlines():
        if line.startswith(f"{bench} tt:"):
            figs = {}
            for item in line.split(":", 1)[1].split(","):
                if "=" in item:
                    k, v = item.split("=", 1)
                    try:
                        figs[k.strip()] = float(v)
                    except ValueError:
                        pass
            return figs
    return {}


# the tank relations on a measured node

def tank(f0, ql, node):
    """cdflow tank on a measured tank node (dict with cout_ff, rest_r_ohm).

    The node is everything on it but its coil, so all its capacitance is Cout. RC is
    measured on a copy, and the rest is the tank's load.
    """
    return size(f0, f0 / ql, OPEN, node["cout_ff"] * 1e-15, qcoil=QCOIL)


def tank_cmd(f0, ql, node):
    return (f"python3 -m cdflow tank --f0 {f0 / 1e9:g}e9 --bw {f0 / ql / 1e9:.4g}e9 --rout {OPEN:g} "
            f"--cout {node['cout_ff']:.4g}")


def resonance(lc, node):
    """f0 and QL of the node with a coil lc (parallel loss QCOIL*w0*lc) and its RC."""
    c = node["cout_ff"] * 1e-15
    f0 = 1 / (2 * math.pi * math.sqrt(lc * c))
    w0 = 2 * math.pi * f0
    g = 1 / node["rout_ohm"] + 1 / (QCOIL * w0 * lc)
    return f0, w0 * c / g


def retune(lc, ref, ext):
    """Coil and RC that give the extracted node the reference node's f0 and QL with the
    coil lc: LC scales with the node's capacitance (cdflow tank's resonance relation), and RC
    makes up the loaded conductance w0*C/QL less the rest of the node and the coil's loss."""
    f0, ql = resonance(lc, ref)
    w0 = 2 * math.pi * f0
    c = ext["cout_ff"] * 1e-15
    lc_new = lc * ref["cout_ff"] / ext["cout_ff"]
    g_rc = w0 * c / ql - 1 / ext["rest_r_ohm"] - 1 / (QCOIL * w0 * lc_new)
    if g_rc <= 0:
        raise FlowError(f"the extracted node alone loads the tank below QL {ql:.3g}: no RC holds it")
    return lc_new, 1 / g_rc


# the steps

def step_ft():
    from . import ft
    from .design import STAGES
    pts = ft.sweep("tt")
    pk = ft.peak(pts)
    print(f"fT (npn13G2 Nx=1, VCE 1.2 V, tt): peak {pk.ft / 1e9:.0f} GHz at "
          f"{pk.jc_ma_um2:.1f} mA/um2 ({pk.ic * 1e3:.2f} mA a unit)")
    for st in STAGES:
        per = st.current_ma / st.units
        jc = per / ft.EMITTER_UM2
        print(f"  {st.name:13s} {per:.3f} mA a unit = {jc:5.2f} mA/um2 ({jc / pk.jc_ma_um2:.2f} of peak), "
              f"fT {ft.ft_at(pts, per * 1e-3) / 1e9:.0f} GHz")
    print("  [ip/mixer.spice XQG1-5: " + quote(r"(fT ~ \d+ GHz)", comments("ip/mixer.spice"), "{}") +
          " at 0.2 mA a unit, from its char bench at the Gm's own VCE]")


def show_model(title, m):
    print(f"{title}: gm {m['gm_ms']:.1f} mS, Rin {m['rin_ohm']:.0f} || Cin {m['cin_ff']:.1f} fF, "
          f"Rout {m['rout_ohm']:.1f} || Cout {m['cout_ff']:.1f} fF (RC {m['rc_ohm']:.1f}, rest "
          f"{m['rest_r_ohm']:.0f}); stages at {m['ic_lna1_ma']:.2f} and {m['ic_lna2_ma']:.2f} mA")


def step_lna(views):
    lna = coils(text("ip/lna.spice"))
    models = {(v, k): sim(f"cas{k}", v) for v in views for k in (1, 2)}
    for k, ports in ((1, "port 1 the Q1 bases, port 2 lc1_c"),
                     (2, "port 1 lc1_c (the stage-1 node, through XCK), port 2 lc2_c")):
        print(f"stage {k} at 26 GHz ({ports}):")
        for v in views:
            show_model(f"  {v}", models[(v, k)])
    print("tanks (`cdflow tank` on the measured node: Cout = the node, Rout open, the rest is the load):")
    for k in (1, 2):
        f0, ql = TANKS[k]
        lc_nl = tank_coil(lna, k)
        rc = models[(views[0], k)]["rc_ohm"]
        print(f"  LC{k}, RC{k} [ip/lna.spice XLC{k} with its lead: {lc_nl * 1e12:.0f}p; ip/lna_core.spice "
              f"XRC{k}: {rc:.1f} ohm at 26 GHz]; sized for f0 {f0 / 1e9:g} GHz, QL {ql:g}")
        for v, node in [("sized", SIZED[k])] + [(v, models[(v, k)]) for v in views]:
            t = tank(f0, ql, node)
            fr, qlr = resonance(lc_nl, node)
            print(f"    {v}: {tank_cmd(f0, ql, node)}")
            print(f"      LC{k} = {t.lc * 1e12:.0f} pH, RCmax {t.rcmax:.0f} ohm, rload_match {t.rload:.0f} ohm "
                  f"(load {node['rest_r_ohm']:.0f}); XLC{k} and RC{k} on this node: f0 {fr / 1e9:.2f} GHz, QL {qlr:.2f}")
        if "extracted" in views:
            ext = models[("extracted", k)]
            lc_sz = SIZED[k]["lc_h"]
            f_ref, ql_ref = resonance(lc_sz, SIZED[k])
            f_ext, ql_ext = resonance(lc_sz, ext)
            lc_new, rc_new = retune(lc_sz, SIZED[k], ext)
            f_now, ql_now = resonance(lc_nl, ext)
            shift = (f_ext / f_ref - 1) * 100
            print(f"    extracted against sized, with the sized coil ({lc_sz * 1e12:.0f} pH with its lead): node "
                  f"{ext['cout_ff'] - SIZED[k]['cout_ff']:+.1f} fF, f0 {shift:+.1f} % ({f_ref / 1e9:.2f} -> "
                  f"{f_ext / 1e9:.2f} GHz), QL {ql_ref:.2f} -> {ql_ext:.2f}; retuned LC{k} = {lc_new * 1e12:.0f} pH "
                  f"with its lead (XLC{k} {(lc_new - lc_nl + lna[f'XLC{k}'][2]) * 1e12:.0f}p), RC{k} = "
                  f"{rc_new:.0f} ohm (the sized f0 and QL)")
            verdict = ("retune due" if abs(shift) > RETUNE_PCT else "within the retune threshold")
            print(f"    netlist on the extracted node: XLC{k} with its lead {lc_nl * 1e12:.0f} pH gives f0 "
                  f"{f_now / 1e9:.2f} GHz ({(f_now / f_ref - 1) * 100:+.1f} % from sized), QL {ql_now:.2f} "
                  f"[{verdict}: f0 moved {shift:+.1f} % against {RETUNE_PCT:g} %]")


def step_mixer():
    mixer = comments("ip/mixer.spice")
    m = sim("gmsw")
    z = 1 / complex(1 / m["rin_ohm"], 2 * math.pi * 26e9 * m["cin_ff"] * 1e-15)
    print("mixer Gm + switching pair at 26 GHz (LO at DC balance; port 2 the supply pin):")
    print(f"  Rin {m['rin_ohm']:.1f} ohm || Cin {m['cin_ff']:.1f} fF, Zin {z.real:.1f} {z.imag:+.1f}j ohm "
          "[ip/mixer.spice: " + quote(r"Zin = ([\d.]+ - j[\d.]+) ohm \(Rin ([\d.]+) ohm \|\| Cin ([\d.]+) fF",
                                      mixer, "Zin {0}, Rin {1} || Cin {2} fF") + "]")
    print(f"  gm per switch collector, |Y21| / 2: {m['gm_ms'] / 2:.1f} mS [ip/mixer.spice: " +
          quote(r"gm = ([\d.]+) mS per switch collector", mixer, "{} mS") +
          "]; a collector's Rout || Cout, and so the IF load, cannot be reached at the cell's ports")


def step_budget():
    arch = [Stage("lna", 14, 3.5, -6), Stage("mix", 3.5, 14, 2), Stage("ifbuf", -1.5, 0, 16.5)]
    g, nf, iip3 = cascade(arch)
    print("budget (LNA 14 dB, 3.5 dB, -6 dBm; mixer 3.5 dB, 14 dB, +2 dBm; ifbuf -1.5 dB, OIP3 +15 dBm):")
    print("  python3 -m cdflow budget --stage lna:14:3.5:-6 --stage mix:3.5:14:2 --stage ifbuf:-1.5:0:16.5 --bw 2e9")
    print(f"  gain {g:.1f} dB, NF {nf:.2f} dB, IIP3 {iip3:.1f} dBm, SFDR {sfdr_db(iip3, nf, 2e9):.1f} dB in 2 GHz "
          f"[budgeted: 16 dB, about 5 dB, -13.2 dBm, about 42 dB]")


def main():
    """fT, the composite models (schematic, and extracted where flow/flow.toml draws the core),
    the LNA's tanks and the budget, each beside the netlist value it sets or checks."""
    try:
        views = ["schematic"]
        gds = has_layout()
        if gds:
            if not Path(gds).is_file():
                raise FlowError(f"{CONFIG} gives lna_core the layout {gds}, which is missing: run `make layout`")
            views.append("extracted")
        for note in check_decks():
            print(f"warning: {note}")
        print("fT sweep (cdflow.ft) ...", flush=True)
        step_ft()
        print(f"LNA cascodes on the {' and '.join(views)} core ...", flush=True)
        step_lna(views)
        print("mixer Gm with its switching pair ...", flush=True)
        step_mixer()
        step_budget()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
