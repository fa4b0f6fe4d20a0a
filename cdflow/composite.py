"""Single-frequency model of a composite device."""

from dataclasses import dataclass

import numpy as np

from . import FlowError
from .touchstone import network_at


@dataclass
class CompositeModel:
    f0: float
    gm: float
    gm_phase_deg: float
    rin: float
    cin: float
    rout: float
    cout: float
    y12_over_y21: float

    def lines(self):
        return [
            f"f0_ghz = {self.f0 / 1e9:.6g}",
            f"gm_ms = {self.gm * 1e3:.6g}",
            f"gm_phase_deg = {self.gm_phase_deg:.6g}",
            f"rin_ohm = {self.rin:.6g}",
            f"cin_ff = {self.cin * 1e15:.6g}",
            f"rout_ohm = {self.rout:.6g}",
            f"cout_ff = {self.cout * 1e15:.6g}",
            f"feedthrough_y12_y21 = {self.y12_over_y21:.6g}",
        ]


def _parallel_rc(y, w0, name):
    g = y.real
    if g <= 0:
        raise FlowError(f"{name}: Re(Y) = {g:g} S is not positive, so no parallel R exists at this frequency")
    return 1.0 / g, y.imag / w0


def extract(ntwk, f0):
    """Fit gm, Rin||Cin, Rout||Cout of a two-port at f0 from its Y-parameters.

    After "Design flow for D-band BiCMOS receiver blocks", section 2, Figure 2:

        Y11 = 1/Rin + j*w0*Cin
        Y22 = 1/Rout + j*w0*Cout
        gm  = |Y21|, with its phase reported

    Y12 is left out of the model, and its size against Y21 is reported.
    """
    if ntwk.nports != 2:
        raise FlowError(f"a composite device is a two-port; got {ntwk.nports} ports")
    y = network_at(ntwk, f0, "y")
    w0 = 2 * np.pi * f0
    rin, cin = _parallel_rc(y[0, 0], w0, "input")
    rout, cout = _parallel_rc(y[1, 1], w0, "output")
    y21 = y[1, 0]
    if abs(y21) == 0:
        raise FlowError("Y21 is zero: no transconductance")
    return CompositeModel(
        f0=f0, gm=abs(y21), gm_phase_deg=float(np.degrees(np.angle(y21))),
        rin=rin, cin=cin, rout=rout, cout=cout,
        y12_over_y21=float(abs(y[0, 1]) / abs(y21)))


def synthetic_network(freqs, gm, rin, cin, rout, cout, z0=50.0):
    """The model itself as a scikit-rf network (Y12 = 0): the inverse of extract(),
    used by the tests and to compare a device with its model."""
    import skrf
    freqs = np.asarray(freqs, dtype=float)
    w = 2 * np.pi * freqs
    y = np.zeros((freqs.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rin + 1j * w * cin
    y[:, 1, 0] = gm
    y[:, 1, 1] = 1 / rout + 1j * w * cout
    s = skrf.network.y2s(y, z0=z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=z0)
