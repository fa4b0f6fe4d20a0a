"""The model bench: the Verilog-A receiver model from same-corner block runs."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import FlowError
from .spice import read_wrdata, _logical_lines, _split
from .touchstone import read_wrdata_sparams, network_at
from .twotone import tone_amplitudes, dbm, two_tone_iip3
from .post import emit, main_guard

K_B = 1.380649e-23
T0 = 290.0
Z0 = 50.0
RL_IF = 100.0              # the differential IF load
F_LO = 22e9
FREQS = (24e9, 26e9, 28e9)  # the band's edges and centre: IF 2, 4, 6 GHz
P_SMALL = -40.0            # dBm available a tone, the conversion-gain runs (as the rx bench)
P_RX3T = -50.0             # dBm available a tone, the transistors' own three-tone run
P_LNA2T = -25.0            # dBm a tone, the LNA's two-tone
P_MB2T = -20.0             # dBm a tone, the mixer-with-buffer's two-tone
BUF_2T_V = 0.15            # V differential a tone, the buffer's two-tone
P_CASC2T = (-35.0, -30.0)  # dBm a tone, the model cascade's two-tone (as the rx2t bench)
CHANNEL_HZ = 2e9           # the SFDR row's channel


def emf(p_dbm):
    """EMF amplitude of a 50 ohm source of p_dbm available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (p_dbm / 10))


def db20(x):
    return 20 * math.log10(abs(x))


# ---------------------------------------------------------------------------------------------
# running ngspice

class Runner:
    def __init__(self, root, run_dir, header, netlist, osdi_dir=None, decks="model/bench"):
        self.root, self.dir = Path(root), Path(run_dir)
        self.header, self.netlist = header, netlist
        self.osdi = Path(osdi_dir) if osdi_dir else None
        self.decks = self.root / decks
        self.env = dict(os.environ, PDK="ihp-sg13g2")   # the kit's .spiceinit reads $PDK
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise FlowError(f"{init}: the kit's ngspice set-up is missing")
        shutil.copy(init, self.dir / ".spiceinit")

    def deck(self, name, out, subs):
        source = self.decks / name
        text = source.read_text()
        for k, v in subs.items():
            text = text.replace(f"@{k}@", str(v))
        left = re.findall(r"@[A-Z0-9_]+@", text)
        if left:
            raise FlowError(f"{source}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
        path = self.dir / out
        path.write_text(text)
        return path

    def run(self, deck_path, outputs, runs=1):
        """Run one deck; refuse it unless it wrote every file of `outputs`, reported `runs`
        analysis times, and printed no error."""
        for o in outputs:
            (self.dir / o).unlink(missing_ok=True)
        log = deck_path.with_suffix(".log")
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.dir, env=self.env,
                                stdout=fh, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines()
               if re.search(r"(?i)^\s*error\b|\berror:|timestep too small|singular matrix|"
                            r"no convergence|aborted", ln) and "OSDI(debug)" not in ln]
        if rc != 0 or bad:
            raise FlowError(f"{deck_path.name}: ngspice failed (exit {rc}): {(bad or ['see ' + log.name])[0].strip()}")
        n = len(re.findall(r"^Total analysis time", text, re.M))
        if n < runs:
            raise FlowError(f"{deck_path.name}: {n} of {runs} analyses finished (see {log.name})")
        for o in outputs:
            if not (self.dir / o).is_file():
                raise FlowError(f"{deck_path.name}: wrote no {o} (see {log.name})")
        return text

    def echo(self, text, name):
        m = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise FlowError(f"no line '{name} = ...' in a block run's log")
        return float(m.group(1))


def complex_cols(path, ncols):
    """Frequency and `ncols` complex vectors of a wrdata file (frequency, re, im per vector)."""
    d = read_wrdata(path, ncols=3 * ncols)
    return d[:, 0], [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(ncols)]


def at_f(f, v, f0):
    k = np.flatnonzero(np.isclose(f, f0, rtol=1e-9, atol=0))
    if k.size != 1:
        raise FlowError(f"{f0 / 1e9:g} GHz is not a point of the sweep")
    return v[k[0]]


def reactive_params(prefix_r, prefix_x, z):
    return {prefix_r: max(z.real, 0.1), prefix_x: z.imag}


def two_tone(t, x, f1, f2, tstart=None):
    """Amplitudes of the lower and upper tones and of the IM3 products 2f1-f2 and 2f2-f1."""
    im_lo, im_hi = 2 * f1 - f2, 2 * f2 - f1
    a = tone_amplitudes(t, x, [abs(im_lo), f1, f2, abs(im_hi)], tstart=tstart)
    return a[1], a[2], a[0], a[3]


def cubic_from_two_tone(a_in, y1, y3):
    """Cubic coefficient a3 (1/V^2) of y = a1*(v + a3*v^3) from a two-tone: a tone of amplitude
    a_in at the input, y1 and y3 the output's tone and IM3 amplitudes (IM3 = 3/4*|a3|*a_in^3 of
    a tone's a_in), taken as compressive."""
    if not (a_in > 0 and y1 > 0 and y3 > 0):
        raise FlowError("a two-tone amplitude is zero: no cubic term can be formed")
    return -(4.0 / 3.0) * (y3 / y1) / a_in ** 2


# ---------------------------------------------------------------------------------------------
# the block runs and their parameters

def lna_block(r, subs):
    text = r.run(r.deck("lna.sp", "lna.sp", subs), ["lna_sp.txt", "lna_noise.txt", "lna_2t.txt"], runs=2)
    ntwk = read_wrdata_sparams(r.dir / "lna_sp.txt")
    noise = read_wrdata(r.dir / "lna_noise.txt", ncols=2)
    p = {"ic_lna1_ma": r.echo(text, "ic_lna1_ma"), "ic_lna2_ma": r.echo(text, "ic_lna2_ma")}
    for f in FREQS + (18e9,):
        s = network_at(ntwk, f, "s")
        zin = Z0 * (1 + s[0, 0]) / (1 - s[0, 0])
        zout = Z0 * (1 + s[1, 1]) / (1 - s[1, 1])
        av = abs(s[1, 0]) * abs(zin + Z0) * abs(zout + Z0) / (2 * Z0 * abs(zin))
        vn = float(np.interp(f, noise[:, 0], noise[:, 1]))
        fac = vn ** 2 / (4 * K_B * T0 * Z0)
        p[f"{f / 1e9:g}"] = {"s11_db": db20(s[0, 0]), "s21_db": db20(s[1, 0]), "s22_db": db20(s[1, 1]),
                             "zin": [zin.real, zin.imag], "zout": [zout.real, zout.imag],
                             "av": av, "f": fac}
    d = read_wrdata(r.dir / "lna_2t.txt", ncols=4)
    t = d[:, 0]
    ai1, ai2, _, _ = two_tone(t, d[:, 1], 26.0e9, 26.2e9)
    y1a, y1b, y3a, y3b = two_tone(t, d[:, 3], 26.0e9, 26.2e9)
    a_in, y1, y3 = (ai1 + ai2) / 2, (y1a + y1b) / 2, max(y3a, y3b)
    p["a3"] = cubic_from_two_tone(a_in, y1, y3)
    p["iip3_dbm"] = two_tone_iip3(t, d[:, 3], 26.0e9, 26.2e9, P_LNA2T, Z0)[2]
    return p


def mixer_block(r, subs):
    text = r.run(r.deck("mixer.sp", "mixer.sp", subs),
                 ["mix_s11.txt", "mix_zif.txt", "mix_zdd.txt", "mix_nbal.txt", "mix_gst.txt",
                  "mix_zc.txt", "mix_nst.txt"], runs=2)
    p = {"ic_mix_ma": r.echo(text, "ic_mix_ma"), "ifp_dc_v": r.echo(text, "ifp_dc_v"),
         "steer_vsw_v": r.echo(text, "steer_vsw_v")}
    f, (s11,) = complex_cols(r.dir / "mix_s11.txt", 1)
    fi, (zif,) = complex_cols(r.dir / "mix_zif.txt", 1)
    _, (zdd, ztdd) = complex_cols(r.dir / "mix_zdd.txt", 2)
    nbal = read_wrdata(r.dir / "mix_nbal.txt", ncols=2)
    fs, (vst,) = complex_cols(r.dir / "mix_gst.txt", 1)
    _, (zc,) = complex_cols(r.dir / "mix_zc.txt", 1)
    nst = read_wrdata(r.dir / "mix_nst.txt", ncols=2)
    for fr in FREQS + (18e9,):
        s = at_f(f, s11, fr)
        zin = Z0 * (1 + s) / (1 - s)
        fif = abs(fr - F_LO)
        entry = {"s11_db": db20(s), "zin": [zin.real, zin.imag]}
        if fr in FREQS:
            z = at_f(fi, zif, fif)
            entry["zif"] = [z.real, z.imag]
            entry["zdd_if"] = abs(at_f(fi, zdd, fif))
            entry["zdd_if_re"] = float(at_f(fi, zdd, fif).real)
            entry["ztdd_if"] = abs(at_f(fi, ztdd, fif))
            entry["nbal_if"] = float(np.interp(fif, nbal[:, 0], nbal[:, 1]))
        # full steering: the on collector's current from the source EMF, and the noise factor
        gm = at_f(fs, vst, fr) / at_f(fs, zc, fr)
        vn = float(np.interp(fr, nst[:, 0], nst[:, 1]))
        entry["gm_steer"] = abs(gm)
        entry["gm_steer_port"] = abs(gm) * abs(zin + Z0) / abs(zin)
        entry["f_steer"] = vn ** 2 / (4 * K_B * T0 * Z0)
        p[f"{fr / 1e9:g}"] = entry
    return p


def netlist_device(text, subckt, name):
    """The instance line `name` of subcircuit `subckt`, as (nodes, device, parameters); refused
    unless the netlist holds exactly one."""
    found, inside = [], False
    for line in _logical_lines(text):
        w = _split(line)
        kw = w[0].lower()
        if kw == ".subckt":
            inside = len(w) > 1 and w[1].lower() == subckt
        elif kw == ".ends":
            inside = False
        elif inside and kw == name.lower():
            args = [a for a in w[1:] if "=" not in a]
            found.append((args[:-1], args[-1], [a for a in w[1:] if "=" in a]))
    if len(found) != 1:
        raise FlowError(f"{name} of subcircuit {subckt}: {len(found)} instances in the netlist, not one")
    return found[0]


def lo_parts_block(r, subs):
    text = Path(r.netlist).read_text()
    lines = {}
    for key, name, node in (("CAP", "XCLOP", "nc"), ("RES", "XRLOP", "nr")):
        nodes, device, params = netlist_device(text, "mixer", name)
        lines[key] = " ".join([f"X{key.lower()}", node] + ["0"] * (len(nodes) - 1) + [device] + params)
    r.run(r.deck("lo_parts.sp", "lo_parts.sp", dict(subs, **lines)), ["lo_parts.txt"], runs=1)
    _, (zc, zr) = complex_cols(r.dir / "lo_parts.txt", 2)
    w = 2 * math.pi * F_LO
    if not (zc[0].imag < 0 and zr[0].real > 0):
        raise FlowError(f"the LO parts read Zc = {zc[0]:.4g} and Zr = {zr[0]:.4g} ohm at 22 GHz: "
                        "not a capacitor and a resistor")
    return {"clo": -1 / (w * zc[0].imag), "rlo": zr[0].real, "clo_line": lines["CAP"], "rlo_line": lines["RES"]}


def gmsw_block(r, subs):
    r.run(r.deck("gmsw.sp", "gmsw.sp", subs), ["gmsw.txt"], runs=1)
    ntwk = read_wrdata_sparams(r.dir / "gmsw.txt")
    p = {}
    for f in FREQS + (18e9,):
        y21 = complex(network_at(ntwk, f, "y")[1, 0])
        p[f"{f / 1e9:g}"] = {"gm": abs(y21), "gm_phase_deg": math.degrees(math.atan2(y21.imag, y21.real))}
    return p


def am_by_equation(gm, ztdd):
    """The mixer module's gain am from the transconductance gm (both collectors' current per volt
    at the rf port) and the transimpedance |Zt_dd| from a differential collector current to the
    open IF port.  Hard switching gives an open IF voltage of gm*Zt_dd*V/pi for an RF amplitude V,
    and the module gives am*V*2/pi."""
    return gm * ztdd / 2


def ifbuf_block(r, subs, vicm):
    text = r.run(r.deck("ifbuf.sp", "ifbuf.sp", dict(subs, VICM=f"{vicm:.6g}", BUF2T=f"{BUF_2T_V:g}")),
                 ["buf_ac.txt", "buf_zout.txt", "buf_noise.txt", "buf_2t.txt"], runs=2)
    p = {"ic_buf_ma": r.echo(text, "ic_buf_ma"),
         "isink": (r.echo(text, "isink_p_ma") + r.echo(text, "isink_n_ma")) / 2 * 1e-3}
    f, (g, ivp) = complex_cols(r.dir / "buf_ac.txt", 2)
    _, (zm,) = complex_cols(r.dir / "buf_zout.txt", 1)
    nz = read_wrdata(r.dir / "buf_noise.txt", ncols=2)
    for fif in (2e9, 4e9, 6e9):
        w = 2 * math.pi * fif
        y = -at_f(f, ivp, fif) / 0.5            # into the p input, for 0.5 V on it
        zl = Z0 + 1 / (1j * w * 100e-12)
        zth = 1 / (1 / at_f(f, zm, fif) - 1 / zl)
        rout = max(zth.real, 0.1)
        gl = at_f(f, g, fif)
        p[f"{fif / 1e9:g}"] = {"rin": 1 / y.real if y.real > 0 else 1e9, "cin": max(y.imag / w, 0.0),
                               "rout": rout, "ab": abs(gl) * abs(zl + rout) / Z0, "gain_db": db20(gl),
                               "en": float(np.interp(fif, nz[:, 0], nz[:, 1])) / abs(gl)}
    d = read_wrdata(r.dir / "buf_2t.txt", ncols=4)
    t = d[:, 0]
    ai1, ai2, _, _ = two_tone(t, d[:, 1], 4.0e9, 4.2e9)
    y1a, y1b, y3a, y3b = two_tone(t, d[:, 3], 4.0e9, 4.2e9)
    p["a3"] = cubic_from_two_tone((ai1 + ai2) / 2, (y1a + y1b) / 2, max(y3a, y3b))
    p["im3_ratio"] = max(y3a, y3b) / ((y1a + y1b) / 2)
    return p


def cg_from_record(path, freqs, p_dbm, tstart=None):
    """Conversion gain (dB) of each RF tone: IF power into the 100 ohm load over available power."""
    d = read_wrdata(path)
    ifs = [abs(f - F_LO) for f in freqs]
    a = tone_amplitudes(d[:, 0], d[:, 1], ifs, tstart=tstart)
    return [dbm(x, RL_IF) - p_dbm for x in a]


def im3_from_record(path, p_dbm):
    """(tone dBm, IM3 dBm, IIP3 dBm, IM3/tone amplitude ratio) of a 26.0/26.2 GHz two-tone at the IF
    load, read as the rx2t bench reads the transistors' (cdflow.twotone.two_tone_iip3: the weaker
    tone, the stronger product)."""
    d = read_wrdata(path)
    return two_tone_iip3(d[:, 0], d[:, 1], 4.0e9, 4.2e9, p_dbm, RL_IF, also=(26.0e9, 26.2e9, F_LO))


def mixbuf_block(r, subs):
    text = r.run(r.deck("mixbuf.sp", "mixbuf.sp", subs), ["mixbuf_3t.txt", "mixbuf_2t.txt"], runs=2)
    p = {"cg_db": dict(zip([f"{f / 1e9:g}" for f in FREQS],
                           cg_from_record(r.dir / "mixbuf_3t.txt", FREQS, P_SMALL)))}
    d = read_wrdata(r.dir / "mixbuf_3t.txt", ncols=4)
    p["vlo_v"] = float(tone_amplitudes(d[:, 0], d[:, 3], [F_LO])[0])
    pf, pi, iip3, ratio = im3_from_record(r.dir / "mixbuf_2t.txt", P_MB2T)
    p.update(im3_ratio=ratio, iip3_dbm=iip3, im3_dbc=pi - pf)
    return p


def rx_block(r, subs):
    r.run(r.deck("rx.sp", "rx.sp", subs), ["rx_3t.txt"], runs=1)
    return dict(zip([f"{f / 1e9:g}" for f in FREQS], cg_from_record(r.dir / "rx_3t.txt", FREQS, P_RX3T)))


# ---------------------------------------------------------------------------------------------
# the model

def model_line(d):
    return " ".join(f"{k}={v:.8g}" for k, v in d.items())


def lna_params(lna, f):
    e = lna[f"{f / 1e9:g}"]
    return {"f0": f, "rin": max(e["zin"][0], 0.1), "xin": e["zin"][1], "rout": max(e["zout"][0], 0.1),
            "xout": e["zout"][1], "av": e["av"], "a3": lna["a3"],
            "en": math.sqrt(max(e["f"] - 1, 0) * 4 * K_B * T0 * Z0)}


def buf_params(buf, fif):
    e = buf[f"{fif / 1e9:g}"]
    if not e["rout"] > buf["vt"] / buf["isink"]:
        raise FlowError(f"the buffer's output resistance ({e['rout']:.4g} ohm at {fif / 1e9:g} GHz) is under "
                        f"its followers' vt/isink ({buf['vt'] / buf['isink']:.4g} ohm)")
    return {"fif": fif, "rin": e["rin"], "cin": e["cin"], "ab": e["ab"], "a3": buf.get("a3_model", buf["a3"]),
            "rout": e["rout"], "isink": buf["isink"], "vt": buf["vt"], "en": e["en"]}


def mix_params(mix, f, am=1.0, a3=0.0, en=0.0):
    e = mix[f"{f / 1e9:g}"]
    return {"f0": f, "rin": max(e["zin"][0], 0.1), "xin": e["zin"][1], "rlo": mix["rlo"], "clo": mix["clo"],
            "vk": mix["vk"], "am": am, "a3": a3, "fif": abs(f - F_LO), "rif": max(e["zif"][0], 0.1),
            "xif": e["zif"][1], "en": en}


def tones(pairs):
    """.param line of four tones (frequency, EMF amplitude); unused ones at zero amplitude."""
    pairs = list(pairs) + [(1e9, 0.0)] * (4 - len(pairs))
    return " ".join(f"f{k + 1}={f:.10g} a{k + 1}={a:.8g}" for k, (f, a) in enumerate(pairs))


class ModelRuns:
    """The model's own decks, m_mixbuf.sp and m_rx.sp: no kit, the three OSDI modules."""

    def __init__(self, r):
        self.r, self.n = r, 0

    def run(self, deck, lna, mix, buf, tone_pairs, tstop, tstart, step):
        self.n += 1
        out = f"m{self.n:02d}.txt"
        subs = {"LNA": model_line(lna) if lna else "", "MIX": model_line(mix), "BUF": model_line(buf),
                "TONES": tones(tone_pairs), "OSDI": self.r.osdi, "OUT": out,
                "TSTART": f"{tstart:.6g}", "TSTOP": f"{tstop:.6g}", "STEP": f"{step:.6g}"}
        path = self.r.deck(deck, f"m{self.n:02d}_{deck}", subs)
        self.r.run(path, [out])
        return self.r.dir / out

    def cg(self, deck, lna, mix, buf, f):
        path = self.run(deck, lna, mix, buf, [(f, emf(P_SMALL))], 4.5e-9, 3.99e-9, 1e-12)
        return cg_from_record(path, [f], P_SMALL)[0]

    def buffer_im3_ratio(self, buf, a_diff):
        path = self.run("m_ifbuf.sp", None, {}, buf, [(4.0e9, a_diff), (4.2e9, a_diff)], 7e-9, 1.99e-9, 1e-12)
        d = read_wrdata(path, ncols=4)
        y1a, y1b, y3a, y3b = two_tone(d[:, 0], d[:, 3], 4.0e9, 4.2e9)
        return max(y3a, y3b) / ((y1a + y1b) / 2)

    def two_tone(self, deck, lna, mix, buf, p_dbm):
        a = emf(p_dbm)
        path = self.run(deck, lna, mix, buf, [(26.0e9, a), (26.2e9, a)], 8e-9, 2.99e-9, 0.25e-12)
        return im3_from_record(path, p_dbm)


def secant(rho, target, x0, x1, tol_db=0.02, steps=5):
    """x with rho(x) within tol_db of target, by secant steps from x0 and x1; the last point and
    its error (dB) if none is found in `steps`."""
    pts = [(x0, rho(x0)), (x1, rho(x1))]
    for _ in range(steps):
        (xa, ya), (xb, yb) = pts[-2], pts[-1]
        if abs(db20(yb / target)) < tol_db or yb == ya:
            break
        x = xb + (target - yb) * (xb - xa) / (yb - ya)
        pts.append((x, rho(x)))
    x, y = min(pts, key=lambda q: abs(db20(q[1] / target)))
    return x, db20(y / target), len(pts)


def fit_buffer_cubic(m, buf):
    """The buffer's cubic term, so that the buffer module with its followers' junctions gives the
    transistors' IM3 over tone ratio in the buffer block run's two-tone."""
    bp = buf_params(buf, 4e9)
    return secant(lambda a3: m.buffer_im3_ratio(dict(bp, a3=a3), BUF_2T_V), buf["im3_ratio"], 0.0, buf["a3"])


def fit_mixer_cubic(m, mix, buf, mixbuf, am26):
    """The mixer's cubic term a3 at 26 GHz, so that the model's mixer with buffer in the
    mixer-with-buffer fixture gives the transistors' IM3 over tone ratio."""
    bp = buf_params(buf, 4e9)
    target = mixbuf["im3_ratio"]

    def rho(a3, with_buffer=True):
        return m.two_tone("m_mixbuf.sp", None, mix_params(mix, 26e9, am26, a3),
                          bp if with_buffer else dict(bp, a3=0.0), P_MB2T)[3]

    # first guess: the buffer's and the mixer's IM3 taken as adding; then secant steps
    rho_b = rho(0.0)
    trial = -0.5
    rho_m = rho(trial, with_buffer=False)
    pts = [(0.0, rho_b)]
    a3 = trial * (target - rho_b) / rho_m
    for _ in range(4):
        r_now = rho(a3)
        pts.append((a3, r_now))
        if abs(db20(r_now / target)) < 0.02:
            break
        (x0, y0), (x1, y1) = pts[-2], pts[-1]
        if y1 == y0:
            break
        a3 = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
    a3, r_fit = pts[-1]
    return a3, {"rho_buffer": rho_b, "rho_trial": rho_m, "steps": len(pts) - 1,
                "im3_fit_err_db": db20(r_fit / target)}


def cascade_cg(m, params):
    """Conversion gain of the model cascade at each frequency of `params`, with its own cards."""
    return {key: m.cg("m_rx.sp", p["lna"], p["mixer"], p["ifbuf"], float(p["mixer"]["f0"]))
            for key, p in params.items()}


def cg_errors(cg_model, cg_tr):
    return {key: abs(cg_model[key] - cg_tr[key]) for key in cg_model}


# ---------------------------------------------------------------------------------------------
# the receiver noise figure, an estimate by formula

def noise_estimate(lna, mix, mixbuf, temp_c, buf_en=0.0):
    """F_rx = F_LNA(26) + r18*(G18/G26)*F_LNA(18) + (F_mix - 1 - r18)/G26, r18 = |Gm18/Gm26|^2,
    with no image filter, G the LNA's |S21|^2.

    F_mix is the mixer's SSB noise factor from .noise at two static LO states: at full steering
    the on collector carries the source's and the transconductor's noise (F_st at 26 and 18 GHz);
    at the IF, the IF load's Nyquist noise and the buffer's input noise count at every LO phase,
    the switching pair's (balance noise less the load's) for the window 4*VT/(pi*V_LO), all
    referred through the square-wave conversion 1/pi and |Zdd|.  Hard switching is assumed."""
    t_k = temp_c + 273.15
    vt = K_B * t_k / 1.602176634e-19
    m26, m18 = mix["26"], mix["18"]
    delta = min(4 * vt / (math.pi * mixbuf["vlo_v"]), 1.0)
    r18 = (m18["gm_steer"] / m26["gm_steer"]) ** 2
    ref = (1 / math.pi) ** 2 * m26["gm_steer"] ** 2 * m26["zdd_if"] ** 2 * 4 * K_B * T0 * Z0
    n_load = 4 * K_B * t_k * m26["zdd_if_re"]
    n_bal = m26["nbal_if"] ** 2
    if n_bal < n_load:
        raise FlowError(f"the collectors' noise at LO balance ({n_bal:.3g} V^2/Hz) is under the IF load's "
                        f"own ({n_load:.3g} V^2/Hz): the noise runs do not agree")
    t_load, t_buf, t_sw = n_load / ref, buf_en ** 2 / ref, delta * (n_bal - n_load) / ref
    f_mix = m26["f_steer"] + r18 * m18["f_steer"] + t_load + t_buf + t_sw
    g26 = 10 ** (lna["26"]["s21_db"] / 10)
    g18 = 10 ** (lna["18"]["s21_db"] / 10)
    t_lna, t_img, t_mix = lna["26"]["f"], r18 * g18 / g26 * lna["18"]["f"], (f_mix - 1 - r18) / g26
    return {"nf_db": 10 * math.log10(t_lna + t_img + t_mix), "term_lna": t_lna, "term_image": t_img,
            "term_mixer": t_mix, "f_mix_db": 10 * math.log10(f_mix), "f_mix_steer26": m26["f_steer"],
            "f_mix_steer18": m18["f_steer"], "f_mix_gm_ratio18": r18, "r18": r18, "f_mix_if_load": t_load,
            "f_mix_if_buffer": t_buf, "f_mix_switching": t_sw,
            "delta": delta, "nf_lna26_db": 10 * math.log10(lna["26"]["f"]),
            "nf_lna18_db": 10 * math.log10(lna["18"]["f"]), "g26_db": lna["26"]["s21_db"],
            "g18_db": lna["18"]["s21_db"]}


# ---------------------------------------------------------------------------------------------

def say(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def command_bench_env():
    """The run folder, header and netlist that signoff gives a command bench."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        raise FlowError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (the sign-off's command bench)")
    return run_dir, header, netlist


def main():
    run_dir, header, netlist = command_bench_env()
    root = Path.cwd()
    osdi = root / "build" / "model"
    for m in ("lna", "mixer", "ifbuf"):
        if not (osdi / f"{m}.osdi").is_file():
            raise FlowError(f"{osdi / m}.osdi is missing: run `make model` first")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    r = Runner(root, run_dir, header, netlist, osdi)
    subs = {"HEADER": header, "NETLIST": netlist, "ROOT": root}

    # block runs, four at a time
    # The buffer's run needs the mixer's IF port voltage, so it follows the mixer's.
    def mixer_then_ifbuf():
        m = mixer_block(r, subs)
        return m, ifbuf_block(r, subs, m["ifp_dc_v"])

    def gmsw_then_lo_parts():
        return gmsw_block(r, subs), lo_parts_block(r, subs)

    say(f"block runs on the transistors in {run_dir}")
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(rx_block, r, subs), pool.submit(mixbuf_block, r, subs),
                pool.submit(lna_block, r, subs), pool.submit(mixer_then_ifbuf),
                pool.submit(gmsw_then_lo_parts)]
        cg_tr, mixbuf, lna, (mix, buf), (gmsw, lo) = [j.result() for j in jobs]
    mix["vk"] = 2 * K_B * (temp_c + 273.15) / 1.602176634e-19
    mix["clo"], mix["rlo"] = lo["clo"], lo["rlo"]
    buf["vt"] = mix["vk"] / 2

    say("block runs done; the mixer's gain by its equation, its cubic term from the two-tone")
    m = ModelRuns(r)
    am = {f"{f / 1e9:g}": am_by_equation(gmsw[f"{f / 1e9:g}"]["gm"], mix[f"{f / 1e9:g}"]["ztdd_if"])
          for f in FREQS}
    buf["a3_model"], buf["im3_fit_err_db"], _ = fit_buffer_cubic(m, buf)
    a3m, fit = fit_mixer_cubic(m, mix, buf, mixbuf, am["26"])
    ne = noise_estimate(lna, mix, mixbuf, temp_c, buf["4"]["en"])
    en_mix = math.sqrt(max(10 ** (ne["f_mix_db"] / 10) - 1, 0) * 4 * K_B * T0 * Z0)

    say("model cascade: conversion gain at 24, 26, 28 GHz and the two-tone")
    params, cg_mb = {}, {}
    for f in FREQS:
        key = f"{f / 1e9:g}"
        params[key] = {"lna": lna_params(lna, f), "mixer": mix_params(mix, f, am[key], a3m, en_mix),
                       "ifbuf": buf_params(buf, abs(f - F_LO))}
        p = params[key]
        cg_mb[key] = m.cg("m_mixbuf.sp", None, p["mixer"], p["ifbuf"], f)
    cg = cascade_cg(m, params)
    err = cg_errors(cg, cg_tr)
    p = params["26"]
    iip3 = {}
    for level in P_CASC2T:
        iip3[level] = m.two_tone("m_rx.sp", p["lna"], p["mixer"], p["ifbuf"], level)[2]
    iip3_model = min(iip3.values())
    nfloor = -174.0 + 10 * math.log10(CHANNEL_HZ) + ne["nf_db"]
    sfdr = 2.0 / 3.0 * (iip3_model - nfloor)

    (Path(run_dir) / "params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "model": params, "blocks": {
            "lna": lna, "mixer": mix, "ifbuf": buf, "mixbuf": mixbuf, "rx_cg_db": cg_tr, "gmsw": gmsw,
            "lo_parts": lo},
         "fit": fit, "noise": ne}, indent=1))

    # figures: the block runs' parameters ...
    emit("lna_ic1_ma", lna["ic_lna1_ma"])
    emit("lna_ic2_ma", lna["ic_lna2_ma"])
    emit("mix_ic_ma", mix["ic_mix_ma"])
    emit("buf_ic_ma", buf["ic_buf_ma"])
    for key in ("26",):
        e = lna[key]
        emit("lna_gain_26_db", e["s21_db"])
        emit("lna_s11_26_db", e["s11_db"])
        emit("lna_s22_26_db", e["s22_db"])
        emit("lna_zout_26_re_ohm", e["zout"][0])
        emit("lna_zout_26_im_ohm", e["zout"][1])
        emit("mix_s11_26_db", mix[key]["s11_db"])
        emit("mix_zin_26_re_ohm", mix[key]["zin"][0])
        emit("mix_zin_26_im_ohm", mix[key]["zin"][1])
    emit("lna_av_26", lna_params(lna, 26e9)["av"])
    emit("lna_a3_per_v2", lna["a3"])
    emit("lna_iip3_dbm", lna["iip3_dbm"])
    emit("buf_gain_4_db", buf["4"]["gain_db"])
    emit("buf_a3_per_v2", buf["a3_model"])
    emit("buf_a3_cubic_per_v2", buf["a3"])
    emit("buf_im3_fit_err_db", buf["im3_fit_err_db"])
    emit("buf_isink_ma", buf["isink"] * 1e3)
    emit("mix_clo_ff", mix["clo"] * 1e15)
    emit("mix_rlo_ohm", mix["rlo"])
    for f in FREQS:
        key = f"{f / 1e9:g}"
        emit(f"mix_gm_{key}_ms", gmsw[key]["gm"] * 1e3)
        emit(f"mix_gm_steer_{key}_ms", mix[key]["gm_steer_port"] * 1e3)
        emit(f"mix_ztdd_{key}_ohm", mix[key]["ztdd_if"])
        emit(f"mix_zif_{key}_ohm", abs(complex(*mix[key]["zif"])))
        emit(f"mix_am_{key}", am[key])
        emit(f"mixbuf_cg_{key}_db", mixbuf["cg_db"][key])
        emit(f"mixbuf_cg_model_{key}_db", cg_mb[key])
    emit("mix_a3_per_v2", a3m)
    emit("mixbuf_iip3_dbm", mixbuf["iip3_dbm"])
    emit("mixbuf_im3_fit_err_db", fit["im3_fit_err_db"])
    emit("vlo_v", mixbuf["vlo_v"])
    # ... the model against the transistors ...
    for f in FREQS:
        key = f"{f / 1e9:g}"
        tag = "" if key == "26" else f"_{key}"
        emit(f"cg{tag}_db", cg[key])
        emit(f"cg_tr{tag}_db", cg_tr[key])
        emit(f"cg_err{tag}_db", err[key])
    emit("iip3_m35_dbm", iip3[-35.0])
    emit("iip3_m30_dbm", iip3[-30.0])
    emit("iip3_spread_db", abs(iip3[-35.0] - iip3[-30.0]))
    emit("iip3_dbm", iip3_model)
    # ... the noise estimate and the SFDR
    for k in ("nf_lna26_db", "nf_lna18_db", "g26_db", "g18_db", "f_mix_db", "f_mix_steer26",
              "f_mix_steer18", "f_mix_gm_ratio18", "r18", "f_mix_if_load", "f_mix_if_buffer",
              "f_mix_switching", "delta",
              "term_lna", "term_image", "term_mixer"):
        emit(k, ne[k])
    emit("nf_db", ne["nf_db"])
    emit("sfdr_db", sfdr)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", ru.ru_utime + ru.ru_stime)
    return 0


if __name__ == "__main__":
    main_guard(main)
