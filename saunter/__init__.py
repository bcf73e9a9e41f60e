"""Sizing tool for microwatt CMOS readouts of single ion-channel currents."""

__version__ = "0.1.0"
