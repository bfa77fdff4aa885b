"""Two-tone intermodulation: IIP3 from transient output records at two or more input levels."""

import argparse
import sys

import numpy as np

from rfmeas.common import MeasurementError, parse_row, print_figures, read_text

LOAD = 50.0
SLOPE_IM3 = (2.5, 3.5)
SLOPE_FUNDAMENTAL = (0.8, 1.2)


def read_record(path):
    """Time and voltage from `wrdata FILE v(node)` after `linearize`."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not rows and not _is_number(fields[0]):
            continue
        rows.append(parse_row(fields, 2, f"{path}:{number}", "columns, expected time and voltage"))
    if len(rows) < 16:
        raise MeasurementError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0) or np.abs(steps / np.median(steps) - 1).max() > 1e-3:
        raise MeasurementError(f"{path}: time is not evenly sampled (linearize first)")
    return data[:, 0], data[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def tone_dbm(time, voltage, frequency, load=LOAD):
    """Power in dBm into the load of one tone, by a DFT over a whole number of its periods."""
    step = time[1] - time[0]
    span = len(time) * step
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(
            f"record of {span * 1e9:.4g} ns is not a whole number of periods of {frequency / 1e9:.6g} GHz")
    phase = np.exp(-2j * np.pi * frequency * time)
    amplitude = 2 * abs(np.mean(voltage * phase))
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)


def analyse(records, f1, f2, load=LOAD):
    """records: list of (input dBm per tone, time, voltage). IIP3 from the lowest level."""
    if len(records) < 2:
        raise MeasurementError("two input levels are needed to check the 3:1 slope")
    records = sorted(records, key=lambda record: record[0])
    levels = []
    for pin, time, voltage in records:
        fundamental = min(tone_dbm(time, voltage, f, load) for f in (f1, f2))
        im3 = max(tone_dbm(time, voltage, f, load) for f in (2 * f1 - f2, 2 * f2 - f1))
        levels.append((pin, fundamental, im3))

    (pin_a, fund_a, im3_a), (pin_b, fund_b, im3_b) = levels[0], levels[-1]
    slope_im3 = (im3_b - im3_a) / (pin_b - pin_a)
    slope_fundamental = (fund_b - fund_a) / (pin_b - pin_a)
    if not SLOPE_IM3[0] <= slope_im3 <= SLOPE_IM3[1]:
        raise MeasurementError(f"IM3 rises {slope_im3:.2f} dB/dB, not near 3: the levels are not in the weak region")
    if not SLOPE_FUNDAMENTAL[0] <= slope_fundamental <= SLOPE_FUNDAMENTAL[1]:
        raise MeasurementError(f"fundamental rises {slope_fundamental:.2f} dB/dB, not near 1")
    return {
        "iip3_dbm": pin_a + (fund_a - im3_a) / 2,
        "gain_two_tone_db": fund_a - pin_a,
        "im3_slope": slope_im3,
        "fundamental_slope": slope_fundamental,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rfmeas.twotone",
                                     description="IIP3 from two-tone transient records.")
    parser.add_argument("--tone", action="append", required=True, metavar="DBM:FILE",
                        help="input power per tone in dBm and the wrdata record of the output")
    parser.add_argument("--f1", type=float, default=1.59e9)
    parser.add_argument("--f2", type=float, default=1.61e9)
    parser.add_argument("--load", type=float, default=LOAD)
    args = parser.parse_args(argv)

    def measure():
        records = []
        for item in args.tone:
            level, _, path = item.partition(":")
            if not path:
                raise MeasurementError(f"--tone {item!r} is not DBM:FILE")
            records.append((float(level), *read_record(path)))
        return analyse(records, args.f1, args.f2, args.load)

    return print_figures(measure)


if __name__ == "__main__":
    sys.exit(main())
