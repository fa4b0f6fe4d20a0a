"""Readers of ngspice output and netlists."""

from pathlib import Path
import re

import numpy as np

from . import FlowError


def read_raw(path):
    """Return a list of plots; each is a dict name -> numpy array (complex where
    the plot is), plus '__title__' and '__plotname__'."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file (did the simulation run?)")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue
        head = {}
        names = []
        while i < len(lines) and not lines[i].startswith("Variables:"):
            if ":" in lines[i]:
                k, v = lines[i].split(":", 1)
                head[k.strip().lower()] = v.strip()
            i += 1
        try:
            nvar = int(head["no. variables"])
            npts = int(head["no. points"])
        except (KeyError, ValueError):
            raise FlowError(f"{path}: rawfile header without variable or point count") from None
        cplx = "complex" in head.get("flags", "").lower()
        i += 1
        for _ in range(nvar):
            parts = lines[i].split()
            names.append(parts[1])
            i += 1
        if not lines[i].startswith("Values:"):
            raise FlowError(f"{path}: expected 'Values:' at line {i + 1}")
        i += 1
        tokens = []
        need = npts * nvar
        while len(tokens) < need + npts and i < len(lines) and not lines[i].startswith("Title:"):
            tokens.extend(lines[i].split())
            i += 1
        # each point: index, then nvar values
        vals = []
        k = 0
        try:
            for _ in range(npts):
                k += 1  # the point index
                row = tokens[k:k + nvar]
                if len(row) < nvar:
                    raise IndexError
                vals.append(row)
                k += nvar
        except IndexError:
            raise FlowError(f"{path}: rawfile truncated ({len(vals)} of {npts} points)") from None
        plot = {"__title__": head.get("title", ""), "__plotname__": head.get("plotname", "")}
        for j, name in enumerate(names):
            col = [r[j] for r in vals]
            if cplx:
                arr = np.array([complex(*map(float, c.split(","))) for c in col])
            else:
                arr = np.array([float(c.split(",")[0]) for c in col])
            plot[name.lower()] = arr
        plots.append(plot)
    if not plots:
        raise FlowError(f"{path}: no plot in the rawfile")
    return plots


def read_wrdata(path, ncols=None):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file (did the simulation run?)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise FlowError(f"{path}: unparsed line ({exc})") from None
    if data.size == 0:
        raise FlowError(f"{path}: empty")
    if ncols is not None and data.shape[1] != ncols:
        raise FlowError(f"{path}: expected {ncols} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise FlowError(f"{path}: NaN or infinite values")
    return data


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def _split(line):
    # keep {expr} and 'expr' together
    return re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)


def hbt_terminals(netlist_texts, top_lines=None):
    """Flatten the netlist; return [(instance path, collector net, emitter net)]
    for every npn13G2 instance, with nets named as ngspice names them
    (x1.x2.net, ground '0', and global top-level nets as they are)."""
    subckts = {}
    top = []
    cur = None
    for text in netlist_texts:
        for line in _logical_lines(text):
            w = _split(line)
            if not w:
                continue
            kw = w[0].lower()
            if kw == ".subckt":
                ports = [p.lower() for p in w[2:] if "=" not in p]
                cur = (w[1].lower(), ports, [])
                continue
            if kw == ".ends":
                if cur:
                    subckts[cur[0]] = cur
                cur = None
                continue
            if kw.startswith("."):
                continue
            (cur[2] if cur else top).append(w)
    if top_lines is not None:
        top = [_split(l) for l in _logical_lines(top_lines)]
    found = []

    def walk(lines, netmap, prefix, depth):
        if depth > 20:
            raise FlowError("subcircuit nesting deeper than 20 levels")
        for w in lines:
            name = w[0].lower()
            if not name.startswith("x"):
                continue
            args = [a for a in w[1:] if "=" not in a]
            if not args:
                continue
            sub = args[-1].lower()
            nodes = [a.lower() for a in args[:-1]]

            def net(n):
                if n in ("0", "gnd", "gnd!"):  # ngspice ties gnd to node 0 at every level
                    return "0"
                return netmap.get(n, f"{prefix}{n}" if prefix else n)

            path = f"{prefix}{name}"
            if sub == "npn13g2":
                if len(nodes) < 3:
                    raise FlowError(f"{path}: an npn13G2 with fewer than three nodes")
                found.append((path, net(nodes[0]), net(nodes[2])))
                continue
            if sub not in subckts:
                continue  # a kit device (resistor, capacitor, MOS): no HBT inside
            _, ports, body = subckts[sub]
            if len(ports) != len(nodes):
                raise FlowError(f"{path}: {len(nodes)} nodes for subcircuit {sub} of {len(ports)} ports")
            inner = {p: net(n) for p, n in zip(ports, nodes)}
            walk(body, _Inner(inner, f"{path}."), f"{path}.", depth + 1)

    walk(top, {}, "", 0)
    return found


class _Inner(dict):
    """Port map of one subcircuit instance; internal nets get the instance prefix."""

    def __init__(self, ports, prefix):
        super().__init__(ports)
        self.prefix = prefix

    def get(self, key, default=None):
        if key in self:
            return self[key]
        return default
