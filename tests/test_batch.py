import pytest

from rfmeas.batch import SpiceError, run_ngspice

DIVIDER = """divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


def test_a_good_deck_returns_its_log(tmp_path):
    log = run_ngspice(tmp_path / "run", "divider.cir", DIVIDER)
    assert "v(out) = 5.0000000000e-01" in log
    assert (tmp_path / "run" / "divider.cir.log").read_text() == log
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_an_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("r2 out 0 1k", "x2 out 0 nosuchcell")
    with pytest.raises(SpiceError):
        run_ngspice(tmp_path / "run", "divider.cir", deck)


def test_a_model_that_is_missing_fails(tmp_path):
    deck = DIVIDER.replace("r2 out 0 1k", "d1 out 0 nosuchdiode")
    with pytest.raises(SpiceError):
        run_ngspice(tmp_path / "run", "divider.cir", deck)
