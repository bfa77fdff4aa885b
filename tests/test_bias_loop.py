import math

import numpy as np
import pytest

from benches import bias_loop
from benches.bias_loop import LoopError, break_loop, margins, step_metrics, tian

BANK = """* The cells of bench bias_loop
.subckt other a b vss
xmgain a b vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
.ends
.subckt bias_bank ibias mode i1 i2 i3 i_bb vdd vss
* reference loop
xmcompare ibias sense vss vss sky130_fd_pr__nfet_01v8 l=4 w=10
xmgain pgate ibias vss vss sky130_fd_pr__nfet_01v8
+ l=0.5 w=60 nf=6
xmload pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=240
xccomp ibias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends bias_bank
.subckt after x vss
r1 x vss 1k
.ends
"""


def bank_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# the netlist edit

def test_gate_moved_and_probe_added():
    lines = bank_lines(break_loop(BANK))
    assert lines[0] == ".subckt bias_bank_tian ibias mode i1 i2 i3 i_bb vdd vss"
    assert lines[-1] == ".ends bias_bank_tian"
    gain = [line for line in lines if line.startswith("xmgain")]
    assert gain == ["xmgain pgate tian_in vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=6"]
    assert "vtian ibias tian_in dc 0 ac 0" in lines
    assert "itian 0 ibias dc 0 ac 0" in lines
    # every other line of the bank is kept, and nothing of the other subcircuits
    assert "xmload pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=240" in lines
    assert not any(line.startswith(("r1", "xmgain a b")) for line in lines)


@pytest.mark.parametrize("text, message", [
    (BANK.replace("xmgain pgate", "xmbuffer pgate"), "found 0 lines for xmgain"),
    (BANK.replace("xmload", "xmgain"), "found 2 lines for xmgain"),
    (BANK.replace("bias_bank", "bank"), "found 0 definitions of subcircuit bias_bank"),
    (BANK + BANK.split(".ends\n", 1)[1], "found 2 definitions"),
    (BANK.replace("xmgain pgate ibias", "xmgain pgate sense"), "gate is on sense"),
    (BANK.replace("sense vss vss", "tian_in vss vss"), "tian_in is already used"),
    (BANK.replace(".ends bias_bank", ""), "no .ends of its own"),
])
def test_edit_fails_loudly(text, message):
    with pytest.raises(LoopError, match=message):
        break_loop(text)


def test_header_iref_needs_the_variable(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.0\n.param iref=19u\n")
    for name, value in (("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.0")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    with pytest.raises(LoopError, match="SIGNOFF_IREF is not set"):
        bias_loop.environment()
    monkeypatch.setenv("SIGNOFF_IREF", "21u")
    with pytest.raises(LoopError, match="SIGNOFF_IREF is 21u"):
        bias_loop.environment()
    monkeypatch.setenv("SIGNOFF_IREF", "19u")
    assert bias_loop.environment()[2] == pytest.approx(19e-6)


# Tian's formula

def probe_runs(gm, yp, yq, ypq):
    """One node pair cut by the probe: the gate side p loads yp, the output side q loads yq and
    takes gm v(p) out, ypq couples them. Returns v(q) and the probe's current for each run."""
    runs = []
    for vi, ii in ((1, 0), (0, 1)):
        # unknowns v(p), v(q), current from q through the series source to p
        a = np.array([[yp + ypq, -ypq, -1], [gm - ypq, yq + ypq, 1], [-1, 1, 0]], dtype=complex)
        v_p, v_q, current = np.linalg.solve(a, np.array([0, ii, vi], dtype=complex))
        runs.append((v_q, current))
    return runs


def test_tian_gives_the_return_ratio_whatever_the_loads():
    gm, yp, yq = 3.0, 0.5 + 0.2j, 1.0 + 0.7j
    (v1, i1), (v2, i2) = probe_runs(gm, yp, yq, 0)
    assert tian(v1, i1, v2, i2) == pytest.approx(gm / (yp + yq), rel=1e-12)


def test_tian_vanishes_at_the_natural_frequency_of_a_bilateral_break():
    # Conductances and capacitors on both sides and across the break. Closed, p and q are one
    # node of admittance yp + yq + gm, whose natural frequency is where 1 + T must vanish.
    gp, cp, gq, cq, gm, gpq, cpq = 0.5, 2.0, 1.0, 1.0, 3.0, 0.1, 0.3
    natural = -(gp + gq + gm) / (cp + cq)
    for s, vanishes in ((natural, True), (natural + 0.3, False), (1j, False)):
        (v1, i1), (v2, i2) = probe_runs(gm, gp + s * cp, gq + s * cq, gpq + s * cpq)
        assert (abs(1 + tian(v1, i1, v2, i2)) < 1e-12) == vanishes


# margins

FREQ = np.logspace(3, 10, 281)


def two_pole(gain, p1, p2, freq=FREQ):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_two_pole_phase_margin():
    gain, p1, p2 = 1000.0, 10e3, 20e6
    # |T| = 1 where (1 + x / p1^2)(1 + x / p2^2) = gain^2, x = f^2
    a, b = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2
    x = (-b + math.sqrt(b * b + 4 * a * (gain**2 - 1))) / (2 * a)
    unity = math.sqrt(x)
    expected = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))

    found = margins(FREQ, two_pole(gain, p1, p2))
    assert found["f_unity"] == pytest.approx(unity, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)
    # two poles never reach -180 degrees: the gain margin is the deficit at the top, and says so
    assert math.isnan(found["f_180"])
    top = abs(two_pole(gain, p1, p2)[-1])
    assert found["gm_db"] == pytest.approx(-20 * math.log10(top), abs=1e-9)
    assert any("stays above -180" in note for note in found["notes"])


def test_three_equal_poles_gain_margin():
    # phase -180 where each pole gives 60 degrees, f = sqrt(3) p, and |T| = gain / 8 there
    gain, pole = 4.0, 1e6
    s = 2j * np.pi * FREQ
    found = margins(FREQ, gain / (1 + s / (2 * np.pi * pole)) ** 3)
    assert found["f_180"] == pytest.approx(math.sqrt(3) * pole, rel=2e-3)
    assert found["gm_db"] == pytest.approx(20 * math.log10(8 / gain), abs=0.02)
    assert found["notes"] == []


def test_no_unity_crossing_fails():
    with pytest.raises(LoopError, match="never crosses 1"):
        narrow = np.logspace(3, 5, 81)
        margins(narrow, two_pole(1e6, 1e6, 2e6, narrow))


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="not negative feedback"):
        margins(FREQ, -two_pole(1000.0, 10e3, 20e6))


def test_nan_loop_fails():
    loop = two_pole(1000.0, 10e3, 20e6)
    loop[100] = np.nan
    with pytest.raises(LoopError, match="not finite"):
        margins(FREQ, loop)


# the step

START = 100e-9
TIME = np.linspace(0, 2e-6, 20001)


def test_first_order_step():
    tau = 50e-9
    wave = 1.0 + 0.1 * np.where(TIME > START, 1 - np.exp(-(TIME - START) / tau), 0)
    overshoot, settle = step_metrics(TIME, wave, START)
    assert overshoot == pytest.approx(0, abs=1e-9)
    assert settle == pytest.approx(tau * math.log(100), rel=2e-3)


def test_second_order_overshoot():
    zeta, omega = 0.4, 2 * np.pi * 30e6
    t = np.clip(TIME - START, 0, None)
    wd = omega * math.sqrt(1 - zeta**2)
    unit = 1 - np.exp(-zeta * omega * t) * (np.cos(wd * t)
                                            + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))
    overshoot, _ = step_metrics(TIME, 2.0 - 0.2 * unit, START)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert overshoot == pytest.approx(expected, rel=1e-3)


def test_unsettled_step_fails():
    wave = 1.0 + 0.1 * np.where(TIME > START, 1 - np.exp(-(TIME - START) / 1e-6), 0)
    with pytest.raises(LoopError, match="not settled"):
        step_metrics(TIME, wave, START)
