"""Band and stability figures for the LNA's S-parameter benches."""

import argparse
import sys

import numpy as np

from rfmeas import stability
from rfmeas.common import (BAND, CENTER, FREQ_TOL, STABILITY_SPAN, MeasurementError, band_mask, merge,
                           print_figures, read_touchstone, require_span, value_at, worst)


# band figures

def gain_db(network):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def s11_db(network):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[:, 0, 0]))


def s22_db(network):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[:, 1, 1]))


def band_figures(network, band=BAND):
    freq = network.f
    require_span(freq, band, what="band grid")
    gain = gain_db(network)
    gain_min, gain_min_freq = worst(freq, gain, "min", band)
    gain_max, gain_max_freq = worst(freq, gain, "max", band)
    s11_max, s11_max_freq = worst(freq, s11_db(network), "max", band)
    s22_max, s22_max_freq = worst(freq, s22_db(network), "max", band)
    return {
        "gain_min_db": gain_min,
        "gain_min_ghz": gain_min_freq / 1e9,
        "gain_max_db": gain_max,
        "gain_max_ghz": gain_max_freq / 1e9,
        "s11_max_db": s11_max,
        "s11_max_ghz": s11_max_freq / 1e9,
        "s22_max_db": s22_max,
        "s22_max_ghz": s22_max_freq / 1e9,
        "gain_1g6_db": value_at(freq, gain, CENTER),
    }


def oob_excess(network, band=BAND, span=STABILITY_SPAN):
    """Highest gain over the span points outside the band minus the highest gain in the band.

    A band edge point within FREQ_TOL is in the band, as in band_mask. The figure is met at 0 dB
    or below, that is when the gain does not peak out of band.
    """
    freq = network.f
    require_span(freq, span, what="span grid")
    gain = gain_db(network)
    band_max, _ = worst(freq, gain, "max", band)
    outside = ~band_mask(freq, band) & band_mask(freq, span)
    if not outside.any():
        raise MeasurementError("no point of the span outside the band")
    peak, peak_freq = worst(freq[outside], gain[outside], "max", span)
    return {
        "oob_excess_db": peak - band_max,
        "oob_peak_ghz": peak_freq / 1e9,
    }


def gain_drop(network, other, band=BAND, tol=FREQ_TOL):
    """Gain of network minus gain of other, at 1.6 GHz and over the band points of network."""
    require_span(other.f, band, what="other network's band grid")
    inside = band_mask(network.f, band)
    points = network.f[inside]
    nearest = np.abs(other.f[None, :] - points[:, None]).argmin(axis=1)
    if np.any(np.abs(other.f[nearest] - points) > tol):
        raise MeasurementError("the other network's band grid differs from this one")

    drop = gain_db(network)[inside] - gain_db(other)[nearest]
    other_gain = value_at(other.f, gain_db(other), CENTER)
    return {
        "other_gain_1g6_db": other_gain,
        "drop_1g6_db": value_at(network.f, gain_db(network), CENTER) - other_gain,
        "drop_min_db": float(drop.min()),
        "drop_max_db": float(drop.max()),
    }


def measure(coarse_path, fine_path=None, other_path=None):
    coarse = read_touchstone(coarse_path)
    require_span(coarse.f, STABILITY_SPAN, what=f"{coarse_path} grid")
    networks = [coarse]
    if fine_path is not None:
        fine = read_touchstone(fine_path)
        inside = band_mask(coarse.f, STABILITY_SPAN)
        window = stability.refine_window(
            coarse.f[inside], stability.rollett_k(coarse)[inside], span=STABILITY_SPAN)
        stability.check_fine_grid(fine, window)
        networks.append(fine)
    merged = merge(networks)

    figures = band_figures(merged)
    figures.update(oob_excess(merged))
    figures["k_min"], k_freq = stability.k_min(networks)
    figures["k_min_ghz"] = k_freq / 1e9
    figures["delta_max"], delta_freq = stability.delta_max(networks)
    figures["delta_max_ghz"] = delta_freq / 1e9
    if other_path is not None:
        figures.update(gain_drop(coarse, read_touchstone(other_path)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rfmeas.sparams",
        description="Band and stability figures from ngspice's wrs2p output.")
    parser.add_argument("coarse", help="sweep over 0.1 to 10 GHz (.s2p)")
    parser.add_argument("--fine", help="1 MHz sweep around the coarse K minimum (.s2p)")
    parser.add_argument("--other", help="same circuit in the other mode (.s2p)")
    args = parser.parse_args(argv)

    return print_figures(lambda: measure(args.coarse, args.fine, args.other))


if __name__ == "__main__":
    sys.exit(main())
