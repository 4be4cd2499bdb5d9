"""Measurements of the gracewake_lna benches (IHP SG13G2, simulated in ngspice).

Modules: rawdata (strict wrdata reader), sparam, noise, wake, startup and
envelope (tone envelope shared by wake and startup). Each measuring module
runs as ``python -m gracewake.MODULE [DIR] [options]`` and prints its figures
as ``name = value`` lines; a check that cannot run or fails exits non-zero
with one line on stderr and prints no figure.
"""

from .common import MeasurementError

__all__ = ["MeasurementError"]
