import numpy as np
import pytest

from rfmeas.common import MeasurementError
from rfmeas.twotone import analyse, main, read_record, tone_dbm

F1, F2 = 1.59e9, 1.61e9
STEP = 10e-12
TIME = np.arange(10000) * STEP


def amplifier(pin_dbm, gain=10.0, iip3_dbm=-5.0):
    """A memoryless cubic amplifier, v_out = a1 v - a3 v^3, into 50 ohm."""
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    v = amplitude * (np.cos(2 * np.pi * F1 * TIME) + np.cos(2 * np.pi * F2 * TIME))
    a1 = 10 ** (gain / 20)
    a_iip3 = np.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    a3 = 4 * a1 / (3 * a_iip3**2)
    return a1 * v - a3 * v**3


def lopsided(pin_dbm, im3_slope=3.0):
    """Output of 10 dB gain at f1 and 8 dB at f2, with the lower IM3 product 6 dB above the upper."""
    lower_im3 = -100.0 + im3_slope * (pin_dbm + 40.0)
    powers = {F1: pin_dbm + 10.0, F2: pin_dbm + 8.0, 2 * F1 - F2: lower_im3, 2 * F2 - F1: lower_im3 - 6.0}
    return sum(np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10)) * np.cos(2 * np.pi * f * TIME)
               for f, dbm in powers.items())


def test_tone_power_known():
    voltage = 1.0 * np.cos(2 * np.pi * F1 * TIME)
    assert tone_dbm(TIME, voltage, F1) == pytest.approx(10 * np.log10(1 / 100 / 1e-3), abs=1e-6)
    assert tone_dbm(TIME, voltage, F2) < -100


def test_iip3_of_cubic_amplifier():
    records = [(pin, TIME, amplifier(pin)) for pin in (-40.0, -30.0)]
    figures = analyse(records, F1, F2)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert figures["gain_two_tone_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_level_order_does_not_matter():
    records = [(pin, TIME, amplifier(pin, iip3_dbm=-12.0)) for pin in (-30.0, -45.0)]
    assert analyse(records, F1, F2)["iip3_dbm"] == pytest.approx(-12.0, abs=0.05)


def test_iip3_takes_the_worse_side():
    # -40 dBm in gives -32 dBm on f2 and -100 dBm at 2 f1 - f2, so IIP3 = -40 + (-32 + 100) / 2
    records = [(pin, TIME, lopsided(pin)) for pin in (-40.0, -30.0)]
    figures = analyse(records, F1, F2)
    assert figures["iip3_dbm"] == pytest.approx(-6.0, abs=0.05)
    assert figures["gain_two_tone_db"] == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("im3_slope", [2.0, 4.0])
def test_im3_slope_away_from_three_fails(im3_slope):
    records = [(pin, TIME, lopsided(pin, im3_slope)) for pin in (-40.0, -30.0)]
    with pytest.raises(MeasurementError, match="IM3"):
        analyse(records, F1, F2)


def test_compressed_levels_fail_the_slope():
    records = [(pin, TIME, amplifier(pin, iip3_dbm=-25.0)) for pin in (-30.0, -15.0)]
    with pytest.raises(MeasurementError, match="slope|rises"):
        analyse(records, F1, F2)


def test_one_level_is_not_enough():
    with pytest.raises(MeasurementError):
        analyse([(-40.0, TIME, amplifier(-40.0))], F1, F2)


def test_window_not_whole_periods():
    with pytest.raises(MeasurementError, match="whole number"):
        tone_dbm(TIME[:9999], amplifier(-40.0)[:9999], F1 + 3e6)


def write_record(path, time, voltage):
    path.write_text("".join(f"{t:.10e} {v:.10e}\n" for t, v in zip(time, voltage)))


def test_cli_reads_records(tmp_path, capsys):
    for pin in (-40, -30):
        write_record(tmp_path / f"tone_{pin}.dat", TIME, amplifier(pin))
    code = main([f"--tone=-40:{tmp_path / 'tone_-40.dat'}", f"--tone=-30:{tmp_path / 'tone_-30.dat'}"])
    out = capsys.readouterr().out
    assert code == 0
    assert "iip3_dbm = -5.0" in out


@pytest.mark.parametrize("damage", ["missing", "empty", "cut", "nan", "uneven"])
def test_broken_record_fails(tmp_path, capsys, damage):
    path = tmp_path / "tone.dat"
    write_record(path, TIME, amplifier(-40))
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "cut":
        path.write_text(text[:len(text) // 2])
    elif damage == "nan":
        lines = text.splitlines(keepends=True)
        lines[100] = "1.0e-09 nan\n"
        path.write_text("".join(lines))
    elif damage == "uneven":
        lines = text.splitlines(keepends=True)
        del lines[500]
        path.write_text("".join(lines))
    if damage in ("missing", "empty", "cut", "nan", "uneven"):
        with pytest.raises(MeasurementError):
            read_record(path)
    code = main([f"--tone=-40:{path}", f"--tone=-30:{path}"])
    assert code != 0
    assert capsys.readouterr().out == ""
