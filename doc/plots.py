"""Plots for the README from the tt_1v0_27c runs that `make results` leaves in build/signoff.

Writes doc/lna_sparams_tt.png and doc/lna_noise_tt.png; both are committed, and this script
is their generator. The datasheet's plots come from doc/datasheet_plots.py.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rfmeas.common import read_touchstone
from rfmeas.noisefig import noise_figure_db, read_wrdata
from rfmeas.sparams import gain_db, s11_db

CORNER = "tt_1v0_27c"


def run_folder(root, bench):
    folder = Path(root) / f"lna.sim.{bench}" / "spec" / bench / CORNER
    if not folder.is_dir():
        raise SystemExit(f"{folder}: missing; run `make results`")
    return folder


def main(root, out):
    out = Path(out)
    sp = run_folder(root, "sp_high")
    high = read_touchstone(sp / "coarse.s2p")
    low = read_touchstone(sp / "other.s2p")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for network, label in ((high, "S21 high gain"), (low, "S21 low power")):
        axis.plot(network.f / 1e9, gain_db(network), label=label)
    axis.plot(high.f / 1e9, s11_db(high), label="S11 high gain")
    axis.plot(low.f / 1e9, s11_db(low), "--", label="S11 low power")
    axis.axvspan(0.8, 2.5, color="0.92")
    axis.set_xlim(0.1, 6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S-parameters, extracted core, tt_1v0_27c (signoff sim sp_high)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lna_sparams_tt.png")

    freq, inoise = read_wrdata(run_folder(root, "noise_high") / "noise.dat")
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=110)
    axis.plot(freq / 1e9, noise_figure_db(inoise))
    axis.axhline(5.5, color="0.5", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, high gain, extracted core, tt_1v0_27c (signoff sim noise_high)", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "lna_noise_tt.png")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/signoff", "doc")))
