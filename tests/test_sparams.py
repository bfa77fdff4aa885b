from pathlib import Path

import numpy as np
import pytest

from rfmeas import common, sparams
from rfmeas.common import MeasurementError

CASES = Path(__file__).parent / "cases"
Z0 = 50.0
COARSE = np.linspace(0.1e9, 10e9, 991)
FIGURES = ["gain_min_db", "gain_min_ghz", "gain_max_db", "gain_max_ghz", "s11_max_db", "s11_max_ghz",
           "s22_max_db", "s22_max_ghz", "gain_1g6_db",
           "oob_excess_db", "oob_peak_ghz", "k_min", "k_min_ghz", "delta_max", "delta_max_ghz"]
DROP_FIGURES = ["other_gain_1g6_db", "drop_1g6_db", "drop_min_db", "drop_max_db"]


def db_to_mag(db):
    return 10 ** (np.asarray(db, dtype=float) / 20)


def nearest(freq, target):
    return int(np.argmin(np.abs(freq - target)))


def s_from_z(z):
    """S = (Z - Z0)(Z + Z0)^-1 for equal real reference impedances."""
    identity = np.eye(2)
    return (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)


# pi attenuators simulated in ngspice

@pytest.mark.parametrize("loss", [6, 10])
def test_pi_pad_gain_is_minus_loss(pad_runs, loss):
    network = common.read_touchstone(pad_runs[loss]["s2p"])
    figures = sparams.band_figures(network)

    assert figures["gain_min_db"] == pytest.approx(-loss, abs=0.1)
    assert figures["gain_1g6_db"] == pytest.approx(-loss, abs=0.1)
    assert figures["s11_max_db"] < -40
    assert np.allclose(np.abs(network.s[:, 1, 0]), db_to_mag(-loss), atol=1e-5)


def test_pi_pad_through_cli(pad_runs, cli):
    result = cli("rfmeas.sparams", pad_runs[6]["s2p"], "--other", pad_runs[10]["s2p"])

    assert result.returncode == 0, result.stderr
    assert list(result.figures) == FIGURES + DROP_FIGURES
    assert result.figures["gain_min_db"] == pytest.approx(-6, abs=0.1)
    assert result.figures["other_gain_1g6_db"] == pytest.approx(-10, abs=0.1)
    assert result.figures["drop_1g6_db"] == pytest.approx(4, abs=0.01)
    assert result.figures["drop_min_db"] == pytest.approx(4, abs=0.01)
    assert result.figures["drop_max_db"] == pytest.approx(4, abs=0.01)


# port order

def test_asymmetric_pad_port_order(sp_run):
    # T-pad of 20 ohm (port 1 side), 75 ohm (port 2 side) and 100 ohm shunt
    z = np.array([[20 + 100, 100], [100, 75 + 100]], dtype=float)
    expected = s_from_z(z)

    network = common.read_touchstone(sp_run("unequal T-pad", "xpad p1 p2 tee_pad"))
    assert np.allclose(network.s, expected, atol=1e-5)

    swapped = network.s[:, ::-1, ::-1]
    assert not np.allclose(swapped, expected, atol=0.05)
    assert np.abs(swapped[:, 0, 0] - expected[0, 0]).min() > 0.1


def test_unilateral_port_order(sp_run):
    # 75 ohm in, 0.1 S, 100 ohm out: S21 = -gm (1 + S11) (100 || 50)
    s11 = (75 - Z0) / (75 + Z0)
    s22 = (100 - Z0) / (100 + Z0)
    s21 = -0.1 * (1 + s11) * (100 * Z0 / (100 + Z0))

    path = sp_run("unilateral VCCS", "xamp p1 p2 vccs_amp")
    network = common.read_touchstone(path)
    assert np.allclose(network.s[:, 0, 0], s11, atol=1e-5)
    assert np.allclose(network.s[:, 1, 0], s21, atol=1e-5)
    assert np.allclose(network.s[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(network.s[:, 1, 1], s22, atol=1e-5)
    assert sparams.band_figures(network)["gain_1g6_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)

    # reading the columns in matrix order (S11 S12 S21 S22) puts S12 into S21
    columns = np.loadtxt(path, comments=["!", "#"])
    misread_s21 = columns[:, 5] + 1j * columns[:, 6]
    assert np.abs(misread_s21 - s21).min() > 3

    # swapping the ports leaves no gain at all
    assert np.abs(network.s[:, ::-1, ::-1][:, 1, 0] - s21).min() > 3


# band picks

def write_gain_profile(s2p_file, path, freq, gain_db, s11_db=-20.0, unit="Hz", s22_db=-20.0):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = db_to_mag(gain_db)
    s[:, 0, 0] = db_to_mag(s11_db)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = db_to_mag(s22_db)
    return s2p_file(path, freq, s, unit)


@pytest.mark.parametrize("low, high, worst_ghz", [(-3.0, -2.0, 0.8), (-2.0, -3.0, 2.5)])
def test_gain_min_at_either_edge(tmp_path, s2p_file, low, high, worst_ghz):
    gain = np.full(len(COARSE), 10.0)
    gain[nearest(COARSE, 0.8e9)] = low
    gain[nearest(COARSE, 2.5e9)] = high
    path = write_gain_profile(s2p_file, tmp_path / "edges.s2p", COARSE, gain)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["gain_min_db"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["gain_min_ghz"] == pytest.approx(worst_ghz, abs=1e-9)


@pytest.mark.parametrize("low, high, peak_ghz", [(14.0, 12.0, 0.8), (12.0, 14.0, 2.5)])
def test_gain_max_at_either_edge(tmp_path, s2p_file, low, high, peak_ghz):
    gain = np.full(len(COARSE), 10.0)
    gain[nearest(COARSE, 0.8e9)] = low
    gain[nearest(COARSE, 2.5e9)] = high
    gain[nearest(COARSE, 2.51e9)] = 30.0
    path = write_gain_profile(s2p_file, tmp_path / "edges.s2p", COARSE, gain)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["gain_max_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["gain_max_ghz"] == pytest.approx(peak_ghz, abs=1e-9)


@pytest.mark.parametrize("low, high, worst_ghz", [(-5.0, -8.0, 0.8), (-8.0, -5.0, 2.5)])
def test_s11_max_at_either_edge(tmp_path, s2p_file, low, high, worst_ghz):
    s11 = np.full(len(COARSE), -20.0)
    s11[nearest(COARSE, 0.8e9)] = low
    s11[nearest(COARSE, 2.5e9)] = high
    path = write_gain_profile(s2p_file, tmp_path / "edges.s2p", COARSE, 10.0, s11)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["s11_max_db"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["s11_max_ghz"] == pytest.approx(worst_ghz, abs=1e-9)


def test_s22_max_in_band_ignores_a_worse_point_outside(tmp_path, s2p_file):
    s22 = np.full(len(COARSE), -20.0)
    s22[nearest(COARSE, 1.0e9)] = -4.0
    s22[nearest(COARSE, 2.6e9)] = -1.0
    s11 = np.full(len(COARSE), -15.0)
    path = write_gain_profile(s2p_file, tmp_path / "s22.s2p", COARSE, 10.0, s11, s22_db=s22)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["s22_max_db"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["s22_max_ghz"] == pytest.approx(1.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-15.0, abs=1e-6)


@pytest.mark.parametrize("edge, written", [(0.8e9, 7.99999999e8), (2.5e9, 2.499999999e9),
                                           (2.5e9, 2.500000001e9)])
def test_worst_written_just_off_the_edge(tmp_path, s2p_file, edge, written):
    freq = COARSE.copy()
    freq[nearest(freq, edge)] = written
    gain = np.full(len(freq), 10.0)
    gain[nearest(freq, edge)] = 1.0
    path = write_gain_profile(s2p_file, tmp_path / "edge.s2p", freq, gain)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["gain_min_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain_min_ghz"] == pytest.approx(edge / 1e9, abs=1e-6)


def test_worst_in_ghz_file_on_the_edge(tmp_path, s2p_file):
    freq = COARSE.copy()
    freq[nearest(freq, 0.8e9)] = 7.99999999e8
    gain = np.full(len(freq), 10.0)
    gain[nearest(freq, 0.8e9)] = 2.0
    path = write_gain_profile(s2p_file, tmp_path / "ghz.s2p", freq, gain, unit="GHz")

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["gain_min_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_min_ghz"] == pytest.approx(0.8, abs=1e-6)


def test_worst_just_outside_the_band_is_ignored(tmp_path, s2p_file):
    gain = np.full(len(COARSE), 10.0)
    s11 = np.full(len(COARSE), -20.0)
    for outside in (0.79e9, 2.51e9):
        gain[nearest(COARSE, outside)] = -30.0
        s11[nearest(COARSE, outside)] = 0.0
    gain[nearest(COARSE, 1.2e9)] = 8.0
    s11[nearest(COARSE, 2.0e9)] = -12.0
    path = write_gain_profile(s2p_file, tmp_path / "outside.s2p", COARSE, gain, s11)

    figures = sparams.band_figures(common.read_touchstone(path))
    assert figures["gain_min_db"] == pytest.approx(8.0, abs=1e-6)
    assert figures["gain_min_ghz"] == pytest.approx(1.2, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-6)
    assert figures["s11_max_ghz"] == pytest.approx(2.0, abs=1e-9)


def test_gain_at_1g6_on_grid_is_not_interpolated(tmp_path, s2p_file):
    gain = np.full(len(COARSE), 10.0)
    gain[nearest(COARSE, 1.6e9)] = 14.0
    path = write_gain_profile(s2p_file, tmp_path / "grid.s2p", COARSE, gain)
    assert sparams.band_figures(common.read_touchstone(path))["gain_1g6_db"] == pytest.approx(14.0)


def test_gain_at_1g6_off_grid_is_interpolated(tmp_path, s2p_file):
    freq = np.arange(0.795e9, 2.506e9, 10e6)
    gain = 10.0 + (freq - 1.595e9) / 10e6
    path = write_gain_profile(s2p_file, tmp_path / "offset.s2p", freq, gain)
    assert sparams.band_figures(common.read_touchstone(path))["gain_1g6_db"] == pytest.approx(10.5)


def test_value_at_takes_a_point_within_tolerance():
    # Interpolating here would give 14 - 5.4e-6, so the value is compared exactly.
    freq = np.array([1.59e9, 1.600000001e9, 1.61e9])
    assert common.value_at(freq, [-40.0, 14.0, -40.0], 1.6e9) == 14.0


# out-of-band gain

def band_and_outside(freq, band_max=11.0, outside=0.0):
    """10 dB in the band with a 9 dB dip at 1.2 GHz and a band_max peak at 1.9 GHz, flat outside."""
    gain = np.where(common.band_mask(freq), 10.0, outside)
    gain[nearest(freq, 1.2e9)] = 9.0
    gain[nearest(freq, 1.9e9)] = band_max
    return gain


@pytest.mark.parametrize("below, above, excess, peak_ghz", [
    (None, 13.0, 2.0, 3.0), (12.0, None, 1.0, 0.5), (12.0, 15.0, 4.0, 3.0), (15.0, 12.0, 4.0, 0.5)])
def test_oob_excess_picks_the_highest_side(tmp_path, s2p_file, below, above, excess, peak_ghz):
    gain = band_and_outside(COARSE)
    for ghz, peak in ((0.5, below), (3.0, above)):
        if peak is not None:
            gain[nearest(COARSE, ghz * 1e9)] = peak
    path = write_gain_profile(s2p_file, tmp_path / "peak.s2p", COARSE, gain)

    figures = sparams.oob_excess(common.read_touchstone(path))
    assert figures["oob_excess_db"] == pytest.approx(excess, abs=1e-6)
    assert figures["oob_peak_ghz"] == pytest.approx(peak_ghz, abs=1e-9)


# 10.5 dB at 3 GHz lies above the band's 9 dB dip and below its 11 dB peak, so no gain peaks
# out of band; 5 dB at 4 GHz lies below the whole band.
@pytest.mark.parametrize("ghz, outside, excess", [(3.0, 10.5, -0.5), (4.0, 5.0, -6.0)])
def test_oob_excess_is_taken_against_the_band_peak(tmp_path, s2p_file, ghz, outside, excess):
    gain = band_and_outside(COARSE)
    gain[nearest(COARSE, ghz * 1e9)] = outside
    path = write_gain_profile(s2p_file, tmp_path / "under.s2p", COARSE, gain)

    figures = sparams.oob_excess(common.read_touchstone(path))
    assert figures["oob_excess_db"] == pytest.approx(excess, abs=1e-6)
    assert figures["oob_peak_ghz"] == pytest.approx(ghz, abs=1e-9)


def test_oob_excess_of_a_flat_response_is_zero(tmp_path, s2p_file):
    path = write_gain_profile(s2p_file, tmp_path / "flat.s2p", COARSE, 10.0)
    figures = sparams.oob_excess(common.read_touchstone(path))
    assert figures["oob_excess_db"] == pytest.approx(0.0, abs=1e-9)


def test_oob_excess_edges(tmp_path, s2p_file):
    # Band edges are in the band and points beyond the span are left out, so the
    # 10 GHz span edge at 23 dB is the peak, 3 dB over the 20 dB band edges.
    freq = np.linspace(0.05e9, 10.2e9, 1016)
    gain = band_and_outside(freq)
    for ghz, value in ((0.8, 20.0), (2.5, 20.0), (0.09, 30.0), (10.01, 30.0), (10.0, 23.0),
                       (2.51, 22.0)):
        gain[nearest(freq, ghz * 1e9)] = value
    path = write_gain_profile(s2p_file, tmp_path / "edges.s2p", freq, gain)

    figures = sparams.oob_excess(common.read_touchstone(path))
    assert figures["oob_excess_db"] == pytest.approx(3.0, abs=1e-6)
    assert figures["oob_peak_ghz"] == pytest.approx(10.0, abs=1e-9)


def test_oob_excess_without_outside_points_fails(tmp_path, s2p_file):
    band_only = np.arange(0.8e9, 2.5e9 + 1, 10e6)
    path = write_gain_profile(s2p_file, tmp_path / "band.s2p", band_only, 10.0)
    with pytest.raises(MeasurementError, match="covers"):
        sparams.oob_excess(common.read_touchstone(path))

    path = write_gain_profile(s2p_file, tmp_path / "coarse.s2p", COARSE, 10.0)
    with pytest.raises(MeasurementError, match="outside the band"):
        sparams.oob_excess(common.read_touchstone(path), band=common.STABILITY_SPAN)


# merging and the other mode

def test_merge_takes_the_union_of_grids(tmp_path, s2p_file, network_s):
    fine = np.arange(2.85e9, 3.15e9 + 1, 1e6)
    coarse_path = s2p_file(tmp_path / "coarse.s2p", COARSE, network_s(len(COARSE), 0.1, 2, 0.01, 0.1))
    fine_path = s2p_file(tmp_path / "fine.s2p", fine, network_s(len(fine), 0.1, 2, 0.01, 0.1))

    merged = common.merge([common.read_touchstone(coarse_path), common.read_touchstone(fine_path)])

    # the fine points every 10 MHz, 31 of them, lie on the coarse grid
    assert len(merged.f) == len(COARSE) + len(fine) - 31
    assert np.all(np.diff(merged.f) > 0)


def test_merge_rejects_different_circuits(tmp_path, s2p_file, network_s):
    fine = np.arange(2.85e9, 3.15e9 + 1, 1e6)
    coarse_path = s2p_file(tmp_path / "coarse.s2p", COARSE, network_s(len(COARSE), 0.1, 2, 0.01, 0.1))
    fine_path = s2p_file(tmp_path / "fine.s2p", fine, network_s(len(fine), 0.1, 3, 0.01, 0.1))
    with pytest.raises(MeasurementError, match="disagree"):
        common.merge([common.read_touchstone(coarse_path), common.read_touchstone(fine_path)])


def test_gain_drop_between_modes(tmp_path, s2p_file):
    high = write_gain_profile(s2p_file, tmp_path / "high.s2p", COARSE, 20.0)
    low_gain = np.full(len(COARSE), 12.0)
    low_gain[nearest(COARSE, 0.9e9)] = 15.0
    low_gain[nearest(COARSE, 2.4e9)] = 10.0
    low_gain[nearest(COARSE, 3.0e9)] = -40.0
    low = write_gain_profile(s2p_file, tmp_path / "low.s2p", COARSE, low_gain)

    figures = sparams.gain_drop(common.read_touchstone(high), common.read_touchstone(low))
    assert figures["other_gain_1g6_db"] == pytest.approx(12.0)
    assert figures["drop_1g6_db"] == pytest.approx(8.0)
    assert figures["drop_min_db"] == pytest.approx(5.0)
    assert figures["drop_max_db"] == pytest.approx(10.0)


def test_cli_prints_every_figure(tmp_path, s2p_file, network_s, cli):
    s = network_s(len(COARSE), 0.1, 2.0, 0.05, 0.2)
    coarse = s2p_file(tmp_path / "coarse.s2p", COARSE, s)
    fine_freq = np.arange(0.095e9, 0.105e9 + 1, 1e6)
    fine = s2p_file(tmp_path / "fine.s2p", fine_freq, network_s(len(fine_freq), 0.1, 2.0, 0.05, 0.2))
    other = s2p_file(tmp_path / "other.s2p", COARSE, network_s(len(COARSE), 0.1, 1.0, 0.05, 0.2))

    result = cli("rfmeas.sparams", coarse, "--fine", fine, "--other", other)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == FIGURES + DROP_FIGURES

    # K of the flat network, by hand
    delta = 0.1 * 0.2 - 0.05 * 2.0
    k = (1 - 0.1**2 - 0.2**2 + delta**2) / (2 * 0.05 * 2.0)
    assert result.figures["k_min"] == pytest.approx(k, abs=1e-4)
    assert result.figures["delta_max"] == pytest.approx(abs(delta), abs=1e-4)
    assert result.figures["gain_min_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert result.figures["s11_max_db"] == pytest.approx(-20, abs=1e-4)
    assert result.figures["drop_1g6_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    # flat gain: the first span point is the peak, not the fine grid's 0.095 GHz below the span
    assert result.figures["oob_excess_db"] == 0
    assert result.figures["oob_peak_ghz"] == pytest.approx(0.1, abs=1e-9)


# option line

def test_option_line_without_unit_means_ghz():
    freq, _ = common._scan_touchstone(CASES / "no_unit.s2p")
    assert freq == pytest.approx([0.1e9, 1.6e9, 3.1e9], abs=1)


def test_network_without_unit_reads_as_ghz():
    network = common.read_touchstone(CASES / "no_unit.s2p")
    assert network.f == pytest.approx([0.1e9, 1.6e9, 3.1e9], abs=1)


# broken or truncated files

def cut_mid_line(lines):
    return "".join(lines[:300]) + lines[300][:40]


def cut_in_last_number(lines):
    # The final row keeps nine fields and its grid stays whole, but its last
    # number reads as a valid, wrong one.
    return "".join(lines[:-1]) + lines[-1].rstrip()[:-1]


def fewer_numbers(lines):
    return "".join(lines[:300]) + " ".join(lines[300].split()[:5]) + "\n"


def drop_point(ghz):
    def edit(lines):
        return "".join(line for line in lines if not line.startswith(f" {ghz:.6e}"))
    return edit


def stop_at(ghz):
    def edit(lines):
        kept = [line for line in lines
                if line.startswith(("!", "#")) or float(line.split()[0]) <= ghz + 1]
        return "".join(kept)
    return edit


def nan_value(lines):
    return "".join(lines[:300]) + lines[300].replace("0.000000e+00", "nan", 1) + "".join(lines[301:])


def inf_value(lines):
    return "".join(lines[:300]) + lines[300].replace("0.000000e+00", "inf", 1) + "".join(lines[301:])


def swap_lines(lines):
    return "".join(lines[:300] + [lines[301], lines[300]] + lines[302:])


def one_port_rows(lines):
    return "".join(line if line.startswith(("!", "#")) else
                   "   ".join(line.split()[:3]) + "\n" for line in lines)


FAULTS = {
    "empty": lambda lines: "",
    "cut mid-line": cut_mid_line,
    "cut in the last number": cut_in_last_number,
    "short last line": fewer_numbers,
    "0.8 GHz point dropped": drop_point(0.8e9),
    "1.6 GHz point dropped": drop_point(1.6e9),
    "10 GHz point dropped": drop_point(10e9),
    "grid stops at 2.4 GHz": stop_at(2.4e9),
    "NaN": nan_value,
    "inf": inf_value,
    "not monotonic": swap_lines,
    "one-port rows": one_port_rows,
}


@pytest.fixture
def broken_file(pad_runs, tmp_path):
    def make(fault):
        lines = pad_runs[6]["s2p"].read_text().splitlines(keepends=True)
        path = tmp_path / "broken.s2p"
        path.write_text(FAULTS[fault](lines))
        return path
    return make


def test_faults_start_from_good_output(pad_runs):
    lines = pad_runs[6]["s2p"].read_text().splitlines(keepends=True)
    for ghz in (0.8e9, 1.6e9, 10e9):
        assert sum(line.startswith(f" {ghz:.6e}") for line in lines) == 1
    assert "0.000000e+00" in lines[300]


@pytest.mark.parametrize("fault", list(FAULTS))
def test_broken_file_raises(broken_file, fault):
    with pytest.raises(MeasurementError):
        sparams.measure(broken_file(fault))


@pytest.mark.parametrize("fault", list(FAULTS))
def test_broken_file_fails_cli(broken_file, cli, fault):
    result = cli("rfmeas.sparams", broken_file(fault))
    assert result.returncode != 0
    assert result.figures == {}
    assert "error:" in result.stderr


def test_missing_file_fails(tmp_path, cli):
    with pytest.raises(MeasurementError, match="no such file"):
        common.read_touchstone(tmp_path / "coarse.s2p")
    result = cli("rfmeas.sparams", tmp_path / "coarse.s2p")
    assert result.returncode != 0
    assert result.figures == {}


def test_band_not_covered_fails(tmp_path, s2p_file, network_s):
    freq = np.arange(0.9e9, 2.5e9 + 1, 10e6)
    path = s2p_file(tmp_path / "narrow.s2p", freq, network_s(len(freq), 0.1, 2, 0.01, 0.1))
    with pytest.raises(MeasurementError, match="covers"):
        sparams.band_figures(common.read_touchstone(path))


def test_not_a_two_port_file_fails(tmp_path, pad_runs, cli):
    path = tmp_path / "coarse.s1p"
    path.write_text(pad_runs[6]["s2p"].read_text())
    with pytest.raises(MeasurementError, match="two-port"):
        common.read_touchstone(path)
    assert cli("rfmeas.sparams", path).returncode != 0


@pytest.mark.parametrize("which", ["--fine", "--other"])
def test_broken_fine_or_other_fails_cli(broken_file, pad_runs, cli, which):
    result = cli("rfmeas.sparams", pad_runs[6]["s2p"], which, broken_file("cut mid-line"))
    assert result.returncode != 0
    assert result.figures == {}
