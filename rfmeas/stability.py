"""Rollett K and |Delta| over the union of S-parameter grids."""

import numpy as np
import skrf

from rfmeas.common import FREQ_TOL, STABILITY_SPAN, MeasurementError, band_mask, merge, require_span

FINE_STEP = 1e6


def _as_list(networks):
    return [networks] if isinstance(networks, skrf.Network) else list(networks)


def rollett_k(network):
    """K per point. A unilateral point (S12 or S21 of zero) reads as infinite K."""
    k = np.asarray(network.stability, dtype=float)
    if np.isnan(k).any():
        raise MeasurementError("Rollett K is NaN")
    return k


def delta(network):
    return np.abs(np.linalg.det(network.s))


def _over_span(networks, f_lo, f_hi):
    network = merge(_as_list(networks))
    require_span(network.f, (f_lo, f_hi), what="stability grid")
    inside = band_mask(network.f, (f_lo, f_hi))
    return network, inside


def k_min(networks, f_lo=STABILITY_SPAN[0], f_hi=STABILITY_SPAN[1]):
    """Lowest K over f_lo..f_hi on the union of the grids, as (K, frequency in Hz)."""
    network, inside = _over_span(networks, f_lo, f_hi)
    k = rollett_k(network)[inside]
    index = np.argmin(k)
    return float(k[index]), float(network.f[inside][index])


def delta_max(networks, f_lo=STABILITY_SPAN[0], f_hi=STABILITY_SPAN[1]):
    """Highest |Delta| over f_lo..f_hi on the union of the grids, as (|Delta|, frequency in Hz)."""
    network, inside = _over_span(networks, f_lo, f_hi)
    values = delta(network)[inside]
    index = np.argmax(values)
    return float(values[index]), float(network.f[inside][index])


def refine_window(freq, k, frac=0.05, span=None):
    """(f_lo, f_hi) of +-frac around the lowest K, clipped to span when one is given."""
    freq = np.asarray(freq, dtype=float)
    k = np.asarray(k, dtype=float)
    if len(freq) == 0 or freq.shape != k.shape:
        raise MeasurementError("K and its grid do not match")
    if np.isnan(k).any():
        raise MeasurementError("Rollett K is NaN")
    center = freq[np.argmin(k)]
    f_lo, f_hi = center * (1 - frac), center * (1 + frac)
    if span is not None:
        f_lo, f_hi = max(f_lo, span[0]), min(f_hi, span[1])
    return f_lo, f_hi


def check_fine_grid(fine, window, step=FINE_STEP):
    """Fail unless the fine sweep has steps of about step and reaches both ends of window."""
    freq = fine.f
    if len(freq) < 2:
        raise MeasurementError("fine sweep has fewer than two points")
    largest = np.diff(freq).max()
    if largest > 1.1 * step:
        raise MeasurementError(
            f"fine sweep steps {largest / 1e6:.4g} MHz, more than {step / 1e6:.4g} MHz")

    # The bench computes the window inside ngspice and may round its ends to
    # the step, so each end may fall short by up to one step.
    f_lo, f_hi = window
    if freq[0] > f_lo + largest + FREQ_TOL or freq[-1] < f_hi - largest - FREQ_TOL:
        raise MeasurementError(
            f"fine sweep {freq[0] / 1e9:.6f} to {freq[-1] / 1e9:.6f} GHz does not cover "
            f"the window {f_lo / 1e9:.6f} to {f_hi / 1e9:.6f} GHz around the coarse K minimum")
