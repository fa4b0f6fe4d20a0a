"""Composite-device flow of ikamix."""

__all__ = ["FlowError"]


class FlowError(ValueError):
    """An input that the flow refuses: the message names the problem."""
