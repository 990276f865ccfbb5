"""Sizing tool for the 5.4 GHz two-stage LNA on IHP SG13G2."""

__version__ = "0.1.0"
