"""Noise figure at 290 K from ngspice's input-referred noise spectrum."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from rfmeas.common import (BAND, CENTER, MeasurementError, check_grid, parse_row, print_figures,
                           read_text, require_span, value_at, worst)

BOLTZMANN = 1.380649e-23
T0 = 290.0
HEADER = ["frequency", "inoise_spectrum"]


def read_wrdata(path):
    """Frequency (Hz) and inoise_spectrum (V/sqrt(Hz)) from `wrdata FILE inoise_spectrum`."""
    text = read_text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # header written under `set wr_vecnames`
        if not rows and fields == HEADER:
            continue

        row = parse_row(fields, 2, f"{path}:{number}", "columns, expected frequency and inoise_spectrum")
        if row[1] <= 0:
            raise MeasurementError(f"{path}:{number}: inoise of {row[1]:g} is not positive")
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    check_grid(data[:, 0], what=str(path))
    return data[:, 0], data[:, 1]


def noise_figure_db(inoise, rs=50.0):
    """NF per point. inoise includes the source resistor's own noise at 290 K."""
    if not rs > 0:
        raise MeasurementError(f"source resistance {rs} is not positive")
    inoise = np.asarray(inoise, dtype=float)
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * rs))


def band_figures(freq, nf, band=BAND):
    require_span(freq, band, what="noise grid")
    nf_max, nf_max_freq = worst(freq, nf, "max", band)
    nf_min, _ = worst(freq, nf, "min", band)
    return {
        "nf_max_db": nf_max,
        "nf_max_ghz": nf_max_freq / 1e9,
        "nf_min_db": nf_min,
        "nf_1g6_db": value_at(freq, nf, CENTER),
    }


def read_contributions(path):
    """Integrated output noise of each element from `print all` in ngspice's noise2 plot.

    Returns the shares of output noise power, largest first, and the elements whose integral
    ngspice gave as NaN.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            values[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    if "onoise_total" not in values:
        raise MeasurementError(f"{path}: no onoise_total")
    total = values.pop("onoise_total")

    # an element's own total, not its parts (".id", "_thermal" and so on)
    def has_parent(name):
        return any(name != other and name.startswith(other) and name[len(other)] in "._"
                   for other in values)
    elements = {name: value for name, value in values.items() if not has_parent(name)}

    # ngspice integrates each density as a power law between points, and a notch one step deep
    # overflows that to NaN. The spectrum itself is sound, so the total is rebuilt from the rest.
    unintegrated = sorted(name[len("onoise_total") + 1:]
                          for name, value in elements.items() if math.isnan(value))
    if unintegrated and math.isnan(total):
        total = math.sqrt(sum(value ** 2 for value in elements.values() if not math.isnan(value)))
    if not math.isfinite(total) or total <= 0:
        raise MeasurementError(f"{path}: onoise_total is {total}")

    shares = {name[len("onoise_total") + 1:]: (value / total) ** 2
              for name, value in elements.items() if not math.isnan(value)}
    return sorted(shares.items(), key=lambda item: item[1], reverse=True), unintegrated


def measure(path, rs=50.0):
    freq, inoise = read_wrdata(path)
    return band_figures(freq, noise_figure_db(inoise, rs))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rfmeas.noisefig",
        description="Noise figure from ngspice's wrdata of inoise_spectrum.")
    parser.add_argument("noise", help="wrdata file of inoise_spectrum")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohms")
    parser.add_argument("--contributions", help="noise2 `print all` output, for the largest shares")
    parser.add_argument("--top", type=int, default=8, help="how many shares to list")
    args = parser.parse_args(argv)

    try:
        shares, unintegrated = (read_contributions(args.contributions) if args.contributions
                                else ([], []))
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    code = print_figures(lambda: measure(args.noise, args.rs))
    if code == 0:
        for name, share in shares[:args.top]:
            print(f"noise share {100 * share:5.1f} % {name}")
        for name in unintegrated:
            print(f"noise share not integrated by ngspice (NaN) {name}")
    return code


if __name__ == "__main__":
    sys.exit(main())
