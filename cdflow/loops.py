"""Loop gain of the bias cell and the cascode-base regulator."""

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import FlowError
from .model import Runner, command_bench_env
from .spice import read_wrdata
from .post import emit, main_guard

# terminal order of the kit's devices
TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
}

F_START = 1e3
F_STOP = 100e9


@dataclass(frozen=True)
class Break:
    """Where a loop is broken: the one device of `model` in `cell` whose terminals sit on the
    nets of `roles`, split at `terminal`; `path` is the cell's instance in the deck."""
    loop: str
    cell: str
    path: str
    model: str
    roles: tuple
    terminal: str


BREAKS = (
    Break("bias", "bias", "xbias", "sg13_hv_pmos", (("d", "x"), ("g", "gc")), "g"),
    Break("vcas", "lna_core", "xlna.xcore", "npn13g2", (("c", "vcas1"), ("b", "wcas")), "b"),
)


# netlist copy with one terminal split

def stem(net):
    """A net's name without the piece suffix that "rc" extraction adds (NET__N)."""
    return net.lower().split("__", 1)[0]


def logical_lines(text, folder=None, depth=0):
    """Lines with comments dropped, continuations joined and includes read in."""
    if depth > 10:
        raise FlowError("includes nested deeper than 10 levels")
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        body = line.strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not out:
                raise FlowError("a continuation line with nothing to continue")
            out[-1] += " " + body[1:].strip()
            continue
        words = body.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise FlowError(f"unreadable include: {body}")
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = Path(folder or ".") / path
            if not path.is_file():
                raise FlowError(f"{path}: included netlist is missing")
            out += logical_lines(path.read_text(), path.parent, depth + 1)
            continue
        out.append(body)
    return out


def device_fields(line):
    """Name, nodes and model of an instance line (parameters dropped)."""
    words = [w for w in re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)]
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise FlowError(f"an instance without nodes or model: {line}")
    return words[0], plain[:-1], plain[-1].lower()


def cell_body(lines, cell):
    """Index range (start, end) of the lines inside .subckt CELL ... .ends, and its ports."""
    start, ports, depth = None, None, 0
    for k, line in enumerate(lines):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise FlowError(f"a .subckt without a name: {line}")
            if start is None and words[1].lower() == cell:
                start, ports = k + 1, [w.lower() for w in words[2:] if "=" not in w]
                depth = 1
            elif start is not None:
                depth += 1
        elif key == ".ends" and start is not None:
            depth -= 1
            if depth == 0:
                return start, k, ports
    if start is None:
        raise FlowError(f"no .subckt {cell} in the netlist")
    raise FlowError(f".subckt {cell} has no .ends")


def find_device(lines, brk):
    """Index of the one instance that `brk` describes; none or several is an error."""
    start, end, _ = cell_body(lines, brk.cell)
    terms = TERMINALS[brk.model]
    found = []
    for k in range(start, end):
        line = lines[k]
        if line[0].lower() not in "xmq" or line.startswith("."):
            continue
        name, nodes, model = device_fields(line)
        if model != brk.model:
            continue
        if len(nodes) != len(terms):
            raise FlowError(f"{name}: {len(nodes)} nodes for a {brk.model} of {len(terms)} terminals")
        on = dict(zip(terms, nodes))
        if all(stem(on[role]) == net for role, net in brk.roles):
            found.append(k)
    where = ", ".join(f"{role} on {net}" for role, net in brk.roles)
    if not found:
        raise FlowError(f"{brk.loop} loop: no {brk.model} in {brk.cell} with {where}")
    if len(found) > 1:
        names = ", ".join(device_fields(lines[k])[0] for k in found)
        raise FlowError(f"{brk.loop} loop: {len(found)} devices in {brk.cell} with {where} ({names})")
    return found[0]


def split_terminal(lines, brk):
    """A copy of `lines` with the device's terminal on a net of its own.  Returns the copy, the
    net (piece) that drives the terminal and the new net."""
    k = find_device(lines, brk)
    start, end, ports = cell_body(lines, brk.cell)
    words = re.findall(r"\{[^}]*\}|'[^']*'|\S+", lines[k])
    slot = 1 + TERMINALS[brk.model].index(brk.terminal)
    piece = words[slot]
    if piece.lower() in ports:
        raise FlowError(f"{brk.loop} loop: net {piece} is a port of {brk.cell}, not reachable inside it")
    new = f"{stem(piece)}_probe"
    used = set()
    for line in lines[start:end]:
        used.update(w.lower() for w in line.split()[1:])
    if new in used:
        raise FlowError(f"{brk.loop} loop: net {new} already exists in {brk.cell}")
    words[slot] = new
    out = list(lines)
    out[k] = " ".join(words)
    return out, piece.lower(), new


# loop gain from the two injections

def loop_gain(tv, ti):
    """Middlebrook's double injection in Tian's form."""
    return (tv * ti - 1) / (tv + ti + 2)


def injection_ratios(v_run, i_run, i_inj=1.0):
    """Tv and Ti from the probe records.  Each run: driving-side voltage, load-side voltage and the
    probe current from the load side to the driving side; i_inj is injected into the driving side."""
    va, vb, _ = v_run
    _, _, ip = i_run
    if np.any(vb == 0):
        raise FlowError("the voltage injection left the load side at zero")
    ix = -ip
    if np.any(ix == 0):
        raise FlowError("no current through the probe under current injection")
    tv = -va / vb
    ti = -(ix - i_inj) / ix
    return tv, ti


def check_broken(v_run, i_run):
    """The probe must sit in the loop: under voltage injection the two sides differ by the
    injected 1 V and, at low frequency, the driving side moves more than the load side (the
    loop's gain comes back), and under current injection the probe carries current."""
    va, vb, _ = v_run
    if not np.allclose(vb - va, 1.0, rtol=0, atol=1e-6):
        raise FlowError("the probe's two sides do not differ by the injected 1 V: the probe is not in place")
    if abs(va[0]) <= abs(vb[0]):
        raise FlowError(f"the driving side moves {abs(va[0]):.3g} V against the load side's {abs(vb[0]):.3g} V "
                        f"at {1e3:g} Hz: the probe is not in the loop")
    if abs(i_run[2][0]) == 0:
        raise FlowError("the probe carries no current under current injection")


def margins(f, t):
    """Phase margin (worst unity-gain crossing), its frequency, and gain margin (worst crossing of
    180 degrees) of loop gain t."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    db = 20 * np.log10(np.abs(t))
    logf = np.log10(f)

    # Phase is followed from the lowest frequency, where negative feedback puts it within 90
    # degrees of zero, so a crossing past -180 degrees reads as a negative margin.
    if t.real[0] <= 0:
        raise FlowError(f"the loop's feedback is positive at {f[0]:g} Hz (loop gain {t[0]:.3g})")
    phase = np.degrees(np.unwrap(np.angle(t)))

    pm, f_unity = None, None
    for k in np.flatnonzero(np.sign(db[:-1]) != np.sign(db[1:])):
        x = db[k] / (db[k] - db[k + 1])
        margin = 180.0 + phase[k] + x * (phase[k + 1] - phase[k])
        if pm is None or margin < pm:
            pm, f_unity = margin, 10 ** (logf[k] + x * (logf[k + 1] - logf[k]))
    if pm is None:
        where = "above" if db[0] > 0 else "below"
        raise FlowError(f"the loop gain stays {where} unity from {f[0]:g} to {f[-1]:g} Hz: no phase margin")

    gm = None
    im = t.imag
    for k in np.flatnonzero(np.sign(im[:-1]) != np.sign(im[1:])):
        if t.real[k] + t.real[k + 1] >= 0:
            continue
        x = im[k] / (im[k] - im[k + 1])
        margin = -(db[k] + x * (db[k + 1] - db[k]))
        gm = margin if gm is None else min(gm, margin)
    # Where the phase never reaches 180 degrees in the sweep, the loop's attenuation at the
    # sweep's end stands in as the gain margin.
    swept_out = gm is None
    if swept_out:
        if db[-1] >= 0:
            raise FlowError(f"the loop gain is above unity at {f[-1]:g} Hz: no gain margin")
        gm = -float(db[-1])
    return {"pm_deg": pm, "ugf_hz": f_unity, "gm_db": gm, "gm_at_sweep_end": swept_out}


def read_probe(path):
    """Frequency, driving-side voltage, load-side voltage and probe current of one AC run."""
    data = read_wrdata(path, ncols=9)
    f = data[:, 0]
    if not (np.array_equal(data[:, 3], f) and np.array_equal(data[:, 6], f)):
        raise FlowError(f"{path}: the vectors do not share one frequency column")
    if f[0] > F_START * (1 + 1e-9) or f[-1] < F_STOP * (1 - 1e-9):
        raise FlowError(f"{path}: the sweep must cover {F_START:g} to {F_STOP:g} Hz")
    return f, tuple(data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7))


def measure(folder, loop):
    f, v_run = read_probe(folder / f"loops_{loop}_v.txt")
    f_i, i_run = read_probe(folder / f"loops_{loop}_i.txt")
    if not np.array_equal(f, f_i):
        raise FlowError(f"loop {loop}: the two injections were not swept alike")
    check_broken(v_run, i_run)
    t = loop_gain(*injection_ratios(v_run, i_run))
    out = margins(f, t)
    out["t0_db"] = float(20 * np.log10(abs(t[0])))
    return out


def main():
    run_dir, header, netlist = command_bench_env()
    root, folder = Path.cwd(), Path(run_dir)
    source = Path(netlist)
    if not source.is_file():
        raise FlowError(f"{source}: the sign-off's netlist is missing")

    # split each loop's device
    lines = logical_lines(source.read_text(), source.parent)
    subs = {"HEADER": header, "ROOT": root}
    for brk in BREAKS:
        lines, piece, new = split_terminal(lines, brk)
        subs[f"{brk.loop.upper()}_A"] = f"{brk.path}.{piece}"
        subs[f"{brk.loop.upper()}_B"] = f"{brk.path}.{new}"
        print(f"loops: {brk.loop} loop broken at {brk.cell} {brk.terminal} terminal ({piece} / {new})")
    copy = folder / "loops_cells.spice"
    copy.write_text("\n".join(lines) + "\n")
    subs["NETLIST"] = copy

    # simulate
    r = Runner(root, folder, header, copy, decks="benches")
    text = r.run(r.deck("loops.sp", "loops.sp", subs),
                 [f"loops_{loop}_{kind}.txt" for loop in ("bias", "vcas") for kind in ("v", "i")], runs=1)
    for brk in BREAKS:
        va, vb = r.echo(text, f"{brk.loop}_a_v"), r.echo(text, f"{brk.loop}_b_v")
        if abs(va - vb) > 1e-6 or va < 0.1:
            raise FlowError(f"{brk.loop} loop: the probe's sides sit at {va:.4g} and {vb:.4g} V at DC")

    # figures
    emit("ic_lna1_ma", r.echo(text, "ic_lna1_ma"))
    emit("ic_lna2_ma", r.echo(text, "ic_lna2_ma"))
    for brk in BREAKS:
        m = measure(folder, brk.loop)
        emit(f"{brk.loop}_pm_deg", m["pm_deg"])
        emit(f"{brk.loop}_gm_db", m["gm_db"])
        emit(f"{brk.loop}_ugf_mhz", m["ugf_hz"] / 1e6)
        emit(f"{brk.loop}_t0_db", m["t0_db"])
        if m["gm_at_sweep_end"]:
            print(f"loops: the {brk.loop} loop's phase stays short of 180 degrees up to {F_STOP / 1e9:g} GHz; "
                  f"its gain margin is the loop's attenuation there")

    # report the ngspice runs' CPU, as the model bench does
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", ru.ru_utime + ru.ru_stime)
    return 0


if __name__ == "__main__":
    main_guard(main)
