"""Measurement tools for the gracewake_lna ngspice benches."""

from .common import MeasurementError

__all__ = ["MeasurementError"]
