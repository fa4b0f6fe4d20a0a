"""cdflow: the composite-device flow of ikamix.

Sizing (fT sweep, single-frequency composite-device model, tuned-load relations,
cascade budget) and the post-processing of every bench (cdflow.post).  Built on
numpy, scipy and scikit-rf; only what they lack is written here.
"""

__all__ = ["FlowError"]


class FlowError(ValueError):
    """An input that the flow refuses: the message names the problem."""
