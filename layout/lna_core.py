# lna_core layout
import json
import math
import os
import pya

OUT = os.environ.get("LNA_CORE_GDS", "build/gds/lna_core.gds")
GROUND_JSON = os.path.splitext(OUT)[0] + "_ground.json"
U = 1000  # database units per um

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("lna_core")

LAY = {"M1": 8, "V1": 19, "M2": 10, "V2": 29, "M3": 30, "V3": 49, "M4": 50, "V4": 66,
       "M5": 67, "TV1": 125, "TM1": 126, "TV2": 133, "TM2": 134, "GP": 5, "CO": 6,
       "NW": 31, "TGO": 44}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via between METALS[i] and METALS[i+1]: name, size, space, enclosure below, enclosure above
VIAS = [("V1", 0.19, 0.30, 0.06, 0.06), ("V2", 0.19, 0.30, 0.06, 0.06),
        ("V3", 0.19, 0.30, 0.06, 0.06), ("V4", 0.19, 0.30, 0.06, 0.06),
        ("TV1", 0.42, 0.45, 0.12, 0.44), ("TV2", 0.9, 1.1, 0.52, 0.52)]
_li = {}
VSS_DT = 99                    # scratch datatype of ground Metal5, merged into the plane at the end
_ground = [False]
_quiet = [False]
quiet = []                     # upper-metal boxes of the RF signal nets, which the plane keeps clear of
keepout = []                   # Metal5 of other nets inside device cells (MIM bottom plates)
vss_plates = {}                # MIM bottom plates on vss, by instance
vss_pins = []                  # every vss pin rectangle
hbts = {}                      # HBT cell boxes, by instance
ties = []                      # Activ of every contacted substrate tie
TIE_MAX = 5.0                  # um from any HBT to its nearest tie


class signal:
    """Upper metal drawn inside this block carries an RF signal: the plane is cut away under it."""
    def __enter__(self):
        _quiet[0] = True

    def __exit__(self, *exc):
        _quiet[0] = False


class ground:
    """Metal5 drawn inside this block belongs to vss and joins the plane."""
    def __enter__(self):
        _ground[0] = True

    def __exit__(self, *exc):
        _ground[0] = False


def li(name, dt=0):
    key = (name, dt)
    if key not in _li:
        _li[key] = ly.layer(LAY[name], dt)
    return _li[key]


def box(layer, x0, y0, x1, y1):
    """A rectangle on a layer, in um; Metal5 drawn under ground() is kept apart for the plane."""
    target = ly.layer(LAY["M5"], VSS_DT) if layer == "M5" and _ground[0] else li(layer)
    if _quiet[0] and not _ground[0] and layer in ("M5", "TM1", "TM2"):
        quiet.append((x0, y0, x1, y1))
    top.shapes(target).insert(pya.Box(round(min(x0, x1) * U), round(min(y0, y1) * U),
                                         round(max(x0, x1) * U), round(max(y0, y1) * U)))


def vias(x0, y0, x1, y1, lower):
    """An array of vias from metal `lower` to the next metal up, filling the box (both metals drawn)."""
    i = METALS.index(lower)
    name, a, s, e0, e1 = VIAS[i]
    box(lower, x0, y0, x1, y1)
    box(METALS[i + 1], x0, y0, x1, y1)
    e = max(e0, e1)
    nx = int((x1 - x0 - 2 * e + s) // (a + s))
    ny = int((y1 - y0 - 2 * e + s) // (a + s))
    assert nx >= 1 and ny >= 1, (x0, y0, x1, y1, lower)
    ox = (x0 + x1 - nx * a - (nx - 1) * s) / 2
    oy = (y0 + y1 - ny * a - (ny - 1) * s) / 2
    for ix in range(nx):
        for iy in range(ny):
            x = round((ox + ix * (a + s)) * 200) / 200
            y = round((oy + iy * (a + s)) * 200) / 200
            box(name, x, y, x + a, y + a)


def stack(x0, y0, x1, y1, lo, hi):
    """Vias from metal lo up to metal hi over one box."""
    for m in METALS[METALS.index(lo):METALS.index(hi)]:
        vias(x0, y0, x1, y1, m)


def label(layer, x, y, text, port=False):
    top.shapes(ly.layer(LAY[layer], 2 if port else 25)).insert(
        pya.Text(text, pya.Trans(pya.Point(round(x * U), round(y * U)))))


def pin(x0, y0, x1, y1, text, layer="TM2"):
    """A port: a labelled pad of the top metal (and its pin shape)."""
    box(layer, x0, y0, x1, y1)
    top.shapes(ly.layer(LAY[layer], 2)).insert(pya.Box(round(x0 * U), round(y0 * U),
                                                       round(x1 * U), round(y1 * U)))
    if text == "vss":
        vss_pins.append((x0, y0, x1, y1))
    else:
        label(layer, (x0 + x1) / 2, (y0 + y1) / 2, text, port=True)


def place(pcell, params, x, y, rot=0, mirror=False):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    assert cell is not None, pcell
    top.insert(pya.CellInstArray(cell.cell_index(),
                                 pya.Trans(rot, mirror, pya.Point(round(x * U), round(y * U)))))
    return cell


# device helpers, returning terminal boxes in um
def npn(name, x, y, nx, flip=False):
    """npn13G2 with origin (x, y): emitter Metal2 bar, base Metal1 bar below it, collector above
    (flipped: base above, collector below)."""
    cell = place("npn13G2", {"Nx": nx}, x, y, mirror=flip)
    s = (nx - 1) * 1.85
    b = cell.bbox()
    y0, y1 = (-b.top, -b.bottom) if flip else (b.bottom, b.top)
    hbts[name] = (x + b.left / U, y + y0 / U, x + b.right / U, y + y1 / U)
    if flip:
        return {"e": (x - 0.925, y - 0.77, x + s + 0.925, y + 0.785),
                "b": (x - 0.975, y + 1.02, x + s + 0.975, y + 1.26),
                "c": (x - 0.925, y - 1.46, x + s + 0.925, y - 1.02), "w": s}
    return {"e": (x - 0.925, y - 0.785, x + s + 0.925, y + 0.77),
            "b": (x - 0.975, y - 1.26, x + s + 0.975, y - 1.02),
            "c": (x - 0.925, y + 1.02, x + s + 0.925, y + 1.24),
            "x0": x - 3.35, "x1": x + s + 3.35, "y0": y - 3.33, "y1": y + 3.78, "w": s}


def rppd(x, y, w, l, horizontal=False):
    """rppd; vertical: terminals 'a' (bottom) and 'b' (top) as Metal1 boxes.
    horizontal (rotated 90 degrees): 'a' on the right, 'b' on the left."""
    if not horizontal:
        place("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y)
        return {"a": (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
                "b": (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)}
    # R90: (u, v) -> (-v, u); placed so that the body spans x..x+l, y..y+w
    place("rppd", {"w": f"{w}u", "l": f"{l}u"}, x + l, y, rot=1)
    return {"a": (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02),
            "b": (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02)}


def cmim(name, x, y, s, l=None, bottom="vss"):
    """cap_cmim, s wide and l (default s) high: top plate TopMetal1 't', bottom plate Metal5 'b'."""
    l = s if l is None else l
    place("cmim", {"w": f"{s}u", "l": f"{l}u"}, x, y)
    if bottom != "vss":
        keepout.append((x - 0.6, y - 0.6, x + s + 0.6, y + l + 0.6))
    else:
        vss_plates[name] = (x - 0.6, y - 0.6, x + s + 0.6, y + l + 0.6)
    return {"t": (x + 0.285, y + 0.285, x + s - 0.285, y + l - 0.285),
            "b": (x - 0.6, y - 0.6, x + s + 0.6, y + l + 0.6)}


def pmos(x, y, wf, ng):
    """sg13_hv_pmos, ng fingers of wf um, l = 0.5 um: sources (even strips) joined by a Metal1 bar
    below, drains (odd strips) by a bar above, gates by a poly bar above that with a contacted pad."""
    place("pmosHV", {"w": f"{wf * ng}u", "l": "0.5u", "ng": f"{ng}"}, x, y)
    xs = [x + 0.07 + i * 0.88 for i in range(ng + 1)]
    for i, sx in enumerate(xs):
        if i % 2 == 0:
            box("M1", sx, y - 0.9, sx + 0.16, y + 0.1)
        else:
            box("M1", sx, y + wf - 0.1, sx + 0.16, y + wf + 0.7)
    box("M1", xs[0], y - 1.3, xs[-1] + 0.16, y - 0.9)            # source bar
    box("M1", xs[1], y + wf + 0.3, xs[-2] + 0.16, y + wf + 0.7)  # drain bar
    for i in range(ng):
        gx = x + 0.34 + i * 0.88
        box("GP", gx, y + wf, gx + 0.5, y + wf + 1.5)
    box("GP", x + 0.34, y + wf + 1.1, x + 0.34 + (ng - 1) * 0.88 + 0.5, y + wf + 1.6)
    # gate contacts along the poly bar, under a Metal1 strip
    gx0, gx1 = x + 0.34, x + 0.34 + (ng - 1) * 0.88 + 0.5
    box("M1", gx0, y + wf + 1.05, gx1, y + wf + 1.65)
    n = int((gx1 - gx0 - 0.14 + 0.18) // 0.36)
    for i in range(n):
        cx = gx0 + 0.07 + i * 0.36
        box("CO", cx, y + wf + 1.27, cx + 0.16, y + wf + 1.43)
    return {"s": (xs[0], y - 1.3, xs[-1] + 0.16, y - 0.9),
            "d": (xs[1], y + wf + 0.3, xs[-2] + 0.16, y + wf + 0.7),
            "g": (gx0, y + wf + 1.05, gx1, y + wf + 1.65),
            "x1": x + ng * 0.88 + 0.3}


# routing channel, Metal4 tracks between the RF and bias bands
YG0, YG1 = 58.5, 62.5          # ground track on Metal5, the top of the plane
TRACKS = ["vcc", "ib1", "ib2", "vcas1", "vcas2", "br1", "er1", "br2", "er2",
          "bm", "em", "bm2", "em2", "wcas", "pd"]
TY = {n: 63.5 + 1.6 * i for i, n in enumerate(TRACKS)}
PORT_TRACKS = ["vcc", "ib1", "ib2"]   # run to the left edge, where they are labelled
drops = []                     # (net, x0, x1, y0, y1): every Metal3 vertical, for the overlap check


def drop(net, x0, x1, y):
    """A Metal3 vertical from height y (where a stack already lands on Metal3) to the net's track."""
    if net == "vss":
        ylo, yhi = (YG0, y) if y > YG1 else (y, YG1)
        with ground():
            stack(x0, YG0, x1, YG1, "M3", "M5")
    else:
        t = TY[net]
        ylo, yhi = (t, y) if y > t else (y, t + 0.8)
        vias(x0, t, x1, t + 0.8, "M3")
    box("M3", x0, ylo, x1, yhi)
    drops.append((net, x0, x1, ylo, yhi))


def npn_drops(q, x, y, nc, nb, ne):
    """Bias-band npn13G2 (Nx=1) at (x, y): collector, base, emitter each down to its track."""
    npn(q, x, y, 1)
    box("M1", x - 0.925, y + 1.02, x + 0.925, y + 5.0)
    box("M1", x - 5.0, y + 4.0, x + 0.925, y + 5.0)
    stack(x - 5.0, y + 3.5, x - 3.5, y + 5.0, "M1", "M3")
    drop(nc, x - 5.0, x - 3.5, y + 5.0)
    box("M1", x - 0.975, y - 4.5, x + 0.975, y - 1.02)
    stack(x - 0.975, y - 4.5, x + 0.975, y - 3.0, "M1", "M3")
    drop(nb, x - 0.75, x + 0.75, y - 3.0)
    box("M2", x + 0.9, y - 0.785, x + 4.5, y + 0.77)
    stack(x + 3.0, y - 0.785, x + 4.5, y + 0.77, "M2", "M3")
    drop(ne, x + 3.0, x + 4.5, y + 0.77)


def chain(x, yb, w, ltot, nseg, na, nb):
    """A narrow rppd as nseg equal segments in series (2 um pitch), ends dropped to the tracks:
    na at the first segment's bottom, nb at the last segment's free end."""
    l = round(ltot / nseg, 3)
    for i in range(nseg):
        rppd(x + 2.0 * i, yb, w, l)
    for i in range(nseg - 1):
        xi = x + 2.0 * i
        if i % 2 == 0:
            box("M1", xi + 0.02, yb + l + 0.13, xi + 2.0 + w - 0.02, yb + l + 0.43)
        else:
            box("M1", xi + 0.02, yb - 0.43, xi + 2.0 + w - 0.02, yb - 0.13)

    def bottom(xi, net):
        box("M1", xi + 0.02, yb - 1.6, xi + w - 0.02, yb - 0.13)
        stack(xi - 0.5, yb - 3.1, xi + 1.0, yb - 1.5, "M1", "M3")
        drop(net, xi - 0.5, xi + 1.0, yb - 3.1)
    bottom(x, na)
    xe = x + 2.0 * (nseg - 1)
    if nseg % 2 == 0:
        bottom(xe, nb)
    else:
        box("M1", xe + 0.02, yb + l + 0.13, xe + w - 0.02, yb + l + 1.6)
        box("M1", xe + 0.02, yb + l + 1.1, xe + 3.0, yb + l + 1.6)
        stack(xe + 1.5, yb + l + 0.1, xe + 3.0, yb + l + 1.6, "M1", "M3")
        drop(nb, xe + 1.5, xe + 3.0, yb + l + 1.6)


def wide_r(x, yb, w, l, na, nb):
    """A wide rppd (w >= 5 um): bottom end to na, top end to nb, both dropped to the tracks."""
    rppd(x, yb, w, l)
    box("M1", x + 0.02, yb - 1.6, x + 1.5, yb - 0.13)
    stack(x, yb - 3.1, x + 1.5, yb - 1.5, "M1", "M3")
    drop(na, x, x + 1.5, yb - 3.1)
    box("M1", x + w - 1.5, yb + l + 0.13, x + w - 0.02, yb + l + 1.6)
    stack(x + w - 1.5, yb + l + 0.1, x + w, yb + l + 1.6, "M1", "M3")
    drop(nb, x + w - 1.5, x + w, yb + l + 1.6)


def bias_cap(name, x, y, s, net):
    """A bypass MIM to ground in the bias band: bottom plate joined to the ground track by a
    Metal5 leg, top plate out on TopMetal1 and down a stack to the net's track."""
    c = cmim(name, x, y, s)
    with ground():
        box("M5", x + 2, YG0 + 1, x + 8, y - 0.5)
    box("TM1", x + s - 8, y - 4, x + s - 2, y + 0.3)
    stack(x + s - 8, y - 4, x + s - 2, y - 2, "M3", "TM1")
    drop(net, x + s - 7.5, x + s - 6, y - 4)
    return c


def pmos_drops(x, y, wf, ng, nd, ng_net, ns):
    p = pmos(x, y, wf, ng)
    stack(x + 0.5, y - 2.9, x + 2.0, y - 0.9, "M1", "M3")
    drop(ns, x + 0.5, x + 2.0, y - 2.9)
    gx1 = p["g"][2]
    box("M1", x - 3.5, y + wf + 1.05, gx1, y + wf + 1.65)
    stack(x - 3.5, y + wf + 0.15, x - 2.0, y + wf + 1.65, "M1", "M3")
    drop(ng_net, x - 3.5, x - 2.0, y + wf + 0.15)
    x1 = p["x1"]
    box("M1", p["d"][0], y + wf + 0.3, x1 + 2.5, y + wf + 0.7)
    stack(x1 + 1.0, y + wf - 0.5, x1 + 2.5, y + wf + 0.7, "M1", "M3")
    drop(nd, x1 + 1.0, x1 + 2.5, y + wf - 0.5)
    return p


def rf_ref(name, x, nc, nb, ne, y=14.0):
    """Mirror reference HBT (Nx=1) in an RF row: its three terminals up to their tracks."""
    q = npn(name, x, y, 1)
    box("M1", x - 0.925, y + 1.02, x + 0.925, y + 7.0)
    stack(x - 1.5, y + 5.5, x + 1.5, y + 8.0, "M1", "M3")
    drop(nc, x - 1.0, x + 0.5, y + 8.0)
    box("M1", x - 4.0, y - 2.0, x - 0.9, y - 1.02)
    stack(x - 4.2, y - 3.5, x - 2.0, y - 1.0, "M1", "M3")
    drop(nb, x - 4.0, x - 2.5, y - 1.0)
    box("M2", x + 0.9, y - 0.785, x + 4.0, y + 0.77)
    stack(x + 2.0, y - 1.0, x + 4.0, y + 1.0, "M2", "M3")
    drop(ne, x + 2.2, x + 3.7, y + 1.0)
    return q


def gain_row(names, xs, nxs, yq, xpin_b0, xe):
    """A split RF device (CE stage) in one row: emitters to a plate of Metal3, 4 and 5 in parallel
    along the row, up to TopMetal1 over xe and down a TopMetal1 leg to the Le pin at the bottom edge
    (TopMetal1 crosses the base bus far above it); bases on a Metal1 bus below the row; collectors
    up to a Metal1/Metal2 bus (the cascode emitter node)."""
    qs = [npn(name, x, yq, n) for name, x, n in zip(names, xs, nxs)]
    for q in qs:
        vias(q["e"][0] + 0.1, q["e"][1], q["e"][2] - 0.1, q["e"][3], "M2")     # emitter -> Metal3
        box("M1", q["c"][0], q["c"][1], q["c"][2], yq + 5.5)                   # collector strap
    x0, x1 = qs[0]["e"][0], qs[-1]["e"][2]
    vias(x0, yq - 1.0, x1, yq + 2.0, "M3")                                     # emitter plate M3-M4
    vias(x0, yq - 1.0, x1, yq + 2.0, "M4")                                     # and M5
    vias(xe[0], yq - 1.0, xe[1], yq + 2.0, "M5")                               # up to TopMetal1
    box("TM1", xe[0], 0, xe[1], yq + 2.0)                                      # leg to the Le pin
    vias(xe[0], 0, xe[1], 9, "TM1")
    box("M1", xpin_b0, yq - 4.5, qs[-1]["b"][2], qs[0]["b"][3])                # base bus
    vias(x0, yq + 4.0, x1, yq + 5.5, "M1")                                     # collector bus
    return qs, x0, x1


def cascode(name, x, y, ym, net, up=True):
    """Cascode HBT (Nx=10), flipped: emitter down a Metal2 plate to the collector bus at ym; collector
    strap below, out to a stack at the right end (returned; up=False leaves it on Metal1); base strap
    above, up to TopMetal1, where base_bypass() puts the MIM; a tie row over the base strap."""
    q = npn(name, x, y, 10, flip=True)
    box("M2", q["e"][0], ym, q["e"][2], q["e"][3])
    c0, c2 = q["c"][0], q["c"][2]
    box("M1", c0, y - 2.8, c2, y - 1.02)
    col = (c2 + 1.5, y - 4.5, c2 + 7.5, y - 1.02)
    if up:
        box("M1", c2 - 1.0, y - 4.5, c2 + 7.5, y - 1.02)
        stack(*col, "M1", "TM2")
    b0, b2 = q["b"][0], q["b"][2]
    box("M1", b0, y + 1.02, b2, y + 5.0)
    stack(b0 + 0.5, y + 2.5, b2 - 0.5, y + 5.0, "M1", "TM1")
    drop(net, b0 + 1.0, b0 + 2.5, y + 5.0)
    tap_row(b0 + 3.0, b2 + 6.0, y + 6.3)
    return q, col


def base_bypass(name, q, y, s=36.46):
    """A base bypass MIM (s square) over a flipped cascode at height y, its top plate reached by a
    TopMetal1 strap as wide as the device from the base stack."""
    b0, b2 = q["b"][0], q["b"][2]
    ycap = y + 6.5
    cmim(name, round((b0 + b2 - s) / 2, 2), ycap, s)
    box("TM1", b0 + 0.5, y + 2.5, b2 - 0.5, ycap + 1.0)


def tie(x0, x1, y):
    """A contacted ptap1 row, 1 um high, with its own Metal1."""
    place("ptap1", {"w": f"{round(x1 - x0, 2)}u", "l": "1u"}, x0, y)
    ties.append((x0, y, x1, y + 1.0))


def tap_row(x0, x1, y):
    """A ptap1 row (1 um high) tied up to the Metal5 plane by a via stack every 8 um."""
    tie(x0, x1, y)
    with ground():
        xs = x0 + 0.5
        while xs + 2.0 <= x1 - 0.5:
            stack(xs, y, xs + 2.0, y + 1.0, "M1", "M5")
            xs += 8.0


def sheet(x0, y0, x1, y1):
    """Metal2 to Metal5 on vss over a box, each pair joined by a full via array."""
    with ground():
        stack(x0, y0, x1, y1, "M2", "M5")


def bridge(x0, y0, x1, y1, bands):
    """A Metal4 sheet on vss under the plane, tied up to Metal5 by via arrays in the given bands
    of height (clear of the tie rows' stacks)."""
    with ground():
        box("M4", x0, y0, x1, y1)
        for b0, b1 in bands:
            vias(x0, b0, x1, b1, "M4")


def pad(x0, y0, x1, y1, text):
    """A coil or supply pin on TopMetal2 with TopMetal1 under it (TopVia2 between)."""
    vias(x0, y0, x1, y1, "TM1")
    pin(x0, y0, x1, y1, text)


YQ, YC = 14.0, 26.0            # RF rows: gain devices, cascodes (flipped)
YM = YQ + 4.0                  # bottom of each gain row's collector bus
W = 421.0                      # cell width

# stage 1
print("drawing stage 1")
# rfin: TopMetal2 pad at the left edge onto XCIN's top plate
xcin = cmim("XCIN", 8, 22, 25.77, bottom="lb_in")           # XCIN: top rfin, bottom lb_in
with signal():
    box("TM1", 0, 30, 9, 38)
    vias(0, 30, 6, 38, "TM1")
    pin(0, 30, 6, 38, "rfin")

# GSG ground: a vss pin on each side of rfin, joined under it on Metal4 and Metal5
with ground():
    for y0 in (20.0, 42.0):
        stack(0, y0, 6, y0 + 6, "M4", "TM2")
        pin(0, y0, 6, y0 + 6, "vss")
    box("M4", 0, 20, 5, 48)
    vias(0, 26.5, 5, 41.5, "M4")

# lb_in: XCIN's bottom plate down a Metal5 strip to its pin; RB1 from ib1
with signal():
    box("M5", 14, 0, 18, 22)
    stack(12, 0, 20, 9, "M5", "TM2")
    pin(12, 0, 20, 9, "lb_in")
rppd(3, 9, 0.5, 3.62)                                       # XRB1 (ib1 - lb_in)
box("M1", 3.02, 12.75, 6.0, 17.0)
with signal():
    stack(3.0, 14.0, 7.0, 17.0, "M1", "M5")
    box("M5", 3.0, 14.0, 20, 17.0)
box("M1", 3.02, 5.0, 3.48, 8.87)
stack(0.5, 3.5, 3.5, 6.0, "M1", "M3")
drop("ib1", 0.5, 2.0, 3.5)

# lb_base pin and the Q1 base bus; Q1A, Q1B with their reference XQR1 beside them
with signal():
    stack(37, 0, 41, 10, "M1", "TM1")
    vias(35, 0, 43, 9, "TM1")
    pin(35, 0, 43, 9, "lb_base")
    q1, e0, e1 = gain_row(["XQ1A", "XQ1B"], [44.0, 68.35], [10, 10], YQ, 37.0, (57, 71))
    pin(57, 0, 71, 9, "le1_e")
rf_ref("XQR1", 95.0, "ib1", "br1", "er1")

# Q2 over Q1 with XCB1 over Q2; its collector east on TopMetal2 to the q2_c pin above lc1_c
with signal():
    q2, col2 = cascode("XQ2", 56.0, YC, YM, "vcas1")
    box("TM2", col2[0], col2[3] - 2.0, 206, col2[3])
    box("TM2", 204, 11.5, 206, col2[3])
    pin(203, 11.5, 207, 15.5, "q2_c")
base_bypass("XCB1", q2, YC)

# Le1 ground end: le1_g pin onto CE1's top plate, RE1 beside it, a vss pin next to them
# RE1's le1_g end faces the edge. A Metal1 to Metal4 bar runs along the head and climbs to TopMetal1
# beside the vss pin, so its Metal5 stays off the pin's side; a shorter bar put 5 ohm in stage 1's
# degeneration. The ground end runs on Metal1 and Metal2 along its whole width, with the tie row
# under Q1 and XQR1.
vias(90, 0, 100, 9, "TM1")
pin(90, 0, 100, 9, "le1_g")
box("TM1", 90, 0, 101, 9)
ce1 = cmim("XCE1", 100, 3, 51.59, 77.53)                    # XCE1: top le1_g, bottom vss
rppd(66, 3, 31, 2.02)                                       # XRE1 (le1_g - vss)
stack(71.5, 0.8, 96.98, 2.87, "M1", "M4")
stack(90.0, 0.8, 96.98, 2.87, "M4", "TM1")
tie(44, 96.98, 7.0)
with ground():
    vias(66.02, 5.13, 96.98, 8.0, "M1")
    stack(73.5, 0, 88, 9, "M5", "TM2")
pin(73.5, 0, 88, 9, "vss")

# lower metals from the pin and RE1's ground end into CE1's corner
# Metal5 under a MIM is no part of the mesh in Magic's rc extraction (the plate is one node, tied
# to a few points), so each pin also reaches the plate beside it through vias under the plate. The
# sheet stops short of the Le1 leg and of the base bus, whose capacitance sets the input match.
sheet(73.5, 3.4, 112, 9.0)

# stage-1 tank: LC1's supply pin on XCD1, RC1 between it and the lc1_c pin, XCK over the lc1_c pin
xcd1 = cmim("XCD1", 155.5, 11, 44.67)                       # XCD1: top vcc1, bottom vss
box("TM1", 190, 0, 198, 11.6)
pad(190, 0, 198, 9, "vcc1")
rppd(199, 3, 4.5, 2.5, horizontal=True)                     # XRC1 (lc1_c - vcc1)
box("M1", 195, 3.02, 198.87, 7.48)
stack(194.5, 2.5, 198, 8.0, "M1", "TM1")
with signal():
    box("M1", 201.63, 3.02, 206.5, 7.48)
    stack(203, 2.5, 206.5, 8.0, "M1", "TM1")
    box("TM1", 202, 0, 210, 13.6)
    pad(202, 0, 210, 9, "lc1_c")
xck = cmim("XCK", 203, 13, 18.2, bottom="b2")               # XCK: top lc1_c, bottom b2

# a vss pin between CE1 and XCD1, the return of both
with ground():
    stack(158, 0, 186, 8, "M5", "TM2")
pin(158, 0, 186, 8, "vss")
sheet(149, 3.4, 189, 18.5)

# stage 2
print("drawing stage 2")
# b2: XCK's bottom plate over the start of the Q3 base bus, each on a pin of its own (b2 on Metal5,
# q3_b on Metal1), which the level above joins through the bus's lead; RB2 from ib2
with signal():
    box("M5", 220, 9.5, 226, 16.0)
    pin(222, 9.5, 226, 12.98, "b2", layer="M5")
pin(222, 9.5, 226, 12.98, "q3_b", layer="M1")
rppd(223, 18.5, 1.0, 3.62)                                  # XRB2 (ib2 - b2)
box("M1", 223.02, 16.0, 223.98, 18.37)
with signal():
    stack(222.5, 14.5, 225.5, 17.0, "M1", "M5")
box("M1", 223.02, 22.25, 223.98, 24.5)
stack(222.5, 23.5, 225.0, 26.0, "M1", "M3")
drop("ib2", 223.0, 224.5, 26.0)

# Q3 as five equal units with their reference XQR2 beside them
with signal():
    q3, f0, f1 = gain_row(["XQ3A", "XQ3B", "XQ3C", "XQ3D", "XQ3E"],
                          [229.0, 244.1, 259.2, 274.3, 289.4], [5] * 5, YQ, 222.0, (256, 270))
    pin(256, 0, 270, 9, "le2_e")
rf_ref("XQR2", 304.0, "ib2", "br2", "er2")

# Q4 over Q3 with XCB2 over Q4; its collector through XRQ4, then east on TopMetal2 to the q4_c pin
with signal():
    q4, col4 = cascode("XQ4", 254.6, YC, YM, "vcas2", up=False)
    box("M1", q4["c"][2] - 1.0, col4[3] - 1.5, 277, col4[3])
    rppd(276, col4[3] + 0.3, 20, 0.5)                            # XRQ4 (col4 - q4_c)
    stack(292, col4[3] + 1.05, 296.98, col4[3] + 4.5, "M1", "TM2")
    box("TM2", 292, col4[3] + 2.5, 408, col4[3] + 4.5)
    box("TM2", 406, 11.5, 408, col4[3] + 4.5)
    pin(405, 11.5, 409, 15.5, "q4_c")
base_bypass("XCB2", q4, YC)

# Le2 ground end: le2_g pin onto CE2's top plate, RE2 under it, a vss pin next to them
# RE2 is turned as RE1: le2_g end to the edge on a bar, ground end on Metal1 and Metal2, a sheet
# to CE2.
rppd(268, 3, 39, 2.0)                                       # XRE2 (le2_g - vss)
stack(270.5, 0.8, 306.98, 2.87, "M1", "M4")
stack(294.0, 0.8, 306.98, 2.87, "M4", "TM1")
tie(228, 306.98, 7.0)
with ground():
    vias(268.02, 5.11, 306.98, 8.0, "M1")
    stack(272.5, 0, 292, 9, "M5", "TM2")
pin(272.5, 0, 292, 9, "vss")
sheet(272.5, 3.4, 322, 9.0)
box("TM1", 294, 0, 311, 9)
vias(298, 0, 308, 9, "TM1")
pin(298, 0, 308, 9, "le2_g")
ce2 = cmim("XCE2", 310, 3, 44.67)                           # XCE2: top le2_g, bottom vss

# stage-2 tank: LC2's supply pin on XCD2, RC2 to the lc2_c pin, XCOUT over the lc2_c pin
xcd2 = cmim("XCD2", 357.5, 11, 44.67)                       # XCD2: top vcc2, bottom vss

# a vss pin under XCD2, its return
with ground():
    stack(360, 0, 388, 8, "M5", "TM2")
pin(360, 0, 388, 8, "vss")
sheet(352, 3.4, 391, 18.5)
box("TM1", 392, 0, 400, 11.6)
pad(392, 0, 400, 9, "vcc2")
rppd(401, 3, 2.5, 1.66, horizontal=True)                    # XRC2 (lc2_c - vcc2)
box("M1", 397, 3.02, 400.87, 5.48)
stack(396.5, 2.5, 400, 6.0, "M1", "TM1")
with signal():
    box("M1", 402.79, 3.02, 408, 5.48)
    stack(404.5, 2.5, 408, 6.0, "M1", "TM1")
    box("TM1", 404, 0, 412, 13.6)
    pad(404, 0, 412, 9, "lc2_c")
xcout = cmim("XCOUT", 405, 13, 7.25, bottom="rfout")        # XCOUT: top lc2_c, bottom rfout

# rfout: XCOUT's bottom plate east to the pin at the right edge; RSH from it to the plane
with signal():
    box("M5", 412, 13, 420.5, 20.5)
    stack(414.5, 13, 420.5, 20.5, "M1", "TM2")
    box("TM2", 414.5, 13, W, 20.5)
    pin(W - 6, 13, W, 20.5, "rfout")
rsh = rppd(416, 23, 1.5, 2.65)                              # XRSH (rfout - vss)
box("M1", 416.02, 19.0, 417.48, 22.87)
box("M1", 416.02, 25.78, 417.48, 28.0)
with ground():
    stack(415, 26.5, 419, 29.5, "M1", "M5")

# GSG ground of rfout: a vss pin above it at the edge, beside RSH's head
with ground():
    stack(415, 32, W, 40, "M5", "TM2")
pin(415, 32, W, 40, "vss")

# ptap rows under the ground MIMs, tied to the plane
for y in (15, 27, 39, 51):
    tap_row(104, 148, y)                                    # under CE1
    tap_row(314, 351, y - 4)                                # under CE2
for y in (20, 32, 44):
    tap_row(159, 197, y)                                    # under XCD1
    tap_row(361, 399, y)                                    # under XCD2
for y in (41, 53):
    tap_row(60, 80, y)                                      # under XCB1
    tap_row(258.5, 279, y)                                  # under XCB2

# lower-metal bridges between the MIMs' plates, across the gaps that the plane narrows to strips
BANDS = [(34.2, 40.6), (42.4, 52.6), (54.4, 57.0)]
bridge(46, 34, 103.5, 57, BANDS)                            # XCB1 to CE1
bridge(147.5, 19, 158.5, 57, [(19, 57)])                    # CE1 to XCD1
bridge(194, 34, 313.5, 57, BANDS)                           # XCD1, XCB2 and CE2
bridge(353, 19, 359, 47, [(19, 47)])                        # CE2 to XCD2

# the GSG pins' plane to XCB1, above XCIN
sheet(3, 50.6, 44, 58)
with ground():
    box("M4", 0, 48, 5, 58)
    vias(0, 48.6, 2.8, 58, "M4")

# bias band (y > 88)
print("drawing bias band")
YB = 92.0
bias_cap("XCVB1", 6, YB, 25.77, "ib1")
chain(78, YB, 0.5, 77.55, 3, "ib1", "br1")                  # XRBR1
chain(88, YB, 0.5, 77.55, 3, "ib1", "bm2")                  # XRBM2
chain(100, YB, 0.5, 77.55, 3, "ib1", "bm")                  # XRBM
wide_r(108, YB, 15, 24.62, "er1", "vss")                    # XRER1
wide_r(126, YB, 15, 24.62, "em2", "vss")                    # XREM2
wide_r(144, YB, 15, 24.62, "em", "vss")                     # XREM
wide_r(162, YB, 15, 28.39, "er2", "vss")                    # XRER2
chain(181, YB, 0.5, 48.37, 2, "ib2", "br2")                 # XRBR2
chain(190, YB, 0.5, 5.13, 1, "vcas1", "wcas")               # XRCAS
chain(196, YB, 0.5, 0.5, 1, "vcas1", "vcas2")               # XRISO
npn_drops("XQM2", 207, 100, "pd", "bm2", "em2")
npn_drops("XQM", 220, 100, "wcas", "bm", "em")
npn_drops("XQS", 233, 100, "vcas1", "wcas", "vss")
pmos_drops(242, 95, 5.0, 8, "pd", "pd", "vcc")              # XMP1 (diode)
pmos_drops(257, 95, 5.0, 16, "vcas1", "pd", "vcc")          # XMP2
place("ntap1", {"w": "1u", "l": "1u"}, 246, 92)             # n-well tie of both PMOS to vcc
box("M1", 246.08, 92.03, 246.92, 94.1)
place("ntap1", {"w": "1u", "l": "1u"}, 265, 92)             # a second tie: latch-up distance (LU.a)
box("M1", 265.08, 92.03, 265.92, 94.1)
box("NW", 241.38, 91.3, 272.0, 100.62)

# tie row over the three bias HBTs, down XQS's emitter column to the ground track
tie(202.5, 238.0, 106.0)
stack(236.0, 105.8, 237.5, 107.0, "M1", "M3")
box("M3", 236.0, 100.0, 237.5, 107.0)
drops.append(("vss", 236.0, 237.5, 100.0, 107.0))

bias_cap("XCVB2", 318, YB, 25.77, "ib2")

# channel: tracks and supply straps
print("drawing channel and supply straps")
for net in TRACKS:
    xs = [d[1] for d in drops if d[0] == net] + [d[2] for d in drops if d[0] == net]
    x0 = 0.0 if net in PORT_TRACKS else min(xs)
    box("M4", x0, TY[net], max(xs), TY[net] + 0.8)
    label("M4", x0 + 0.4, TY[net] + 0.4, net, port=net in PORT_TRACKS)
    if net in PORT_TRACKS:
        top.shapes(ly.layer(LAY["M4"], 2)).insert(pya.Box(0, round(TY[net] * U), 800, round((TY[net] + 0.8) * U)))

# supply pins and straps
# The straps end on their own pins (vcc1, vcc2), so that the level above can add each one's lead.
box("M4", 0, 60.5, 6, TY["vcc"] + 0.8)
stack(0, 60.5, 6, 64.3, "M4", "TM2")
pin(0, 60.5, 6, 64.3, "vcc")
box("TM2", 0, 53.5, 196, 58.5)
pin(0, 53.5, 6, 58.5, "vcc1")
box("TM1", 176, 53.5, 196, 58.5)
vias(176, 53.5, 196, 58.5, "TM1")
box("TM2", 0, 66.5, 395, 71.5)
pin(0, 66.5, 6, 71.5, "vcc2")
box("TM1", 375, 55, 395, 71.5)
vias(375, 66.5, 395, 71.5, "TM1")

# inner nets named for probes
label("M2", 60.0, 18.75, "m1")
label("M2", 234.0, 18.75, "m2")

# ground plane
print("drawing ground plane")
CLEAR = 2.0                    # um from the plane to any other net's Metal5 and to the RF nets' upper metal
# Keep the mesh clear of the RF nets' upper metal, whose capacitance sets the tanks and the input
# match. Its 3 um holes on a 20 um grid keep every piece under the 30 um width that needs slits
# (Slt.c). No hole is cut within 10 um of a vss pin, where the pin's current spreads into the plane.
with ground():
    box("M5", 8, YG0, W, YG1)
other = pya.Region(top.shapes(li("M5")))
for b in keepout:
    other.insert(pya.Box(round(b[0] * U), round(b[1] * U), round(b[2] * U), round(b[3] * U)))
for b in quiet:
    other.insert(pya.Box(round(b[0] * U), round(b[1] * U), round(b[2] * U), round(b[3] * U)))
plane = pya.Region(pya.Box(0, 0, round(W * U), round(YG1 * U))) - other.sized(CLEAR * U)

def region(boxes):
    return pya.Region([pya.Box(round(b[0] * U), round(b[1] * U), round(b[2] * U), round(b[3] * U))
                       for b in boxes])


holes = pya.Region()
for ix in range(int(W // 20) + 1):
    for iy in range(int(YG1 // 20) + 1):
        x, y = 8.5 + 20 * ix, 8.5 + 20 * iy
        holes.insert(pya.Box(round(x * U), round(y * U), round((x + 3) * U), round((y + 3) * U)))
holes = holes.not_interacting(region(vss_pins).sized(10 * U))
plane = (plane - holes).sized(-500).sized(500)
vss_m5 = pya.Region(top.shapes(ly.layer(LAY["M5"], VSS_DT)))
top.clear(ly.layer(LAY["M5"], VSS_DT))

# keep only the plane pieces that touch vss: drawn ground Metal5 or a ground MIM's bottom plate
anchors = vss_m5 + region(vss_plates.values())
pieces = (plane + vss_m5).merged()
floating = pieces.not_interacting(anchors)
kept = pieces.interacting(anchors)
top.shapes(li("M5")).insert(kept)
print(f"plane: {kept.count()} pieces kept, {floating.count()} floating dropped")

# the plane must be one piece, MIM bottom plates included
whole = (kept + region(vss_plates.values())).merged()
if whole.count() != 1:
    raise SystemExit(f"ground plane in {whole.count()} pieces: "
                     + ", ".join(f"{p.bbox().left / U:.1f},{p.bbox().bottom / U:.1f}" for p in whole.each()))
print("plane: one piece")

# every HBT within TIE_MAX of a contacted substrate tie
tie_um = {}
for name, h in hbts.items():
    gaps = [math.hypot(max(0.0, t[0] - h[2], h[0] - t[2]), max(0.0, t[1] - h[3], h[1] - t[3])) for t in ties]
    tie_um[name] = min(gaps)
    print(f"tie distance {name}: {tie_um[name]:.2f} um")
far = [name for name, d in tie_um.items() if d > TIE_MAX]
if far:
    raise SystemExit(f"no substrate tie within {TIE_MAX} um of {', '.join(far)}")

# ground geometry for the nodal solve of the rc extraction
returns = {name: b for name, b in vss_plates.items() if name not in ("XCVB1", "XCVB2")}
returns["XRSH"] = rsh["b"]
os.makedirs(os.path.dirname(GROUND_JSON) or ".", exist_ok=True)
with open(GROUND_JSON, "w") as f:
    json.dump({"unit": "um",
               "vss_pins": [[round(v, 3) for v in b] for b in vss_pins],
               "returns": {name: [round(v, 3) for v in b] for name, b in returns.items()},
               "hbts": {name: {"box": [round(v, 3) for v in h], "tie_um": round(tie_um[name], 3)}
                        for name, h in hbts.items()}},
              f, indent=1)
print(f"wrote {GROUND_JSON}")

# no two Metal3 verticals of different nets may touch
for i, a in enumerate(drops):
    for b in drops[i + 1:]:
        if a[0] != b[0] and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3 and a[3] < b[4] + 0.3 and b[3] < a[4] + 0.3:
            raise SystemExit(f"Metal3 verticals touch: {a} {b}")

# vss labels, the port's pin first
# Magic gives the net's one port to the first vss label in the GDS, and every testbench grounds
# vss there alone, so that label goes on the pin between CE1 and XCD1, the returns of stage 1.
PORT_PIN = (158, 0, 186, 8)
assert PORT_PIN in vss_pins
for b in sorted(vss_pins, key=lambda b: b != PORT_PIN):
    label("TM2", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, "vss", port=True)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.bbox().width() / U:.1f} x {top.bbox().height() / U:.1f} um")
