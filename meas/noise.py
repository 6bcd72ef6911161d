"""Noise figure from ngspice's .noise with a noiseless source resistor.

The bench's source resistor carries noisy=0, so inoise_spectrum (V/sqrt(Hz), referred to the source's
EMF) holds the circuit's noise only; the source's own 4 k T0 Rs with T0 = 290 K is added here, which gives
the standard noise figure at any bench temperature:
  F = 1 + inoise^2 / (4 k T0 Rs)
"""
import numpy as np

from .data import MeasurementError

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def nf_db(inoise, rs=50.0):
    """Noise figure in dB from the input-referred noise density (V/sqrt(Hz)) of the circuit alone."""
    inoise = np.asarray(inoise, dtype=float)
    if rs <= 0:
        raise MeasurementError("source resistance must be positive")
    if np.any(inoise < 0):
        raise MeasurementError("negative noise density: not a noise spectrum")
    return 10 * np.log10(1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs))
