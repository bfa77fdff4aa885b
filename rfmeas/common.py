"""Readers of ngspice output, grid checks and band picks shared by the rfmeas measurements."""

import math
import re
import sys
import tempfile
import warnings
from pathlib import Path

import numpy as np
import skrf

BAND = (0.8e9, 2.5e9)
STABILITY_SPAN = (0.1e9, 10e9)
CENTER = 1.6e9

# A band edge can be written as 7.99999999e8, exactly 1 Hz off, so points within
# 2 Hz count as on the edge. Grid steps are 1 MHz or more.
FREQ_TOL = 2.0

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = {"ri", "ma", "db"}
OTHER_PARAMETERS = {"y", "z", "h", "g"}


class MeasurementError(ValueError):
    pass


# text files from ngspice

def read_text(path):
    """Whole text of an ngspice output file; a missing, empty or cut file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is cut short")
    return text


def parse_row(fields, count, where, what):
    """Numbers of one data row, each finite, exactly `count` of them."""
    if len(fields) != count:
        raise MeasurementError(f"{where}: {len(fields)} {what}")
    try:
        row = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{where}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in row):
        raise MeasurementError(f"{where}: NaN or infinite value")
    return row


def print_figures(measure):
    """CLI ending: the figures as `name = value`, or an error and exit code 1 with nothing printed."""
    try:
        figures = measure()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


# grid checks

def require_span(freq, span, what="grid", tol=FREQ_TOL):
    lo, hi = span
    if len(freq) == 0 or freq[0] > lo + tol or freq[-1] < hi - tol:
        reach = f"{freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz" if len(freq) else "nothing"
        raise MeasurementError(
            f"{what} covers {reach}, not {lo / 1e9:.6g} to {hi / 1e9:.6g} GHz")


def check_grid(freq, what="grid"):
    """Reject a grid that is not strictly rising or has a hole in its linear or log steps."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2:
        raise MeasurementError(f"{what} has {len(freq)} point(s)")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        where = freq[1:][steps <= 0][0]
        raise MeasurementError(f"{what} does not rise at {where / 1e9:.9g} GHz")
    if len(freq) < 3:
        return

    # Files carry 7 to 9 digits, so steps are compared within 1 %. A missing
    # point doubles a step, in either a linear or a log sweep.
    linear = np.abs(steps / np.median(steps) - 1).max() < 0.01
    ratios = np.diff(np.log(freq)) if freq[0] > 0 else steps
    logarithmic = np.abs(ratios / np.median(ratios) - 1).max() < 0.01
    if not (linear or logarithmic):
        gap = freq[1:][np.argmax(steps)]
        raise MeasurementError(f"{what} has a gap below {gap / 1e9:.9g} GHz (point missing)")


# band picks

def band_mask(freq, band=BAND, tol=FREQ_TOL):
    freq = np.asarray(freq, dtype=float)
    return (freq >= band[0] - tol) & (freq <= band[1] + tol)


def worst(freq, values, pick, band=BAND):
    """Lowest ('min') or highest ('max') value inside the band, with its frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = band_mask(freq, band)
    if not inside.any():
        raise MeasurementError("no point inside the band")
    if np.isnan(values[inside]).any():
        raise MeasurementError("NaN inside the band")
    index = np.argmin(values[inside]) if pick == "min" else np.argmax(values[inside])
    return float(values[inside][index]), float(freq[inside][index])


def value_at(freq, values, target, tol=FREQ_TOL):
    """Value on the grid point at target, else interpolated linearly between its neighbours."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    hits = np.flatnonzero(np.abs(freq - target) <= tol)
    if hits.size:
        return float(values[hits[0]])
    if target < freq[0] or target > freq[-1]:
        raise MeasurementError(f"{target / 1e9:.6g} GHz lies outside the grid")
    return float(np.interp(target, freq, values))


# Touchstone reading

def _parse_options(fields, path, number):
    words = [field.lower() for field in fields]
    if "s" not in words or OTHER_PARAMETERS & set(words):
        raise MeasurementError(f"{path}:{number}: option line does not give S-parameters")
    units = [UNITS[word] for word in words if word in UNITS]
    if len(units) > 1 or len({word for word in words if word in FORMATS}) > 1:
        raise MeasurementError(f"{path}:{number}: garbled option line")
    return units[0] if units else None


def _scan_touchstone(path):
    """Check the raw text line by line and return its frequencies in Hz."""
    text = read_text(path)

    unit = None
    unit_given = False
    freq = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if unit is not None:
                raise MeasurementError(f"{path}:{number}: second option line")
            unit = _parse_options(body[1:].split(), path, number)
            unit_given = unit is not None
            unit = unit or 1e9
            continue
        if unit is None:
            raise MeasurementError(f"{path}:{number}: data before the option line")

        row = parse_row(body.split(), 9, f"{path}:{number}", "numbers where a two-port row has 9")
        freq.append(row[0] * unit)

    if unit is None:
        raise MeasurementError(f"{path}: no option line")
    if not freq:
        raise MeasurementError(f"{path}: no data")
    freq = np.array(freq)
    check_grid(freq, what=str(path))
    return freq, unit_given


def read_touchstone(path):
    """Read a two-port Touchstone file into a skrf.Network after checking it is whole."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: not a two-port file (.s2p)")
    freq, unit_given = _scan_touchstone(path)

    # scikit-rf reads the option line by position and refuses one without a unit, so such a
    # file is handed over with the Touchstone default (GHz) written out
    with warnings.catch_warnings(), tempfile.TemporaryDirectory() as folder:
        warnings.simplefilter("ignore")
        if not unit_given:
            text = re.sub(r"^(\s*)#", r"\1# GHz", path.read_text(), count=1, flags=re.M)
            path = Path(folder) / path.name
            path.write_text(text)
        network = skrf.Network(str(path))
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port data")
    if network.f.shape != freq.shape or not np.allclose(network.f, freq, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: scikit-rf read a different grid")
    if not np.isfinite(network.s).all():
        raise MeasurementError(f"{path}: NaN or infinite S-parameter")
    return network


def merge(networks, tol=FREQ_TOL):
    """One network on the union of the grids. Shared points must agree."""
    networks = [network for network in networks if network is not None]
    if not networks:
        raise MeasurementError("no network to merge")
    z0 = networks[0].z0[0]
    for network in networks:
        if network.nports != 2:
            raise MeasurementError(f"{network.name}: not a two-port")
        if not np.allclose(network.z0, z0):
            raise MeasurementError("networks have different reference impedances")

    freq = np.concatenate([network.f for network in networks])
    s = np.concatenate([network.s for network in networks])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]

    keep = np.ones(len(freq), dtype=bool)
    for index in np.flatnonzero(np.diff(freq) <= tol):
        if not np.allclose(s[index], s[index + 1], rtol=1e-3, atol=1e-4):
            raise MeasurementError(
                f"networks disagree at {freq[index] / 1e9:.6f} GHz, not the same circuit")
        keep[index + 1] = False

    frequency = skrf.Frequency.from_f(freq[keep], unit="hz")
    return skrf.Network(frequency=frequency, s=s[keep], z0=z0, name="merged")
