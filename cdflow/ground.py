"""Ground network of the drawn LNA core."""

import argparse
import json
import math
from pathlib import Path
import re
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from . import FlowError
from .loops import device_fields, logical_lines, stem

GROUND = "vss"

# RF returns: the one device of a model whose other terminal sits on a net
RETURNS = (
    ("CE1", "cap_cmim", "le1_g"),
    ("CE2", "cap_cmim", "le2_g"),
    ("XCB1", "cap_cmim", "vcas1"),
    ("XCB2", "cap_cmim", "vcas2"),
    ("XCD1", "cap_cmim", "vcc1"),
    ("XCD2", "cap_cmim", "vcc2"),
    ("RSH", "rppd", "rfout"),
)
BOUND_RETURN = 0.1
BOUND_COMMON = 0.05
BOUND_PINS = 0.05

SCALE = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


def ohms(token, where):
    """A resistance with an optional SPICE suffix; anything else is refused."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", token.lower())
    if not m:
        raise FlowError(f"{where}: {token!r} is no resistance")
    value = float(m.group(1)) * SCALE[m.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"{where}: resistance {token} is not positive")
    return value


class Netlist:
    """Resistors, instances and ports of one extracted subcircuit."""

    def __init__(self, resistors, devices, ports):
        self.resistors = resistors
        self.devices = devices
        self.ports = ports


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such netlist (run signoff extract first)")
    return read_netlist_lines(logical_lines(path.read_text()), path.name)


def read_netlist_lines(lines, name):
    resistors, devices, ports = [], [], []
    for number, line in enumerate(lines, 1):
        line = line.split(" $", 1)[0].strip()
        words = line.split()
        key = words[0].lower()
        where = f"{name}, statement {number}"
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
        elif key[0] == "r":
            if len(words) < 4 or "=" in words[1] + words[2]:
                raise FlowError(f"{where}: unreadable resistor: {line}")
            resistors.append((words[1].lower(), words[2].lower(), ohms(words[3], where)))
        elif key[0] == "x":
            devices.append(device_fields(line))
    if not resistors:
        raise FlowError(f"{name}: no resistors (is it an rc extraction?)")
    return Netlist(resistors, devices, ports)


def plate_nodes(netlist, returns=RETURNS):
    """Node of each RF return's ground side, found by model and the net of its other end."""
    out = {}
    for name, model, net in returns:
        found = []
        for device, nodes, dmodel in netlist.devices:
            if dmodel != model:
                continue
            ends = nodes[:2]
            stems = [stem(n) for n in ends]
            if sorted(stems) == sorted([net, GROUND]) and net != GROUND:
                found.append((device, ends[stems.index(GROUND)]))
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} {model} devices between {net} and {GROUND}, "
                            "not exactly one")
        out[name] = found[0][1]
    return out


class Network:
    """A resistor network solved by nodal analysis."""

    def __init__(self, resistors):
        names = sorted({n for a, b, _ in resistors for n in (a, b)})
        self.index = {n: k for k, n in enumerate(names)}
        self.resistors = resistors

    def _matrix(self, groups):
        """Conductance matrix with the nodes of each group (and of groups that share one) joined."""
        parent = list(range(len(self.index)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for group in groups:
            first = root(self.index[group[0]])
            for node in group[1:]:
                parent[root(self.index[node])] = first
        where = {n: root(k) for n, k in self.index.items()}
        rows, cols, vals = [], [], []
        for a, b, r in self.resistors:
            i, j = where[a], where[b]
            if i == j:
                continue
            g = 1.0 / r
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            vals += [g, g, -g, -g]
        size = len(self.index)
        return coo_matrix((vals, (rows, cols)), shape=(size, size)).tocsr(), where

    def _check(self, *groups):
        for group in groups:
            if not group:
                raise FlowError("an empty node group")
            for node in group:
                if node not in self.index:
                    raise FlowError(f"node {node} is not in the resistor network")

    def voltages(self, inject, read, ground):
        """Voltage at each group of `read` for 1 A into `inject`, `ground` held at 0 V."""
        self._check(inject, ground, *read)
        matrix, where = self._matrix([inject, ground] + list(read))
        count, label = connected_components(matrix, directed=False)
        home = label[where[ground[0]]]
        for group in [inject] + list(read):
            if label[where[group[0]]] != home:
                raise FlowError(f"{group[0]} is not joined to {ground[0]} by any resistor")
        keep = np.flatnonzero(label == home)
        keep = keep[keep != where[ground[0]]]
        position = {k: p for p, k in enumerate(keep)}
        current = np.zeros(len(keep))
        if where[inject[0]] != where[ground[0]]:
            current[position[where[inject[0]]]] = 1.0
        solution = spsolve(matrix[keep][:, keep].tocsc(), current)
        if not np.all(np.isfinite(solution)):
            raise FlowError("the network solve is singular")
        out = []
        for group in read:
            k = where[group[0]]
            out.append(0.0 if k == where[ground[0]] else float(solution[position[k]]))
        return out

    def resistance(self, a, b):
        """Effective resistance between node groups a and b."""
        return self.voltages(a, [a], b)[0]

    def common(self, a, b, ground):
        """Resistance common to the paths from a and from b to ground (the transfer resistance)."""
        return self.voltages(b, [a], ground)[0]


# nodes of Magic's own network, placed by their coordinates

def read_coordinates(path):
    """Node name -> (x, y) in um from Magic's .res.ext."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    unit = None
    out = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise FlowError(f"{path.name}, line {number}: unreadable scale")
            unit = float(words[3]) / 100.0
        elif words[0] == "rnode":
            if unit is None or len(words) < 6:
                raise FlowError(f"{path.name}, line {number}: unreadable rnode")
            out[words[1].strip('"').lower()] = (float(words[4]) * unit, float(words[5]) * unit)
    if not out:
        raise FlowError(f"{path}: no rnode")
    return out


def magic_name(node, tag):
    """Magic's name of a node of the sign-off netlist: vss -> tag, vss__label7xt25 -> label7x.t25."""
    if node == GROUND:
        return tag
    piece = node.split("__", 1)[1]
    m = re.fullmatch(re.escape(tag) + r"([tn]\d+)", piece)
    if not m:
        raise FlowError(f"{node}: no piece of {tag}")
    return f"{tag}.{m.group(1)}"


def ground_tag(netlist):
    """Magic's name of the ground net (its label), read from the pieces' names."""
    tags = {re.sub(r"[tn]\d+$", "", n.split("__", 1)[1])
            for a, b, _ in netlist.resistors for n in (a, b) if n.startswith(GROUND + "__")}
    if len(tags) != 1:
        raise FlowError(f"the {GROUND} pieces carry {len(tags)} label names, not one")
    return tags.pop()


def read_pins(path):
    """Named vss pin rectangles (um) from the layout's ground description."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path}: {exc}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: no pins")
    if data.get("unit", "um") != "um":
        raise FlowError(f"{path}: unit {data['unit']!r}, not um")
    pins = data.get("pins") or data.get("vss_pins")
    if not pins:
        raise FlowError(f"{path}: no pins")
    out = {}
    for k, pin in enumerate(pins):
        box = pin.get("box") if isinstance(pin, dict) else pin
        if not isinstance(box, list) or len(box) != 4:
            raise FlowError(f"{path}: pin {k} has no rectangle")
        x0, y0, x1, y1 = (float(v) for v in box)
        name = pin.get("name") if isinstance(pin, dict) and "name" in pin else \
            f"{(x0 + x1) / 2:g},{(y0 + y1) / 2:g}"
        out[name] = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    return out


def pin_groups(pins, coordinates, tag):
    """The ground net's nodes inside each pin rectangle."""
    out = {}
    own = {n: xy for n, xy in coordinates.items() if n == tag or n.startswith(tag + ".")}
    for name, (x0, y0, x1, y1) in pins.items():
        nodes = sorted(n for n, (x, y) in own.items() if x0 <= x <= x1 and y0 <= y <= y1)
        if not nodes:
            raise FlowError(f"pin {name}: no node of the ground net inside {x0, y0, x1, y1}")
        out[name] = nodes
    return out


def port_pin(groups, tag):
    found = [name for name, nodes in groups.items() if tag in nodes]
    if len(found) != 1:
        raise FlowError(f"the port lies in {len(found)} pins, not one")
    return found[0]


def parse_returns(text):
    out = []
    for item in text.split(","):
        m = re.fullmatch(r"\s*(\w+)=(\w+):(\w+)\s*", item)
        if not m:
            raise FlowError(f"unreadable return {item!r} (NAME=MODEL:NET)")
        out.append((m.group(1), m.group(2).lower(), m.group(3).lower()))
    return tuple(out)


# the net grounded at every pin

def every_pin_netlist(text, magic, coordinates, pins):
    """The sign-off netlist with its vss network replaced by Magic's whole one, every pin on vss.

    Magic's network is the same metal the sign-off netlist reduces, so the nodes that devices and
    capacitors use keep their names (label18x.t25 becomes vss__label18xt25). Each node inside a
    vss pin is merged into vss, which the testbench grounds.
    """
    lines = logical_lines(text)
    netlist = read_netlist_lines(lines, "sign-off netlist")
    tag = ground_tag(netlist)
    groups = pin_groups(pins, coordinates, tag)
    on_pin = {n for nodes in groups.values() for n in nodes}

    def rename(node):
        if node in on_pin or node == tag:
            return GROUND
        if not node.startswith(tag + "."):
            raise FlowError(f"{node}: not a node of {tag}")
        return f"{GROUND}__{tag}{node[len(tag) + 1:]}"

    def grounded(node):
        return stem(node) == GROUND

    own = [(a, b, r) for a, b, r in magic.resistors
           if (a == tag or a.startswith(tag + ".")) and (b == tag or b.startswith(tag + "."))]
    if not own:
        raise FlowError(f"Magic's network has no resistor of {tag}")
    network = set()
    body = []
    for k, (a, b, r) in enumerate(own):
        a, b = rename(a), rename(b)
        if a != b:
            body.append(f"Rvss{k} {a} {b} {r:.6g}")
            network.update((a, b))

    out, used, dropped, ends = [], set(), 0, 0
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key[0] == "r" and len(words) >= 4 and grounded(words[1]) and grounded(words[2]):
            dropped += 1
            continue
        if key == ".ends":
            out.extend(body)
            ends += 1
        elif key != ".subckt" and not key.startswith("."):
            words = [words[0]] + [rename(magic_name(w.lower(), tag)) if "=" not in w and grounded(w)
                                  else w for w in words[1:]]
            used.update(w for w in words[1:] if "=" not in w and grounded(w))
            line = " ".join(words)
        out.append(line)
    if ends != 1:
        raise FlowError(f"{ends} .ends lines in the sign-off netlist, not one")
    if not dropped:
        raise FlowError(f"the sign-off netlist has no resistor of {GROUND}")
    missing = sorted(n for n in used - network if n != GROUND)
    if missing:
        raise FlowError(f"{len(missing)} {GROUND} nodes of the sign-off netlist are not in Magic's "
                        f"network: {', '.join(missing[:5])}")
    return "\n".join(out) + "\n", {"pins": len(groups), "pin_nodes": len(on_pin),
                                    "resistors": len(body), "replaced": dropped}


# the solve

def as_simulated(netlist, returns=RETURNS):
    """Return to the port and the part common with the first return's, on the sign-off netlist."""
    plates = plate_nodes(netlist, returns)
    first = returns[0][0]
    network = Network(netlist.resistors)
    port = [GROUND]
    rows = {}
    for name, node in plates.items():
        rows[name] = {"node": node,
                      "to_port": network.resistance([node], port),
                      "common": network.common([plates[first]], [node], port)}
    return rows


def on_chip(netlist, magic, coordinates, pins, returns=RETURNS):
    """Returns, common parts and pin to pin on Magic's whole network, every pin grounded."""
    tag = ground_tag(netlist)
    plates = {name: magic_name(node, tag) for name, node in plate_nodes(netlist, returns).items()}
    first = returns[0][0]
    groups = pin_groups(pins, coordinates, tag)
    network = Network(magic.resistors)
    every = sorted({n for nodes in groups.values() for n in nodes})
    rows = {}
    for name, node in plates.items():
        each = {pin: network.resistance([node], nodes) for pin, nodes in groups.items()}
        nearest = min(each, key=each.get)
        rows[name] = {"node": node, "to_pins": each, "nearest": nearest,
                      "to_nearest": each[nearest],
                      "to_port": network.resistance([node], [tag]),
                      "to_all": network.resistance([node], every),
                      "common": network.common([plates[first]], [node], every)}
    names = list(groups)
    pairs = {}
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            pairs[(a, b)] = network.resistance(groups[a], groups[b])
    return rows, pairs, port_pin(groups, tag), {p: len(n) for p, n in groups.items()}


def report(simulated, chip=None):
    """Printed tables and the list of bounds not met."""
    lines, misses = [], []
    first = next(iter(simulated))
    lines.append("as simulated (the port alone grounds the net), ohm")
    lines.append(f"{'return':6} {'node':22} {'to port':>9} {'common with ' + first:>16}")
    for name, row in simulated.items():
        lines.append(f"{name:6} {row['node']:22} {row['to_port']:9.4f} {row['common']:16.4f}")
    if chip is None:
        return lines, misses
    rows, pairs, port, sizes = chip
    lines.append("")
    lines.append(f"on the chip (every vss pin grounded; the port is in pin {port}), ohm")
    lines.append(f"{'return':6} {'nearest pin':12} {'to it':>8} {'to port':>8} {'to all':>8} "
                 f"{'common with ' + first:>16}")
    for name, row in rows.items():
        lines.append(f"{name:6} {row['nearest']:12} {row['to_nearest']:8.4f} {row['to_port']:8.4f} "
                     f"{row['to_all']:8.4f} {row['common']:16.4f}")
        if row["to_nearest"] > BOUND_RETURN:
            misses.append(f"{name} to its nearest pin {row['to_nearest']:.4f} > {BOUND_RETURN}")
        if name != first and row["common"] > BOUND_COMMON:
            misses.append(f"{name} common with {first} {row['common']:.4f} > {BOUND_COMMON}")
    lines.append("")
    lines.append("pin to pin, ohm (nodes in each pin: "
                 + ", ".join(f"{p} {n}" for p, n in sizes.items()) + ")")
    for (a, b), r in pairs.items():
        lines.append(f"{a} - {b}: {r:.4f}")
        if r > BOUND_PINS:
            misses.append(f"pins {a} and {b} {r:.4f} > {BOUND_PINS}")
    return lines, misses


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m cdflow.ground",
                                 description="Solve the LNA core's ground network from its rc extraction.")
    ap.add_argument("netlist", help="the sign-off's extracted netlist (build/extracted/lna_core.spice)")
    ap.add_argument("--magic", help="folder of Magic's rc extraction (flat.spice, flat.res.ext)")
    ap.add_argument("--pins", help="vss pin rectangles in um, JSON {\"vss_pins\": [[x0, y0, x1, y1], ...]} "
                    "or {\"pins\": [{\"name\": ..., \"box\": [...]}]}")
    ap.add_argument("--returns", help="returns as NAME=MODEL:NET,... (default: the core's seven)")
    args = ap.parse_args(argv)
    try:
        returns = parse_returns(args.returns) if args.returns else RETURNS
        netlist = read_netlist(args.netlist)
        print(f"ground: {len(netlist.resistors)} resistors in {args.netlist}", flush=True)
        simulated = as_simulated(netlist, returns)
        chip = None
        if args.magic or args.pins:
            if not (args.magic and args.pins):
                raise FlowError("--magic and --pins go together")
            folder = Path(args.magic)
            magic = read_netlist(folder / "flat.spice")
            print(f"ground: {len(magic.resistors)} resistors in Magic's network", flush=True)
            chip = on_chip(netlist, magic, read_coordinates(folder / "flat.res.ext"),
                           read_pins(args.pins), returns)
            # The sign-off netlist is Magic's network reduced (about 500 of 30,000 resistors), and
            # reads 1 to 8 % high on the core; a wrong node would miss by far more.
            for name, row in chip[0].items():
                if not math.isclose(row["to_port"], simulated[name]["to_port"], rel_tol=0.1, abs_tol=1e-4):
                    raise FlowError(f"{name}: {row['to_port']:.5f} ohm to the port in Magic's network, "
                                    f"{simulated[name]['to_port']:.5f} in the sign-off netlist")
        lines, misses = report(simulated, chip)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for miss in misses:
        print(f"over bound: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
