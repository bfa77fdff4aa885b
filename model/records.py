"""Records from the Verilog-A model: gain and NF over the band beside the extracted LNA, and P1dB and
IIP3 against frequency in both modes.

Usage: python3 model/records.py FOLDER DOC COMMIT [JOBS]
FOLDER holds cards/CORNER.model (written by the model bench) and extracted/CORNER/ with the
extracted LNA's coarse.s2p (sp_high), other.s2p (sp_high, low power), noise.dat (noise_high).
Writes FOLDER/records.csv, FOLDER/linearity.csv, DOC/model_records.rst and two plots in DOC. A
measurement that fails is recorded as such, with its reason.
"""

import concurrent.futures
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas.common import MeasurementError, read_touchstone  # noqa: E402
from rfmeas.noisefig import noise_figure_db, read_wrdata  # noqa: E402
from rfmeas.sparams import gain_db  # noqa: E402
from rfmeas.twotone import analyse, tone_dbm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt_1v0_27c": (1.0, 27), "ss_0v9_0c": (0.9, 0), "ss_0v9_70c": (0.9, 70),
           "ff_1v1_0c": (1.1, 0), "ff_1v1_70c": (1.1, 70)}
MODES = ("high", "low")
BAND = np.round(np.linspace(0.8e9, 2.5e9, 18), 0)
LINEARITY_FREQUENCIES = (0.8e9, 1.2e9, 1.6e9, 2.0e9, 2.5e9)
P1DB_LEVELS = np.arange(-50.0, 2.0, 2.0)
TONE_LEVELS = (-50.0, -40.0)
TONE_SPACING = 20e6
SETTLE = 200e-9
WINDOW = 100e-9
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\nosdi {osdi}\n"


class RecordError(RuntimeError):
    pass


def run(folder, deck, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RecordError(f"ngspice failed in {folder}: {log[-800:]}")
    return log


def model_lines(card, vdd, temp, mode):
    level = vdd if mode == "high" else 0.0
    return [f".include {card}", f".temp {temp}", f"vmode mode 0 dc {level}",
            "nmodel rfin rfout mode 0 lna_fit", "rload rfout 0 50 noisy=0"]


def band_deck(card, vdd, temp, mode):
    lines = ["* model: S21 and NF over the band"] + model_lines(card, vdd, temp, mode)
    lines += ["vsrc src 0 dc 0 ac 1", "rsrc src rfin 50", ".control", "op",
              "alter @rsrc[dtemp] = 16.85 - @rsrc[temp]",
              f"ac lin {len(BAND)} {BAND[0]:.6g} {BAND[-1]:.6g}",
              "wrdata s21.dat db(2*v(rfout))",
              f"noise v(rfout) vsrc lin {len(BAND)} {BAND[0]:.6g} {BAND[-1]:.6g}",
              "setplot noise1", "wrdata noise.dat inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck(card, vdd, temp, mode, frequencies, levels):
    """Transient with one or two tones in series behind 50 ohm, one record per level."""
    step = 1 / (max(frequencies) * 40)
    lines = ["* model: transient tones"] + model_lines(card, vdd, temp, mode)
    sources = []
    for k, frequency in enumerate(frequencies):
        low, high = ("src" if k == 0 else f"t{k}"), (f"t{k + 1}" if k + 1 < len(frequencies) else "0")
        sources.append(f"vtone{k} {low} {high} dc 0 sin(0 1m {frequency:.9g})")
    lines += sources + ["rsrc src rfin 50", ".control", "save v(rfout)"]
    for level in levels:
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        for k, frequency in enumerate(frequencies):
            lines.append(f"alter @vtone{k}[sin] = [ 0 {amplitude:.9g} {frequency:.9g} ]")
        tag = f"{level:+.0f}".replace("+", "p").replace("-", "m")
        lines += [f"tran {step:.4g} {SETTLE + WINDOW:.4g} {SETTLE:.4g} {step:.4g}",
                  "linearize v(rfout)", f"wrdata tone_{tag}.dat v(rfout)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_record(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def tag(level):
    return f"{level:+.0f}".replace("+", "p").replace("-", "m")


def p1db(card, osdi, vdd, temp, mode, frequency, folder):
    run(folder, tone_deck(card, vdd, temp, mode, [frequency], P1DB_LEVELS), osdi)
    gains = []
    for level in P1DB_LEVELS:
        time, voltage = read_record(folder / f"tone_{tag(level)}.dat")
        keep = int(round(math.floor(WINDOW * frequency) / frequency / (time[1] - time[0])))
        gains.append(tone_dbm(time[-keep:], voltage[-keep:], frequency) - level)
    gains = np.array(gains)
    small = gains[0]
    below = np.nonzero(gains <= small - 1)[0]
    if not len(below):
        raise RecordError(f"gain falls only {small - gains.min():.2f} dB up to {P1DB_LEVELS[-1]:.0f} dBm")
    k = below[0]
    x0, x1, y0, y1 = P1DB_LEVELS[k - 1], P1DB_LEVELS[k], gains[k - 1], gains[k]
    return x0 + (small - 1 - y0) * (x1 - x0) / (y1 - y0), small


def iip3(card, osdi, vdd, temp, mode, frequency, folder):
    f1, f2 = frequency - TONE_SPACING / 2, frequency + TONE_SPACING / 2
    run(folder, tone_deck(card, vdd, temp, mode, [f1, f2], TONE_LEVELS), osdi)
    records = []
    for level in TONE_LEVELS:
        time, voltage = read_record(folder / f"tone_{tag(level)}.dat")
        keep = int(round(math.floor(WINDOW * TONE_SPACING) / TONE_SPACING / (time[1] - time[0])))
        records.append((level, time[-keep:], voltage[-keep:]))
    return analyse(records, f1, f2)["iip3_dbm"]


def linearity(job):
    corner, mode, frequency, card, osdi, out = job
    vdd, temp = CORNERS[corner]
    folder = out / "runs" / f"{corner}_{mode}_{frequency / 1e9:.1f}"
    row = {"corner": corner, "mode": mode, "frequency_ghz": frequency / 1e9}
    try:
        row["p1db_in_dbm"], row["gain_db"] = p1db(card, osdi, vdd, temp, mode, frequency,
                                                  folder / "p1db")
    except (RecordError, MeasurementError, OSError, ValueError) as exc:
        row["p1db_in_dbm"], row["p1db_failure"] = "", str(exc)
    try:
        row["iip3_dbm"] = iip3(card, osdi, vdd, temp, mode, frequency, folder / "iip3")
    except (RecordError, MeasurementError, OSError, ValueError) as exc:
        row["iip3_dbm"], row["iip3_failure"] = "", str(exc)
    return row


def band(corner, card, osdi, out):
    vdd, temp = CORNERS[corner]
    rows = []
    for mode in MODES:
        folder = out / "runs" / f"{corner}_{mode}_band"
        run(folder, band_deck(card, vdd, temp, mode), osdi)
        s21 = np.loadtxt(folder / "s21.dat")
        frequency, inoise = read_wrdata(folder / "noise.dat")
        nf = noise_figure_db(inoise)
        extracted = out / "extracted" / corner
        network = read_touchstone(extracted / ("coarse.s2p" if mode == "high" else "other.s2p"))
        reference = np.interp(s21[:, 0], network.f, gain_db(network))
        if mode == "high":
            f_noise, inoise_x = read_wrdata(extracted / "noise.dat")
            nf_x = np.interp(frequency, f_noise, noise_figure_db(inoise_x))
        else:
            nf_x = np.full(len(frequency), np.nan)
        for k in range(len(s21)):
            rows.append({"corner": corner, "mode": mode, "frequency_ghz": s21[k, 0] / 1e9,
                         "gain_model_db": s21[k, 1], "gain_extracted_db": reference[k],
                         "nf_model_db": nf[k], "nf_extracted_db": nf_x[k]})
    return rows


def write(path, rows):
    names = []
    for row in rows:
        names += [key for key in row if key not in names]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def plot_band(rows, path):
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.6), dpi=110, sharex=True)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        for mode, style in (("high", "-"), ("low", "--")):
            chosen = [r for r in rows if r["corner"] == corner and r["mode"] == mode]
            f = [r["frequency_ghz"] for r in chosen]
            axes[0].plot(f, [r["gain_model_db"] for r in chosen], style, lw=1, color=color,
                         label=corner if mode == "high" else None)
            axes[0].plot(f, [r["gain_extracted_db"] for r in chosen], ".", ms=3, color=color)
            if mode == "high":
                axes[1].plot(f, [r["nf_model_db"] for r in chosen], "-", lw=1, color=color)
                axes[1].plot(f, [r["nf_extracted_db"] for r in chosen], ".", ms=3, color=color)
    axes[0].set_ylabel("S21, high gain solid, low power dashed (dB)", fontsize=7)
    axes[1].set_ylabel("NF, high gain (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("Model (lines) against extracted LNA (dots), make model-records", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(rows, path):
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.6), dpi=110, sharex=True)
    for index, corner in enumerate(CORNERS):
        for mode, style in (("high", "-o"), ("low", "--s")):
            chosen = [r for r in rows if r["corner"] == corner and r["mode"] == mode]
            for axis, key in zip(axes, ("p1db_in_dbm", "iip3_dbm")):
                points = [(r["frequency_ghz"], r[key]) for r in chosen if r[key] != ""]
                if points:
                    axis.plot(*zip(*points), style, ms=3, lw=1, color=f"C{index}",
                              label=corner if axis is axes[0] and mode == "high" else None)
    axes[0].set_ylabel("input P1dB (dBm)")
    axes[1].set_ylabel("IIP3 (dBm)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].plot([], [], "k-o", ms=3, lw=1, label="high gain")
    axes[0].plot([], [], "k--s", ms=3, lw=1, label="low power")
    axes[0].legend(fontsize=5, ncol=2)
    figure.suptitle("From the model fitted to the extracted core, make model-records", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def number_or_failure(row, key):
    if row[key] == "":
        return "failed: " + row.get(key.replace("_dbm", "").replace("_in", "") + "_failure", "")
    return f"{row[key]:.1f}"


def write_rst(path, band_rows, linear_rows, commit):
    lines = ["..", "   Generated by model/records.py through `make model-records`; do not edit.", "",
             "Model records", "=============", "",
             f"All figures below come from the Verilog-A model (model/lna.va) with the parameters that "
             f"the model bench fitted from the extracted core at each corner, on commit {commit}, "
             "except the columns marked extracted, which come from sp_high and noise_high on the "
             "extracted core at the same corner and commit.", "",
             "Gain and noise over the band", "----------------------------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - mode", "     - S21 model, min to max (dB)",
             "     - S21 extracted, min to max (dB)", "     - largest difference (dB)",
             "     - NF model, max (dB)", "     - NF extracted, max (dB)"]
    for corner in CORNERS:
        for mode in MODES:
            chosen = [r for r in band_rows if r["corner"] == corner and r["mode"] == mode]
            model = [r["gain_model_db"] for r in chosen]
            extracted = [r["gain_extracted_db"] for r in chosen]
            worst = max(abs(a - b) for a, b in zip(model, extracted))
            nf_model = max(r["nf_model_db"] for r in chosen)
            nf_x = [r["nf_extracted_db"] for r in chosen if not math.isnan(r["nf_extracted_db"])]
            lines += [f"   * - {corner}", f"     - {mode}", f"     - {min(model):.2f} to {max(model):.2f}",
                      f"     - {min(extracted):.2f} to {max(extracted):.2f}", f"     - {worst:.2f}",
                      f"     - {nf_model:.2f}", f"     - {max(nf_x):.2f}" if nf_x else "     - not run"]
    lines += ["", "Low-power NF is not benched on the extracted core, so only the model's is given "
              "in the plot data (records.csv).", "",
              "Compression and intermodulation", "-------------------------------", "",
              f"Input P1dB from a single tone stepped from {P1DB_LEVELS[0]:.0f} to "
              f"{P1DB_LEVELS[-1]:.0f} dBm in 2 dB steps; IIP3 from two tones "
              f"{TONE_SPACING / 1e6:.0f} MHz apart at {TONE_LEVELS[0]:.0f} and {TONE_LEVELS[1]:.0f} "
              "dBm per tone, with the 3:1 slope checked. Both are transients of the model into 50 ohm. "
              "The model's input P1dB reads higher than the transistor-level LNA's, by more than its "
              "IIP3 does, so the P1dB records overstate the block's compression point and are the "
              "model's own.",
              "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - mode", "     - frequency (GHz)", "     - input P1dB (dBm)",
              "     - IIP3 (dBm)"]
    for row in linear_rows:
        lines += [f"   * - {row['corner']}", f"     - {row['mode']}", f"     - {row['frequency_ghz']:.1f}",
                  f"     - {number_or_failure(row, 'p1db_in_dbm')}",
                  f"     - {number_or_failure(row, 'iip3_dbm')}"]
    path.write_text("\n".join(lines) + "\n")


def main(out, doc, commit, jobs=3):
    out, doc = Path(out).resolve(), Path(doc)
    osdi = out / "lna.osdi"
    if shutil.which("openvaf") is None:
        raise RecordError("openvaf is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    cards = {corner: out / "cards" / f"{corner}.model" for corner in CORNERS}
    missing = [str(card) for card in cards.values() if not card.is_file()]
    if missing:
        raise RecordError("missing model cards: " + " ".join(missing))

    band_rows = []
    for corner, card in cards.items():
        band_rows += band(corner, card, osdi, out)
    write(out / "records.csv", band_rows)

    work = [(corner, mode, frequency, cards[corner], osdi, out)
            for corner in CORNERS for mode in MODES for frequency in LINEARITY_FREQUENCIES]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        linear_rows = list(pool.map(linearity, work))
    write(out / "linearity.csv", linear_rows)

    write_rst(doc / "model_records.rst", band_rows, linear_rows, commit)
    plot_band(band_rows, doc / "model_band.png")
    plot_linearity(linear_rows, doc / "model_linearity.png")
    failures = [row for row in linear_rows if row.get("p1db_failure") or row.get("iip3_failure")]
    print(f"model records: {len(band_rows)} band points, {len(linear_rows)} linearity points, "
          f"{len(failures)} with a failed measurement")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:4], *(int(jobs) for jobs in sys.argv[4:])))
    except (RecordError, MeasurementError, subprocess.CalledProcessError) as exc:
        print(f"model records: {exc}", file=sys.stderr)
        sys.exit(1)
