"""Noise figure from ngspice's .noise with a noiseless source resistor."""
import numpy as np

from .data import MeasurementError

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def nf_db(inoise, rs=50.0):
    """Noise figure in dB from the circuit's own input-referred noise density (V/sqrt(Hz), referred to
    the source's EMF). The source's 4 k T0 Rs at T0 = 290 K is added here, so the figure is the standard
    one at any bench temperature."""
    inoise = np.asarray(inoise, dtype=float)
    if rs <= 0:
        raise MeasurementError("source resistance must be positive")
    if np.any(inoise < 0):
        raise MeasurementError("negative noise density: not a noise spectrum")
    return 10 * np.log10(1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs))
