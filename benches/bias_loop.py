"""Loop gain of the bias bank's reference loop by Tian's method, and a step of the reference.

The product cell carries no test element, so the bench writes a copy of bias_bank with xmgain's
gate moved onto a net of its own and the probe between it and ibias.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.netlist import NetlistError, number  # noqa: E402
from rfmeas.batch import SPICEINIT, SpiceError, run_ngspice  # noqa: E402

BANK = "bias_bank"
COPY = "bias_bank_tian"
GAIN = "xmgain"
GATE = "ibias"
BREAK = "tian_in"
LOADS = Path(__file__).resolve().parent / "bank_loads.spice"

SWEEP = (1e3, 10e9, 40)         # start, stop, points per decade
STEP_AT = 0.3e-6                # reference step: start, edge, size, window after the start
STEP_EDGE = 2e-9
STEP_SIZE = 0.1
STEP_WINDOW = 2e-6
SETTLE_BAND = 0.01              # settled within 1% of the step's final change
DRIFT_LIMIT = 0.001             # the last fifth of the window may drift 0.1% of the change


class LoopError(RuntimeError):
    pass


# the netlist edit

def break_loop(text, bank=BANK, copy=COPY, device=GAIN, gate=GATE, new_net=BREAK):
    """A copy of subcircuit bank, named copy, with device's gate moved from gate to new_net and
    Tian's probe (vtian, itian) between them. Raises LoopError unless the subcircuit and the
    device's line are each found exactly once, and the device's gate is on gate."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(bank)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LoopError(f"found {len(starts)} definitions of subcircuit {bank}, expected 1")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\s*\.(ends|subckt)\b", lines[k], re.IGNORECASE)), None)
    if end is None or not re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
        raise LoopError(f"subcircuit {bank} has no .ends of its own")

    # logical lines: (first, last) physical lines of each, comments skipped
    groups = []
    for k in range(start, end):
        stripped = lines[k].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and groups:
            groups[-1][1] = k
        else:
            groups.append([k, k])

    def joined(first, last):
        parts = [lines[k].split("$")[0].strip() for k in range(first, last + 1)
                 if lines[k].strip() and not lines[k].strip().startswith("*")]
        return " ".join(part.lstrip("+").strip() for part in parts)

    ports = [w.lower() for w in joined(*groups[0]).split()[2:] if "=" not in w]
    if gate.lower() not in ports:
        raise LoopError(f"subcircuit {bank} has no port {gate}")
    found = [g for g in groups[1:] if joined(*g).split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise LoopError(f"found {len(found)} lines for {device} in subcircuit {bank}, expected 1")
    body = "\n".join(lines[start:end + 1])
    if re.search(rf"(?<![\w.]){re.escape(new_net)}(?![\w.])", body, re.IGNORECASE):
        raise LoopError(f"net {new_net} is already used in subcircuit {bank}")

    first, last = found[0]
    words = joined(first, last).split()
    pins = [w for w in words[1:] if "=" not in w][:-1]
    if len(pins) != 4:
        raise LoopError(f"{device} has {len(pins)} pins, expected drain, gate, source and bulk")
    if pins[1].lower() != gate.lower():
        raise LoopError(f"{device}'s gate is on {pins[1]}, not on {gate}")
    words[2] = new_net

    header = re.sub(rf"(?i)(\.subckt\s+){re.escape(bank)}", rf"\g<1>{copy}", lines[start], count=1)
    out = [f"* {bank} with its loop broken for Tian's probe, written by benches/bias_loop.py",
           header] + lines[start + 1:first] + [" ".join(words)] + lines[last + 1:end]
    out += [f"* Tian's probe, {gate} to {device}'s gate: both AC values are set by the deck",
            f"vtian {gate} {new_net} dc 0 ac 0",
            f"itian 0 {gate} dc 0 ac 0",
            re.sub(rf"(?i)(\.ends\s+){re.escape(bank)}", rf"\g<1>{copy}", lines[end].strip(),
                   count=1)]
    return "\n".join(out) + "\n"


# loop gain and its margins

def tian(v1, i1, v2, i2):
    """Return ratio from the two runs: v1, i1 with the series source (1 V), v2, i2 with the shunt
    source (1 A into the source's positive node). v is that node's voltage, i the series source's
    current from its positive node through it."""
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossing(x, y, level):
    """Each k where y crosses level between k and k + 1, with the fraction of the step."""
    y = np.asarray(y) - level
    found = []
    for k in range(len(y) - 1):
        if y[k] == 0 or y[k] * y[k + 1] < 0:
            found.append((k, y[k] / (y[k] - y[k + 1])))
    return found


def margins(freq, loop):
    """Phase margin, gain margin, their frequencies and notes from a return ratio over freq.

    The phase is unwrapped from the lowest frequency. The phase margin is the least over every
    crossing of |T| = 1; the gain margin the least over every crossing of -180 - 360 k degrees.
    With no such phase crossing in the sweep, the gain margin is the loop gain's deficit at its
    top, and a note says so."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain is not finite")
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise LoopError(f"at {freq[0]:.3g} Hz the loop gain is {loop[0]:.3g}: "
                        "not negative feedback with a gain above 1")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    logf = np.log10(freq)
    notes = []

    unity = crossing(logf, gain, 0.0)
    if not unity:
        raise LoopError(f"|T| never crosses 1 from {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    pms = [(180 + phase[k] + a * (phase[k + 1] - phase[k]),
            10 ** (logf[k] + a * (logf[k + 1] - logf[k]))) for k, a in unity]
    if len(pms) > 1:
        notes.append(f"|T| crosses 1 {len(pms)} times: " +
                     ", ".join(f"{f:.4g} Hz ({pm:.1f} deg)" for pm, f in pms))
    pm, f_unity = min(pms)

    gms = []
    lowest, highest = math.floor((phase.min() + 180) / 360), math.ceil((phase.max() + 180) / 360)
    for turn in range(lowest, highest + 1):
        level = -180 + 360 * turn
        if level > 0:
            continue
        for k, a in crossing(logf, phase, level):
            gms.append((-(gain[k] + a * (gain[k + 1] - gain[k])),
                        10 ** (logf[k] + a * (logf[k + 1] - logf[k]))))
    if gms:
        gm, f_180 = min(gms)
        if gm < 0:
            notes.append(f"the phase reaches -180 degrees at {f_180:.4g} Hz with |T| above 1")
    else:
        gm, f_180 = -gain[-1], math.nan
        notes.append(f"the phase stays above -180 degrees up to {freq[-1]:.3g} Hz (least "
                     f"{phase.min():.1f} deg); the gain margin is the loop gain's deficit there")
    return {"pm_deg": pm, "f_unity": f_unity, "gm_db": gm, "f_180": f_180,
            "gain_start_db": gain[0], "notes": notes}


# the reference step

def step_metrics(time, wave, start):
    """Overshoot in % of the change and the time from start until the wave stays within
    SETTLE_BAND of its final change. The window's last fifth must be flat to DRIFT_LIMIT."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise LoopError("the step's wave is not finite")
    before = wave[time <= start]
    if len(before) < 2:
        raise LoopError("no samples before the step")
    initial, final = before[-1], wave[-1]
    change = final - initial
    if abs(change) <= 1e-6 * abs(initial) or abs(change) == 0:
        raise LoopError("the step did not move the wave")
    tail = wave[time >= time[-1] - 0.2 * (time[-1] - start)]
    drift = (tail.max() - tail.min()) / abs(change)
    if drift > DRIFT_LIMIT:
        raise LoopError(f"the wave still moves {100 * drift:.2f}% of the step in the window's "
                        "last fifth: not settled")
    after = time > start
    relative = (wave[after] - initial) / change
    overshoot = max(0.0, 100 * (relative.max() - 1))
    outside = np.nonzero(np.abs(relative - 1) > SETTLE_BAND)[0]
    t = time[after]
    if len(outside) == 0:
        settle = t[0] - start
    else:
        k = outside[-1]
        if k + 1 >= len(t):
            raise LoopError("the wave is outside its settling band at the window's end")
        # where |relative - 1| falls back to the band between samples k and k + 1
        e0, e1 = abs(relative[k] - 1), abs(relative[k + 1] - 1)
        a = (e0 - SETTLE_BAND) / (e0 - e1) if e0 != e1 else 0.0
        settle = t[k] + a * (t[k + 1] - t[k]) - start
    return overshoot, settle


# ngspice

def spiceinit():
    """The sign-off's start-up file when it gave one, so the decks read as its own do."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    text = SPICEINIT
    if folder and (Path(folder) / ".spiceinit").is_file():
        text = (Path(folder) / ".spiceinit").read_text()
    if not re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        text += "set num_threads=1\n"
    return text


def run(folder, name, deck):
    try:
        log = run_ngspice(folder, name, deck, spiceinit(), timeout=240)
    except SpiceError as exc:
        raise LoopError(str(exc)) from exc
    if re.search(r"transient op", log, re.IGNORECASE):
        raise LoopError(f"{folder / name}: the operating point converged only by ngspice's "
                        "transient fallback")
    return log


def read_columns(path, pairs):
    """wrdata's columns: the scale and, for each vector, its value (complex when pairs)."""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name} holds a value that is not finite")
    width = 3 if pairs else 2
    if data.shape[1] % width:
        raise LoopError(f"{path.name}: {data.shape[1]} columns")
    scale = data[:, 0]
    vectors = [data[:, k + 1] + (1j * data[:, k + 2] if pairs else 0)
               for k in range(0, data.shape[1], width)]
    return scale, vectors


# the bench

def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise LoopError("not set: " + " ".join(missing))
    env = {n: os.environ[n] for n in names}
    vdd = number(env["SIGNOFF_VDD"])

    # A row's at = {iref = [...]} lands in the header as a .param and in SIGNOFF_IREF; the two
    # must agree, and a header that sets it without the variable is a failure.
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    given = re.findall(r"(?im)^\s*\.param\s+iref\s*=\s*(\S+)", header)
    told = os.environ.get("SIGNOFF_IREF")
    if given and told is None:
        raise LoopError(f"the header sets iref = {given[-1]} but SIGNOFF_IREF is not set")
    iref = number(told) if told is not None else 20e-6
    if given and abs(number(given[-1]) - iref) > 1e-9 * iref:
        raise LoopError(f"the header sets iref = {given[-1]}, SIGNOFF_IREF is {told}")
    if not 0 < iref < 1e-3:
        raise LoopError(f"iref = {iref:g} A is not a reference current")
    return env, vdd, iref


def deck(env, copy_path, vdd, iref):
    high = iref * (1 + STEP_SIZE)
    stop = STEP_AT + STEP_WINDOW
    start, stop_f, per_decade = SWEEP
    modes = ""
    for mode, level in (("high", vdd), ("low", 0.0)):
        modes += f"""alter vmode dc = {level:.6g}
op
let i1_op = i(vsense1)
print i1_op
alter @v.xbank.vtian[acmag] = 1
alter @i.xbank.itian[acmag] = 0
ac dec {per_decade} {start:.6g} {stop_f:.6g}
wrdata tian_v_{mode}.dat v(ibias) v.xbank.vtian#branch
alter @v.xbank.vtian[acmag] = 0
alter @i.xbank.itian[acmag] = 1
ac dec {per_decade} {start:.6g} {stop_f:.6g}
wrdata tian_i_{mode}.dat v(ibias) v.xbank.vtian#branch
"""
    return f"""* bias bank reference loop: Tian's probe in both modes, then a reference step
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {copy_path}

vdd vdd 0 {vdd:.6g}
vmode mode 0 {vdd:.6g}
* the operating point and AC runs see the dc value, the transient the step
iref vdd ibias dc {iref:.6g}
+ pwl(0 {iref:.6g} {STEP_AT:.6g} {iref:.6g} {STEP_AT + STEP_EDGE:.6g} {high:.6g})
xbank ibias mode i1 i2 i3 i_bb vdd 0 {COPY}

.include {LOADS}

.control
set num_threads=1
save ibias v.xbank.vtian#branch vsense1#branch xbank.pgate
{modes}alter @i.xbank.itian[acmag] = 0
alter vmode dc = {vdd:.6g}
tran 0.1n {stop:.6g} 0 0.1n
wrdata step.dat i(vsense1) v(xbank.pgate)
.endc
.end
"""


def main():
    env, vdd, iref = environment()
    folder = Path(env["SIGNOFF_DIR"]) / "bias_loop"
    folder.mkdir(parents=True, exist_ok=True)
    # Broken at xmgain's gate: every path around the loop passes it and it draws no DC current,
    # so the 0 V source cuts the loop once and moves no operating point.
    copy_path = folder / f"{COPY}.spice"
    copy_path.write_text(break_loop(Path(env["SIGNOFF_NETLIST"]).read_text()))

    log = run(folder, "loop.cir", deck(env, copy_path, vdd, iref))
    currents = [float(m) for m in re.findall(r"(?m)^i1_op\s*=\s*(\S+)", log)]
    if len(currents) != 2 or not all(math.isfinite(c) and c > 0 for c in currents):
        raise LoopError(f"the i1 leg's operating current was not printed in both modes: {currents}")

    figures = {"iref_ua": iref * 1e6}
    for mode, current in zip(("high", "low"), currents):
        freq, (v1, i1) = read_columns(folder / f"tian_v_{mode}.dat", pairs=True)
        freq2, (v2, i2) = read_columns(folder / f"tian_i_{mode}.dat", pairs=True)
        if len(freq) != len(freq2) or not np.allclose(freq, freq2):
            raise LoopError(f"{mode}: the two AC runs have different frequencies")
        found = margins(freq, tian(v1, i1, v2, i2))
        for note in found["notes"]:
            print(f"bias_loop {mode}: {note}", file=sys.stderr)
        print(f"bias_loop {mode}: i1 {current * 1e6:.2f} uA, "
              f"loop gain {found['gain_start_db']:.1f} dB "
              f"at {freq[0]:.3g} Hz, unity at {found['f_unity'] / 1e6:.2f} MHz, -180 deg at "
              f"{found['f_180'] / 1e6:.4g} MHz", file=sys.stderr)
        figures[f"pm_{mode}_deg"] = found["pm_deg"]
        figures[f"gm_{mode}_db"] = found["gm_db"]
        figures[f"f_unity_{mode}_mhz"] = found["f_unity"] / 1e6

    # The i1 leg's current also follows its replica's voltage, which settles more slowly than the
    # loop, so pgate's own step is printed beside it as the loop's.
    time, (current, pgate) = read_columns(folder / "step.dat", pairs=False)
    for prefix, wave in (("step", current), ("step_pgate", pgate)):
        overshoot, settle = step_metrics(time, wave, STEP_AT)
        figures[f"{prefix}_overshoot_pct"] = overshoot
        figures[f"{prefix}_settle_ns"] = settle * 1e9

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise LoopError("not finite: " + " ".join(bad))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, NetlistError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        sys.exit(1)
