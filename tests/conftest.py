import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
NETWORKS = CASES / "networks.lib"
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")


# deck text

def sp_deck(title, instance):
    return f"""* {title}
.include {NETWORKS}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
{instance}
.control
set num_threads=1
sp lin 991 0.1e9 10e9 0
let Rbase = 50
wrs2p coarse.s2p
.endc
.end
"""


def noise_deck(title, instance, temp, dtemp):
    # The load is noiseless because noise figure leaves out the load's own noise.
    return f"""* {title}
.include {NETWORKS}
vsrc src 0 dc 0 ac 1
rsrc src p1 50 dtemp={dtemp}
{instance}
rload p2 0 50 noisy=0
.temp {temp}
.control
set num_threads=1
noise v(p2) vsrc lin 171 0.8e9 2.5e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def run_ngspice(deck, folder, output):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    path = folder / output
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"ngspice run in {folder} failed:\n{result.stdout}\n{result.stderr}")
    return path


# fixtures

@pytest.fixture
def sp_run(tmp_path):
    """Run one two-port instance between p1 and p2 through the sp bench."""
    def run(title, instance):
        return run_ngspice(sp_deck(title, instance), tmp_path / "sp", "coarse.s2p")
    return run


@pytest.fixture(scope="session")
def pad_runs(tmp_path_factory):
    """ngspice output of the 6 and 10 dB pi pads and of a bare 50 ohm source.

    The 6 dB pad runs its noise with the whole circuit at 16.85 C. The 10 dB
    pad sits at 70 C with every resistor held at 290 K through dtemp, as the
    LNA's noise bench holds its source.
    """
    root = tmp_path_factory.mktemp("pads")
    runs = {}
    for loss, temp in ((6, 16.85), (10, 70.0)):
        instance = f"xpad p1 p2 pi_pad loss_db={loss} dtemp={16.85 - temp:.2f}"
        s2p = run_ngspice(sp_deck(f"{loss} dB pi pad, sp", f"xpad p1 p2 pi_pad loss_db={loss}"),
                          root / f"pi{loss}_sp", "coarse.s2p")
        noise = run_ngspice(noise_deck(f"{loss} dB pi pad, noise", instance, temp,
                                       f"{16.85 - temp:.2f}"),
                            root / f"pi{loss}_noise", "noise.dat")
        runs[loss] = {"s2p": s2p, "noise": noise}
    runs["source"] = {"noise": run_ngspice(
        noise_deck("bare 50 ohm source, noise", "vwire p1 p2 dc 0", 16.85, 0),
        root / "source_noise", "noise.dat")}
    return runs


def write_s2p(path, freq, s, unit="Hz"):
    """Touchstone in ngspice's layout: RI, S11 S21 S12 S22 on one line per point."""
    scale = {"Hz": 1.0, "GHz": 1e9}[unit]
    lines = ["!2-port S-parameter file", "!Title: rfmeas test", f"# {unit} S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, matrix in zip(freq, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        numbers = [f / scale] + [part for value in values for part in (value.real, value.imag)]
        lines.append(" " + "   ".join(f"{number:.9e}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_wrdata(path, freq, values):
    text = "".join(f" {f:.8e}  {value:.8e} \n" for f, value in zip(freq, values))
    Path(path).write_text(text)
    return Path(path)


@pytest.fixture
def s2p_file():
    return write_s2p


@pytest.fixture
def wrdata_file():
    return write_wrdata


def run_cli(module, *args):
    """Run `python3 -m module args` from the repository and parse its figures."""
    result = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=REPO,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unexpected output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    result.figures = figures
    return result


@pytest.fixture
def cli():
    return run_cli


@pytest.fixture
def network_s():
    """S-matrix array of shape (points, 2, 2) from scalars or per-point arrays."""
    def build(count, s11, s21, s12, s22):
        s = np.empty((count, 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
        return s
    return build
