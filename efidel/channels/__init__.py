"""Involution channel instances, chosen by the name in a channel file."""

from .base import (EDGES, Channel, Residual, cancellation_point, involution_residual, involution_samples,
                   smallest_pulse)
from .exp import ExpChannel
from .floor import involution_floor
from .free import FreeChannel
from .hill import HillChannel

INSTANCES = {channel.name: channel for channel in (ExpChannel, HillChannel, FreeChannel)}


def from_dict(data):
    """The channel that a channel file's parameters describe, by their name."""
    name = data.get("name") if isinstance(data, dict) else None
    if name not in INSTANCES:
        raise ValueError(f"unknown channel instance {name!r}; known: {', '.join(INSTANCES)}")
    return INSTANCES[name].from_dict(data)

__all__ = ["EDGES", "INSTANCES", "Channel", "ExpChannel", "FreeChannel", "HillChannel", "Residual", "cancellation_point",
           "from_dict", "involution_floor", "involution_residual", "involution_samples", "smallest_pulse"]
