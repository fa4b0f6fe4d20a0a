"""Post of the composite-device runs."""

import numpy as np

from .. import FlowError
from ..composite import extract
from ..spice import read_wrdata
from ..touchstone import network_at, read_wrdata_sparams
from . import emit, main_guard, parser, run_dir


def one_port_y(path, f0, z0=50.0):
    """Admittance at f0 of a one-port written as `wrdata FILE S_3_3`."""
    d = read_wrdata(path, ncols=3)
    f = d[:, 0]
    if f0 < f[0] or f0 > f[-1]:
        raise FlowError(f"{path}: {f0:g} Hz lies outside the data")
    s = np.interp(f0, f, d[:, 1]) + 1j * np.interp(f0, f, d[:, 2])
    return (1 - s) / (1 + s) / z0


def split_node(y22, y_rc):
    """Conductances (1/RC, 1/Rrest) of a tank node from its admittance and RC's own."""
    g_rc, g_rest = y_rc.real, y22.real - y_rc.real
    for name, g in (("RC", g_rc), ("rest of the node", g_rest)):
        if not g > 0:
            raise FlowError(f"the {name} conductance came out {g:.4g} S, not positive: "
                            "the files do not split the node")
    return g_rc, g_rest


def main():
    """Print the single-frequency model of the deck's two-port at f0.

    With --rc (the cascode decks, whose port 2 is a whole tank node) also split the
    node's conductance for the tank relations:

        Y22  = 1/RC + 1/Rrest + j*w0*Cnode   (everything on the node but its coil)
        1/RC = Re(Y33) of the deck's copy of RC

    Cout is then the node, and Rrest the device's output with what the next stage or
    the output network puts on it. A split that leaves no positive conductance is refused.
    """
    ap = parser(__doc__)
    ap.add_argument("--sp", required=True, help="the two-port (wrdata S_1_1 S_2_1 S_1_2 S_2_2)")
    ap.add_argument("--rc", help="one-port (S_3_3) of the copy of the tank's RC")
    ap.add_argument("--f0", type=float, default=26e9)
    args = ap.parse_args()
    d = run_dir(args)
    on = read_wrdata_sparams(d / args.sp)
    for line in extract(on, args.f0).lines():
        print(line)
    if not args.rc:
        return
    y22 = network_at(on, args.f0, "y")[1, 1]
    g_rc, g_rest = split_node(y22, one_port_y(d / args.rc, args.f0))
    emit("rc_ohm", 1 / g_rc)
    emit("rest_r_ohm", 1 / g_rest)


if __name__ == "__main__":
    main_guard(main)
