"""Efidel: involution-channel delay calculation for the IHP sg13g2 standard cells."""

__version__ = "0.1.0"
