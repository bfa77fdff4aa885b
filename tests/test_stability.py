from pathlib import Path

import numpy as np
import pytest
import skrf

from rfmeas import common, stability
from rfmeas.common import MeasurementError

CASES = Path(__file__).parent / "cases"
COARSE = np.linspace(0.1e9, 10e9, 991)


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


# known networks on both sides of K = 1

@pytest.mark.parametrize("loss, k_expected", [(6, 2.1161), (10, 5.05)])
def test_pi_pad_k_above_one(pad_runs, loss, k_expected):
    # matched pad: S11 = S22 = 0 and S21 = S12 = s, so K = (1 + s^4) / (2 s^2) and |Delta| = s^2
    s = 10 ** (-loss / 20)

    network = common.read_touchstone(pad_runs[loss]["s2p"])
    k, _ = stability.k_min([network])
    delta, _ = stability.delta_max([network])
    assert k == pytest.approx(k_expected, abs=1e-3)
    assert delta == pytest.approx(s**2, abs=1e-4)


def test_hand_set_k_below_one():
    network = common.read_touchstone(CASES / "k_below_one.s2p")
    assert network.s[0] == pytest.approx(np.array([[0.5, 0.2], [3j, 0.5]]), abs=1e-9)

    k, _ = stability.k_min(network)
    delta, _ = stability.delta_max(network)
    assert k == pytest.approx(0.76875, abs=1e-6)
    assert delta == pytest.approx(0.65, abs=1e-6)


def test_nan_k_fails(network_s):
    # The readers refuse NaN, so this network is built in memory.
    frequency = skrf.Frequency.from_f([0.1e9, 5.05e9, 10e9], unit="hz")
    network = skrf.Network(frequency=frequency, s=network_s(3, [0.5, np.nan, 0.5], 3.0, 0.2, 0.5), z0=50)
    with pytest.raises(MeasurementError, match="NaN"):
        stability.k_min(network)


def test_unilateral_k_is_infinite(sp_run):
    network = common.read_touchstone(sp_run("unilateral VCCS", "xamp p1 p2 vccs_amp"))
    k, _ = stability.k_min(network)
    assert np.isinf(k)
    assert stability.delta_max(network)[0] == pytest.approx(0.2 / 3, abs=1e-5)


# worst picks over the stability span

@pytest.mark.parametrize("where", [0.1e9, 10e9, 4.56e9])
def test_k_min_and_delta_max_found_anywhere(tmp_path, s2p_file, network_s, where):
    s12 = np.full(len(COARSE), 0.02)
    s11 = np.full(len(COARSE), 0.3 + 0j)
    index = int(np.argmin(np.abs(COARSE - where)))
    s12[index] = 0.2
    s11[index] = 0.9
    path = s2p_file(tmp_path / "one.s2p", COARSE, network_s(len(COARSE), s11, 3.0, s12, 0.5))
    network = common.read_touchstone(path)

    k_hand, delta_hand = rollett(0.9, 3.0, 0.2, 0.5)
    k, k_freq = stability.k_min(network)
    delta, delta_freq = stability.delta_max(network)
    assert k == pytest.approx(k_hand, abs=1e-6)
    assert k_freq == pytest.approx(where, abs=1)
    assert delta == pytest.approx(delta_hand, abs=1e-6)
    assert delta_freq == pytest.approx(where, abs=1)


@pytest.mark.parametrize("low, high, worst_ghz", [(0.15, 0.1, 0.1), (0.1, 0.15, 10.0)])
def test_k_min_and_delta_max_at_either_edge(tmp_path, s2p_file, network_s, low, high, worst_ghz):
    # S12 of 0.25 just outside the span gives a lower K and a higher |Delta| than either edge.
    freq = np.linspace(0.09e9, 10.01e9, 993)
    s12 = np.full(len(freq), 0.02)
    s12[[0, -1]] = 0.25
    s12[[1, -2]] = low, high
    path = s2p_file(tmp_path / "edges.s2p", freq, network_s(len(freq), 0.3, 3.0, s12, 0.5))
    network = common.read_touchstone(path)

    k_hand, delta_hand = rollett(0.3, 3.0, 0.15, 0.5)
    k, k_freq = stability.k_min(network)
    delta, delta_freq = stability.delta_max(network)
    assert k == pytest.approx(k_hand, abs=1e-6)
    assert k_freq == pytest.approx(worst_ghz * 1e9, abs=1)
    assert delta == pytest.approx(delta_hand, abs=1e-6)
    assert delta_freq == pytest.approx(worst_ghz * 1e9, abs=1)


def test_stability_span_must_be_covered(tmp_path, s2p_file, network_s):
    freq = COARSE[:-1]
    path = s2p_file(tmp_path / "short.s2p", freq, network_s(len(freq), 0.3, 3.0, 0.02, 0.5))
    network = common.read_touchstone(path)
    with pytest.raises(MeasurementError, match="covers"):
        stability.k_min(network)
    with pytest.raises(MeasurementError, match="covers"):
        stability.delta_max(network)


# a narrow dip between coarse points

DIP = 3.005e9


def dip_s12(freq):
    """Broad valley of K at 3.0 GHz with a 1 MHz wide dip below 1 at 3.005 GHz."""
    broad = 0.05 * np.exp(-0.5 * ((freq - 3.0e9) / 0.3e9) ** 2)
    narrow = 0.18 * np.exp(-0.5 * ((freq - DIP) / 1e6) ** 2)
    return 0.02 + broad + narrow


def dip_network(s2p_file, network_s, path, freq):
    return common.read_touchstone(
        s2p_file(path, freq, network_s(len(freq), 0.5, 3.0, dip_s12(freq), 0.5)))


def test_narrow_dip_needs_the_fine_grid(tmp_path, s2p_file, network_s, cli):
    coarse = dip_network(s2p_file, network_s, tmp_path / "coarse.s2p", COARSE)
    k_coarse, f_coarse = stability.k_min(coarse)
    assert k_coarse > 1
    assert f_coarse == pytest.approx(3.0e9, abs=1)

    window = stability.refine_window(coarse.f, stability.rollett_k(coarse))
    assert window == pytest.approx((0.95 * 3.0e9, 1.05 * 3.0e9), abs=1)
    assert window[0] < DIP < window[1]

    fine_freq = np.arange(window[0], window[1] + 1, 1e6)
    fine = dip_network(s2p_file, network_s, tmp_path / "fine.s2p", fine_freq)
    k, k_freq = stability.k_min([coarse, fine])
    k_hand, _ = rollett(0.5, 3.0, dip_s12(np.array(DIP))[()], 0.5)
    assert k < 1
    assert k == pytest.approx(k_hand, abs=1e-6)
    assert k_freq == pytest.approx(DIP, abs=1)

    result = cli("rfmeas.sparams", tmp_path / "coarse.s2p", "--fine", tmp_path / "fine.s2p")
    assert result.returncode == 0, result.stderr
    assert result.figures["k_min"] == pytest.approx(k_hand, abs=1e-4)
    assert result.figures["k_min_ghz"] == pytest.approx(3.005, abs=1e-4)


def test_fine_grid_away_from_the_minimum_fails(tmp_path, s2p_file, network_s, cli):
    dip_network(s2p_file, network_s, tmp_path / "coarse.s2p", COARSE)
    fine_freq = np.arange(2.0e9, 2.2e9 + 1, 1e6)
    dip_network(s2p_file, network_s, tmp_path / "fine.s2p", fine_freq)

    result = cli("rfmeas.sparams", tmp_path / "coarse.s2p", "--fine", tmp_path / "fine.s2p")
    assert result.returncode != 0
    assert result.figures == {}
    assert "does not cover" in result.stderr


# refine window and fine grid

def test_refine_window_is_five_percent_around_the_lowest_k():
    freq = np.array([1e9, 2e9, 4e9, 8e9])
    assert stability.refine_window(freq, [3.0, 1.5, 2.0, 1.2]) == pytest.approx((7.6e9, 8.4e9))
    assert stability.refine_window(freq, [1.2, 1.5, 2.0, 3.0]) == pytest.approx((0.95e9, 1.05e9))
    assert stability.refine_window(freq, [3.0, 1.5, 2.0, 1.2], span=(0.1e9, 8e9)) == \
        pytest.approx((7.6e9, 8e9))
    with pytest.raises(MeasurementError):
        stability.refine_window(freq, [3.0, np.nan, 2.0, 1.2])


@pytest.mark.parametrize("start, stop, step, ok", [
    (2.85e9, 3.15e9, 1e6, True),
    (2.8505e9, 3.1495e9, 1e6, True),
    (2.87e9, 3.15e9, 1e6, False),
    (2.85e9, 3.13e9, 1e6, False),
    (2.85e9, 3.15e9, 2e6, False),
])
def test_check_fine_grid(tmp_path, s2p_file, network_s, start, stop, step, ok):
    freq = np.arange(start, stop + 1, step)
    fine = common.read_touchstone(
        s2p_file(tmp_path / "fine.s2p", freq, network_s(len(freq), 0.5, 3.0, 0.02, 0.5)))
    window = (2.85e9, 3.15e9)
    if ok:
        stability.check_fine_grid(fine, window)
    else:
        with pytest.raises(MeasurementError):
            stability.check_fine_grid(fine, window)
