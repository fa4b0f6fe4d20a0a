"""The stages of ikamix as built in ip/ (current at tt and emitter units), for
the density report of `python3 -m cdflow ft`.  Kept beside the netlists'
comments: a change of a device's Nx or current is made in both."""

from dataclasses import dataclass


@dataclass
class Stage:
    name: str
    current_ma: float
    units: float  # total npn13G2 Nx units carrying the current
    reason: str


STAGES = [
    Stage("lna1", 4.0, 8, "placeholder until the LNA is sized"),
]
