from pathlib import Path

import numpy as np
import pytest

from rfmeas import noisefig
from rfmeas.common import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
GRID = np.linspace(0.8e9, 2.5e9, 171)
FIGURES = ["nf_max_db", "nf_max_ghz", "nf_min_db", "nf_1g6_db"]


def inoise_for(nf_db, rs=50.0):
    """inoise_spectrum that gives nf_db against a source rs at 290 K."""
    return np.sqrt(4 * BOLTZMANN * 290 * rs * 10 ** (np.asarray(nf_db, dtype=float) / 10))


def nearest(freq, target):
    return int(np.argmin(np.abs(freq - target)))


# ngspice runs

def test_wrdata_layout_from_ngspice(pad_runs):
    lines = pad_runs[6]["noise"].read_text().splitlines()
    assert len(lines) == 171
    assert lines[0].split() == ["8.00000000e+08", lines[0].split()[1]]
    assert lines[-1].split()[0] == "2.50000000e+09"


def test_bare_source_reads_zero_db(pad_runs):
    freq, inoise = noisefig.read_wrdata(pad_runs["source"]["noise"])
    assert np.allclose(noisefig.noise_figure_db(inoise), 0.0, atol=0.01)


@pytest.mark.parametrize("loss", [6, 10])
def test_pi_pad_noise_figure_is_loss(pad_runs, loss):
    figures = noisefig.measure(pad_runs[loss]["noise"])
    assert figures["nf_max_db"] == pytest.approx(loss, abs=0.1)
    assert figures["nf_min_db"] == pytest.approx(loss, abs=0.1)
    assert figures["nf_1g6_db"] == pytest.approx(loss, abs=0.1)


def test_pi_pad_through_cli(pad_runs, cli):
    result = cli("rfmeas.noisefig", pad_runs[10]["noise"])
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == FIGURES
    assert result.figures["nf_max_db"] == pytest.approx(10, abs=0.1)


# formula

def test_noise_figure_formula():
    assert noisefig.noise_figure_db(inoise_for(0.0)) == pytest.approx(0.0, abs=1e-9)
    assert noisefig.noise_figure_db(np.sqrt(2) * inoise_for(0.0)) == pytest.approx(3.0103, abs=1e-4)
    assert noisefig.noise_figure_db(inoise_for(0.0, 75), rs=75) == pytest.approx(0.0, abs=1e-9)
    assert noisefig.noise_figure_db(inoise_for(0.0, 75), rs=50) == pytest.approx(1.7609, abs=1e-4)
    with pytest.raises(MeasurementError):
        noisefig.noise_figure_db(inoise_for(0.0), rs=0)


def test_cli_takes_source_resistance(tmp_path, wrdata_file, cli):
    path = wrdata_file(tmp_path / "noise.dat", GRID, inoise_for(np.full(len(GRID), 3.0), 75))
    assert cli("rfmeas.noisefig", path, "--rs", 75).figures["nf_max_db"] == pytest.approx(3.0, abs=1e-4)
    assert cli("rfmeas.noisefig", path).figures["nf_max_db"] == pytest.approx(4.7609, abs=1e-4)


def test_vecnames_header_is_accepted(tmp_path, wrdata_file):
    path = wrdata_file(tmp_path / "noise.dat", GRID, inoise_for(np.full(len(GRID), 2.0)))
    path.write_text(" frequency       inoise_spectrum\n" + path.read_text())
    assert noisefig.measure(path)["nf_max_db"] == pytest.approx(2.0, abs=1e-6)


# band picks

@pytest.mark.parametrize("low, high, worst_ghz", [(5.0, 4.0, 0.8), (4.0, 5.0, 2.5)])
def test_nf_max_at_either_edge(tmp_path, wrdata_file, low, high, worst_ghz):
    nf = np.full(len(GRID), 3.0)
    nf[0], nf[-1] = low, high
    figures = noisefig.measure(wrdata_file(tmp_path / "noise.dat", GRID, inoise_for(nf)))
    assert figures["nf_max_db"] == pytest.approx(5.0, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(worst_ghz, abs=1e-9)
    assert figures["nf_min_db"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("low, high, best", [(1.0, 2.0, 1.0), (2.0, 1.0, 1.0)])
def test_nf_min_at_either_edge(tmp_path, wrdata_file, low, high, best):
    nf = np.full(len(GRID), 3.0)
    nf[0], nf[-1] = low, high
    figures = noisefig.measure(wrdata_file(tmp_path / "noise.dat", GRID, inoise_for(nf)))
    assert figures["nf_min_db"] == pytest.approx(best, abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("index, written", [(0, 7.99999999e8), (-1, 2.499999999e9)])
def test_worst_written_just_off_the_edge(tmp_path, wrdata_file, index, written):
    freq = GRID.copy()
    freq[index] = written
    nf = np.full(len(freq), 3.0)
    nf[index] = 6.0
    path = tmp_path / "noise.dat"
    path.write_text("".join(f" {f:.9e}  {value:.8e} \n" for f, value in zip(freq, inoise_for(nf))))

    figures = noisefig.measure(path)
    assert figures["nf_max_db"] == pytest.approx(6.0, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(GRID[index] / 1e9, abs=1e-6)


def test_worst_just_outside_the_band_is_ignored(tmp_path, wrdata_file):
    freq = np.linspace(0.7e9, 2.6e9, 191)
    nf = np.full(len(freq), 3.0)
    nf[nearest(freq, 0.79e9)] = 12.0
    nf[nearest(freq, 2.51e9)] = 0.5
    nf[nearest(freq, 1.3e9)] = 4.0
    figures = noisefig.measure(wrdata_file(tmp_path / "noise.dat", freq, inoise_for(nf)))
    assert figures["nf_max_db"] == pytest.approx(4.0, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(1.3, abs=1e-9)
    assert figures["nf_min_db"] == pytest.approx(3.0, abs=1e-6)


def test_nf_at_1g6_on_and_off_grid(tmp_path, wrdata_file):
    nf = np.full(len(GRID), 3.0)
    nf[nearest(GRID, 1.6e9)] = 3.7
    assert noisefig.measure(wrdata_file(tmp_path / "on.dat", GRID, inoise_for(nf)))["nf_1g6_db"] == \
        pytest.approx(3.7, abs=1e-6)

    freq = np.arange(0.795e9, 2.506e9, 10e6)
    nf = 3.0 + (freq - 1.595e9) / 10e6 * 0.2
    assert noisefig.measure(wrdata_file(tmp_path / "off.dat", freq, inoise_for(nf)))["nf_1g6_db"] == \
        pytest.approx(3.1, abs=1e-3)


# noise shares

def test_shares_are_of_noise_power():
    # ngspice's noise2 plot for a 50 ohm source into 150 ohm. Its totals are rms volts, and the
    # source resistor r1 gives 3/4 of the output noise power.
    shares, unintegrated = noisefig.read_contributions(CASES / "divider_contributions.txt")
    assert [name for name, _ in shares] == ["r1", "r2"]
    assert [share for _, share in shares] == pytest.approx([0.75, 0.25], abs=1e-3)
    assert unintegrated == []


def test_nan_integral_is_named_and_left_out(tmp_path):
    # a third resistor whose integral ngspice returned as NaN, and so the total too
    text = (CASES / "divider_contributions.txt").read_text()
    text = text.replace("onoise_total = 7.884177e-07", "onoise_total = -nan")
    text += "onoise_total_r3 = -nan\nonoise_total_r3_thermal = -nan\n"
    path = tmp_path / "contributions.txt"
    path.write_text(text)
    shares, unintegrated = noisefig.read_contributions(path)
    assert [name for name, _ in shares] == ["r1", "r2"]
    assert [share for _, share in shares] == pytest.approx([0.75, 0.25], abs=1e-3)
    assert unintegrated == ["r3"]


def test_nan_total_without_a_nan_element_fails(tmp_path):
    text = (CASES / "divider_contributions.txt").read_text()
    path = tmp_path / "contributions.txt"
    path.write_text(text.replace("onoise_total = 7.884177e-07", "onoise_total = nan"))
    with pytest.raises(MeasurementError):
        noisefig.read_contributions(path)


# broken or truncated files

def replace_value(text):
    def edit(lines):
        return "".join(lines[:80]) + f" {lines[80].split()[0]}  {text} \n" + "".join(lines[81:])
    return edit


FAULTS = {
    "empty": lambda lines: "",
    "cut mid-line": lambda lines: "".join(lines[:80]) + lines[80][:20],
    "cut in the last number": lambda lines: "".join(lines[:-1]) + lines[-1].rstrip()[:-1],
    "one column": lambda lines: "".join(lines[:80]) + lines[80].split()[0] + "\n",
    "three columns": lambda lines: "".join(line.rstrip() + "  1.0\n" for line in lines),
    "0.8 GHz point dropped": lambda lines: "".join(lines[1:]),
    "2.5 GHz point dropped": lambda lines: "".join(lines[:-1]),
    "1.6 GHz point dropped": lambda lines: "".join(lines[:80] + lines[81:]),
    "NaN": replace_value("nan"),
    "inf": replace_value("inf"),
    "zero inoise": replace_value("0.00000000e+00"),
    "negative inoise": replace_value("-2.00000000e-09"),
    "not monotonic": lambda lines: "".join(lines[:80] + [lines[81], lines[80]] + lines[82:]),
    "text in a row": lambda lines: "".join(lines[:80]) + " 1.60000000e+09  Error\n",
}


@pytest.fixture
def broken_file(pad_runs, tmp_path):
    def make(fault):
        lines = pad_runs[6]["noise"].read_text().splitlines(keepends=True)
        path = tmp_path / "noise.dat"
        path.write_text(FAULTS[fault](lines))
        return path
    return make


def test_faults_start_from_good_output(pad_runs):
    lines = pad_runs[6]["noise"].read_text().splitlines()
    assert lines[80].split()[0] == "1.60000000e+09"


@pytest.mark.parametrize("fault", list(FAULTS))
def test_broken_file_raises(broken_file, fault):
    with pytest.raises(MeasurementError):
        noisefig.measure(broken_file(fault))


@pytest.mark.parametrize("fault", list(FAULTS))
def test_broken_file_fails_cli(broken_file, cli, fault):
    result = cli("rfmeas.noisefig", broken_file(fault))
    assert result.returncode != 0
    assert result.figures == {}
    assert "error:" in result.stderr


def test_missing_file_fails(tmp_path, cli):
    with pytest.raises(MeasurementError, match="no such file"):
        noisefig.read_wrdata(tmp_path / "noise.dat")
    result = cli("rfmeas.noisefig", tmp_path / "noise.dat")
    assert result.returncode != 0
    assert result.figures == {}
