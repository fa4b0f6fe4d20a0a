"""The composite-device flow at tt, end to end (`make flow`):  python3 -m cdflow.flow

  1. fT of npn13G2 over current density, and each stage's density (cdflow.ft);
  2. the composite models: the decks of flow/flow.toml (cas1, cas2, gmsw) through
     `signoff sim flow/flow.toml BENCH --corner tt --samples 0`, on the schematic, and on
     the extracted core too where flow/flow.toml gives lna_core a layout;
  3. the LNA's two tuned loads (cdflow.tuned_load, as `python3 -m cdflow tank`);
  4. the cascade budget of the plan of record (cdflow.budget).

Each result is printed beside the netlist value it sets or checks, read from ip/ (the
instances, and the comments that quote the development runs).  Tank node (cas1, cas2 port 2):
everything on the node but its coil, so Cout is the node's capacitance; RC's conductance is
measured on a copy of RC, and the rest (the cascode's output with the next stage's input, or
the output network) is the tank's load: the cell's ports cannot split the cascode's own Rout
(8-10 kohm in the quoted runs, 2-4 % of the node's conductance) from it, so `cdflow tank` takes
Rout as open and RCmax comes out 2-3 % below the quoted sizing.  On the extracted core each
tank is retuned against the node it was sized on (SIZED): the coil and RC that give back that
node's f0 and QL.
"""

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
# The tank nodes as the tanks were sized: the schematic with its estimated wire loads (15 fF on
# each tank node, 10 fF on the others), which the drawn core's schematic no longer carries
# (`signoff sim flow/flow.toml cas1|cas2 --corner tt --samples 0` at commit eb2aa1a).  The
# extracted node is retuned against these.
SIZED = {1: {"cout_ff": 95.695, "rout_ohm": 84.44, "rc_ohm": 130.8, "rest_r_ohm": 238.24},
         2: {"cout_ff": 95.592, "rout_ohm": 105.63, "rc_ohm": 251.56, "rest_r_ohm": 182.08}}
OPEN = 1e9  # ohm: Rout taken as open in the tank relations (see above)
QCOIL = 15.0


# --- the netlists' values --------------------------------------------------------------------

def text(path):
    return Path(path).read_text()


def comments(path):
    """A netlist with its comment lines run together, so that a quote may wrap."""
    return re.sub(r"\s*\n\*\s*", " ", text(path))


def find(pattern, src, what, flags=re.S):
    m = re.search(pattern, src, flags)
    if not m:
        raise FlowError(f"{what}: not found (pattern {pattern!r})")
    return [float(g) for g in m.groups()]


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


def check_decks():
    """The decks copy coils and RC from ip/: say where a copy has drifted."""
    lna = coils(text("ip/lna.spice"))
    core = text("ip/lna_core.spice")
    notes = []
    for deck, rc in (("flow/cas1.sp", "XRC1"), ("flow/cas2.sp", "XRC2")):
        src = text(deck)
        for name, (_, _, l) in coils(src).items():
            if name in lna and not math.isclose(lna[name][2], l, rel_tol=1e-6):
                notes.append(f"{deck} {name} l={l:g}, ip/lna.spice {lna[name][2]:g}")
        if rppd_geometry(src, rc + "c") != rppd_geometry(core, rc):
            notes.append(f"{deck} {rc}c differs from ip/lna_core.spice {rc}")
    return notes


# --- signoff sim -----------------------------------------------------------------------------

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


# --- the tank relations on a measured node ---------------------------------------------------

def tank(f0, ql, node):
    """cdflow tank on a measured tank node (dict with cout_ff, rest_r_ohm): the rest of
    the node is the load, Rout open, all the node's capacitance in Cout."""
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


# --- the steps -------------------------------------------------------------------------------

def step_ft():
    from . import ft
    from .design import STAGES
    pts = ft.sweep("tt")
    pk = ft.peak(pts)
    mixer = text("ip/mixer.spice")
    print(f"fT (npn13G2 Nx=1, VCE 1.2 V, tt): peak {pk.ft / 1e9:.0f} GHz at "
          f"{pk.jc_ma_um2:.1f} mA/um2 ({pk.ic * 1e3:.2f} mA a unit)")
    for st in STAGES:
        per = st.current_ma / st.units
        jc = per / ft.EMITTER_UM2
        print(f"  {st.name:13s} {per:.3f} mA a unit = {jc:5.2f} mA/um2 ({jc / pk.jc_ma_um2:.2f} of peak), "
              f"fT {ft.ft_at(pts, per * 1e-3) / 1e9:.0f} GHz")
    q = find(r"fT ~ (\d+) GHz", mixer, "ip/mixer.spice fT of the Gm")
    print(f"  (ip/mixer.spice XQG1-5: fT ~ {q[0]:.0f} GHz at 0.2 mA a unit, its char bench at the Gm's VCE)")


def show_model(title, m):
    print(f"{title}: gm {m['gm_ms']:.1f} mS, Rin {m['rin_ohm']:.0f} || Cin {m['cin_ff']:.1f} fF, "
          f"Rout {m['rout_ohm']:.1f} || Cout {m['cout_ff']:.1f} fF (RC {m['rc_ohm']:.1f}, rest "
          f"{m['rest_r_ohm']:.0f}); stages at {m['ic_lna1_ma']:.2f} and {m['ic_lna2_ma']:.2f} mA")


def step_lna(views):
    core = text("ip/lna_core.spice")
    lna = coils(text("ip/lna.spice"))
    models = {(v, k): sim(f"cas{k}", v) for v in views for k in (1, 2)}
    for k in (1, 2):
        gm, rin, cin, rout, cout = find(
            rf"stage {k}: \|Y21\| = ([\d.]+) mS, Rin ([\d.]+) ohm \|\| Cin ([\d.]+) fF, "
            rf"Rout ([\d.]+) kohm \|\| Cout ([\d.]+) fF", core, f"ip/lna_core.spice stage {k} model")
        ports = "port 1 Q1 bases, port 2 lc1_c" if k == 1 else "port 1 lc1_c (the stage-1 node, XCK), port 2 lc2_c"
        print(f"stage {k} ({ports}) [ip/lna_core.spice: {gm} mS, {rin:.0f} || {cin} fF, {rout} k || {cout} fF]")
        for v in views:
            show_model(f"  {v}", models[(v, k)])
    print("tanks (`cdflow tank` on the measured node: Cout = the node, Rout open, the rest is the load):")
    for k in (1, 2):
        line = re.search(rf"^XRC{k}\s.*$", core, re.M).group(0)
        rc_nl, cnode_nl = find(rf"RC{k} (\d+) ohm: node C ([\d.]+) fF", line, f"XRC{k} comment")
        f0, ql = find(r"cdflow tank \(f0 ([\d.]+) GHz, QL ([\d.]+)", line, f"XRC{k} tank call")
        f0_nl, ql_nl = find(r"-> f0 ([\d.]+) GHz.*?QL ([\d.]+)", line, f"XRC{k} f0, QL")
        rcmax_nl, = find(r"RCmax ([\d.]+) ohm", line, f"XRC{k} RCmax")
        lc_nl = lna[f"XLC{k}"][2]
        print(f"  LC{k}/RC{k} [ip/lna.spice XLC{k} {lc_nl * 1e12:.0f}p; ip/lna_core.spice RC{k} {rc_nl:.0f} ohm, "
              f"node {cnode_nl} fF, f0 {f0_nl} GHz, QL {ql_nl}; RCmax {rcmax_nl:.0f} ohm]")
        nodes = [("sized", SIZED[k])] + [(v, models[(v, k)]) for v in views]
        for v, node in nodes:
            t = tank(f0 * 1e9, ql, node)
            fr, qlr = resonance(lc_nl, node)
            print(f"    {v}: {tank_cmd(f0 * 1e9, ql, node)}")
            print(f"      LC{k} = {t.lc * 1e12:.0f} pH, RCmax {t.rcmax:.0f} ohm, rload_match {t.rload:.0f} ohm "
                  f"(load {node['rest_r_ohm']:.0f}); XLC{k} and RC{k} on this node: f0 {fr / 1e9:.2f} GHz, QL {qlr:.2f}")
        if "extracted" in views:
            ext = models[("extracted", k)]
            f_ref, ql_ref = resonance(lc_nl, SIZED[k])
            f_ext, ql_ext = resonance(lc_nl, ext)
            lc_new, rc_new = retune(lc_nl, SIZED[k], ext)
            print(f"    extracted against sized: node {ext['cout_ff'] - SIZED[k]['cout_ff']:+.1f} fF, f0 "
                  f"{(f_ext / f_ref - 1) * 100:+.1f} % ({f_ref / 1e9:.2f} -> {f_ext / 1e9:.2f} GHz), QL "
                  f"{ql_ref:.2f} -> {ql_ext:.2f}; retuned LC{k} = {lc_new * 1e12:.0f} pH, RC{k} = {rc_new:.0f} ohm "
                  f"(the sized f0 and QL)")


def step_mixer():
    mixer = comments("ip/mixer.spice")
    m = sim("gmsw")
    zr, zi = find(r"Zin = ([\d.]+) - j([\d.]+) ohm", mixer, "ip/mixer.spice Zin")
    rin, cin = find(r"Rin ([\d.]+) ohm \|\| Cin ([\d.]+) fF seen at rf", mixer, "ip/mixer.spice Rin")
    gm, = find(r"gm = ([\d.]+) mS per switch collector", mixer, "ip/mixer.spice gm")
    w = 2 * math.pi * 26e9
    y = complex(1 / m["rin_ohm"], w * m["cin_ff"] * 1e-15)
    z = 1 / y
    print(f"mixer Gm + switching pair (LO at DC balance; port 2 the supply pin): Rin {m['rin_ohm']:.1f} ohm "
          f"|| Cin {m['cin_ff']:.1f} fF, Zin {z.real:.1f} {z.imag:+.1f}j ohm "
          f"[ip/mixer.spice: {rin:.0f} || {cin:.0f} fF, {zr} - j{zi}]")
    print(f"  gm per switch collector (|Y21| / 2) {m['gm_ms'] / 2:.1f} mS [ip/mixer.spice: {gm} mS]; "
          f"Rout || Cout per collector and the IF load: not reachable at the cell's ports")


def step_budget():
    arch = [Stage("lna", 14, 3.5, -6), Stage("mix", 3.5, 14, 2), Stage("ifbuf", -1.5, 0, 16.5)]
    g, nf, iip3 = cascade(arch)
    print("budget (the plan of record, \"Blocks and budgets\": LNA 14 dB, 3.5 dB, -6 dBm; mixer 3.5 dB, "
          "14 dB, +2 dBm; ifbuf -1.5 dB, OIP3 +15 dBm):")
    print("  python3 -m cdflow budget --stage lna:14:3.5:-6 --stage mix:3.5:14:2 --stage ifbuf:-1.5:0:16.5 --bw 2e9")
    print(f"  gain {g:.1f} dB, NF {nf:.2f} dB, IIP3 {iip3:.1f} dBm, SFDR {sfdr_db(iip3, nf, 2e9):.1f} dB in 2 GHz "
          f"[plan: 16 dB, about 5 dB, -13.2 dBm, about 42 dB]")


def main():
    try:
        views = ["schematic"]
        gds = has_layout()
        if gds:
            if not Path(gds).is_file():
                raise FlowError(f"{CONFIG} gives lna_core the layout {gds}, which is missing: run `make layout`")
            views.append("extracted")
        for note in check_decks():
            print(f"warning: {note}")
        step_ft()
        step_lna(views)
        step_mixer()
        step_budget()
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
