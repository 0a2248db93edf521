"""Comparator noise per decision, from an input-referred noise density.

The StrongARM integrates its input for T_int before the latch takes over. An integrator
over T has |H(f)|^2 = sinc^2(pi f T), whose noise bandwidth is 1/(2 T), so a white density
S gives S / (2 T). The density from .noise is weighted by sinc^2 over its whole sweep;
above the sweep it is taken as white. This is an estimate: ngspice has no periodic noise
analysis, and .noise runs at one frozen bias point of the integration.
"""
import math

import numpy as np

POINTS_PER_DECADE = 1000


def noise_bandwidth(t_int):
    return 1 / (2 * t_int)


def sinc2(f, t_int):
    return np.sinc(f * t_int) ** 2          # numpy's sinc is sin(pi x) / (pi x)


def integrated_variance(f, psd, t_int):
    """V^2 per decision from a one-sided density psd (V^2/Hz) at frequencies f (Hz)."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2:
        raise ValueError("frequency and density must be 1-D and of one length, two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ValueError("a frequency or density is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise ValueError("a density is zero or negative")
    if t_int <= 0:
        raise ValueError("integration time must be positive")

    # log-log interpolation onto a grid fine enough for the sinc^2 ripple
    n = int(math.ceil(math.log10(f[-1] / f[0]) * POINTS_PER_DECADE)) + 1
    fg = np.logspace(math.log10(f[0]), math.log10(f[-1]), n)
    sg = np.exp(np.interp(np.log(fg), np.log(f), np.log(psd)))
    y = sg * sinc2(fg, t_int)
    inside = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(fg)))

    # above the sweep: white at the last density, sin^2 averaged to 1/2
    tail = psd[-1] / (2 * math.pi ** 2 * t_int ** 2 * f[-1])
    return inside + tail


def integrated_rms(f, density, t_int):
    """V rms per decision from an input-referred density in V/sqrt(Hz)."""
    return math.sqrt(integrated_variance(f, np.asarray(density, dtype=float) ** 2, t_int))


def thermal_bound(gm, t_int, temp_c, gamma=1.0):
    """sqrt(4 k T gamma / (gm T_int)): the pair's channel noise alone over 1/(2 T_int),
    both devices, referred to the input."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    return math.sqrt(4 * kt * gamma / (gm * t_int))
