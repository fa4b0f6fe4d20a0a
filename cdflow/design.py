"""Stages of ikamix as built in ip/."""

from dataclasses import dataclass


@dataclass
class Stage:
    name: str
    current_ma: float
    units: float  # total npn13G2 Nx units carrying the current
    reason: str


# Change a device's Nx or current here and in its netlist together.
STAGES = [
    Stage("lna1", 4.0, 20, "LNA stage 1 (XQ1A/B, 2 x Nx=10): low density for noise and a 50 ohm input "
          "with Le1; 0.2 mA a unit, the density of its Nx=1 reference, so the mirror ratio is 20"),
    Stage("lna1_cascode", 4.0, 10, "stage-1 cascode (XQ2, Nx=10): twice the density of Q1, small Cout"),
    Stage("lna2", 5.0, 25, "LNA stage 2 (XQ3A/B/C): 0.2 mA a unit as its reference, mirror ratio 25"),
    Stage("lna2_cascode", 5.0, 10, "stage-2 cascode (XQ4, Nx=10)"),
    Stage("mix_gm", 5.0, 25, "mixer transconductor (XQG1-5): a large, low-density device whose Cpi, "
          "with XCEX, lowers the base swing for IIP3; mirror ratio 25"),
    Stage("mix_switch", 2.5, 2, "each switching HBT (XQS1/2, Nx=2) at balance; fully on it carries 5 mA, "
          "2.5 mA a unit, at the peak-fT density, for fast switching"),
    Stage("buf_follower", 4.0, 10, "IF emitter follower (2 x Nx=5 a side): 10 units keep the kit's RE "
          "and IKF from raising its output resistance"),
]
