"""fT sweep of npn13G2 over current density."""

from dataclasses import dataclass
import os
from pathlib import Path
import subprocess
import tomllib

import numpy as np
import skrf

from . import FlowError
from .touchstone import read_wrdata_sparams

EMITTER_UM2 = 0.07 * 0.9  # one Nx unit of npn13G2


@dataclass
class FtPoint:
    vbe: float
    ic: float
    ft: float

    @property
    def jc_ma_um2(self):
        return self.ic * 1e3 / EMITTER_UM2


def corner(name, limits="signoff/ikamix.limits.toml"):
    data = tomllib.loads(Path(limits).read_text())
    for c in data.get("corner", []):
        if c["name"] == name:
            return c
    raise FlowError(f"corner {name!r} is not in {limits}")


def _hbt_lib(c):
    key = c.get("hbt", "typ")
    return {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}[key]


def deck(c, vbes, vce, nx, fmeas, pdk_root):
    lib = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib"
    lines = [
        "* cdflow fT sweep of npn13G2 (written by cdflow.ft)",
        f".lib {lib} {_hbt_lib(c)}",
        f".temp {c['temp']}",
        "V1 b 0 dc 0.8 ac 1 portnum 1 z0 50",
        f"V2 c 0 dc {vce} ac 0 portnum 2 z0 50",
        f"XQ c b 0 0 npn13G2 Nx={nx}",
        ".control",
        "set num_threads=1",
    ]
    for k, v in enumerate(vbes):
        lines += [
            f"alter V1 dc = {v:.4f}",
            "op",
            "let icq = -i(V2)",
            f"echo \"ftpoint {k} {v:.4f} $&icq\"",
            f"sp lin 1 {fmeas:g} {fmeas:g}",
            f"wrdata sp_{k}.txt S_1_1 S_2_1 S_1_2 S_2_2",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(corner_name="tt", vce=1.2, nx=1, fmeas=20e9, vbes=None, workdir=None):
    """fT over VBE from the short-circuit current gain, at the corner's HBT models.

    h21 = Y21/Y11 from an S-parameter run, and fT = |h21(f)| * f at fmeas in the
    -20 dB/decade region ("Design flow for D-band BiCMOS receiver blocks", section 2).
    The deck is written and run under build/.
    """
    if vbes is None:
        vbes = np.round(np.arange(0.78, 1.001, 0.01), 4)
    c = corner(corner_name)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set: the kit's models cannot be found")
    work = Path(workdir or f"build/cdflow/ft/{corner_name}")
    work.mkdir(parents=True, exist_ok=True)
    (work / "ft.sp").write_text(deck(c, vbes, vce, nx, fmeas, pdk_root))
    res = subprocess.run(["ngspice", "-b", "ft.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "ft.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise FlowError(f"ngspice failed on the fT deck (see {work / 'ft.log'})")
    ics = {}
    for line in res.stdout.splitlines():
        if line.startswith("ftpoint"):
            _, k, v, ic = line.split()
            ics[int(k)] = (float(v), float(ic))
    if len(ics) != len(vbes):
        raise FlowError(f"the fT deck printed {len(ics)} of {len(vbes)} points (see {work / 'ft.log'})")
    points = []
    for k in range(len(vbes)):
        ntwk = read_wrdata_sparams(work / f"sp_{k}.txt")
        y = ntwk.y[0]
        h21 = y[1, 0] / y[0, 0]
        points.append(FtPoint(ics[k][0], ics[k][1] / nx, abs(h21) * fmeas))
    return points


def peak(points):
    k = int(np.argmax([p.ft for p in points]))
    if k == 0 or k == len(points) - 1:
        raise FlowError("the fT peak lies at the edge of the sweep: widen the VBE range")
    return points[k]


def ft_at(points, ic_per_unit):
    """fT at a given collector current per Nx unit, interpolated in log(Ic)."""
    ics = np.array([p.ic for p in points])
    fts = np.array([p.ft for p in points])
    k = int(np.argmax(fts))
    # on the rising side of the curve (below the peak), where the stages sit
    return float(np.interp(np.log(ic_per_unit), np.log(ics[:k + 1]), fts[:k + 1]))
