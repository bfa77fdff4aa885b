"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps, and lookups on them."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class GmidError(RuntimeError):
    pass


CORNERS = {
    "tt_1v0_27c": ("tt", 27.0),
    "ss_0v9_0c": ("ss", 0.0),
    "ss_0v9_70c": ("ss", 70.0),
    "ff_1v1_0c": ("ff", 0.0),
    "ff_1v1_70c": ("ff", 70.0),
}

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd")
PROBES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vgs", "vds", "vbs")

# Quantities that grow exponentially in weak inversion are interpolated on their logarithm
LOG_QUANTITIES = ("id", "gm", "gds", "gmb")

# Source and drain diffusion length of one finger
DIFFUSION_UM = 0.29

GRID_TOLERANCE = 1e-9

CONVENTION = ("Voltages, currents and vth of the pfet are magnitudes, as BSIM4 reports it as its nmos "
              "mirror. Positive vbs is forward body bias. The conductances are seen at the terminals "
              "and the caps include overlap.")


@dataclass(frozen=True)
class Axis:
    start: float
    step: float
    count: int

    def values(self):
        return np.round(self.start + self.step * np.arange(self.count), 9)

    @property
    def stop(self):
        return float(self.values()[-1])


@dataclass(frozen=True)
class Sweep:
    device: str
    w: float
    lengths: tuple
    vgs: Axis
    vds: Axis
    vbs: tuple

    @property
    def polarity(self):
        return self.device[0]

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"


SWEEPS = {
    "nfet_01v8": Sweep("nfet_01v8", 5.0, (0.15, 0.165, 0.18, 0.25, 0.35, 0.5, 1.0),
                       Axis(0.0, 0.01, 111), Axis(0.0, 0.025, 45),
                       (0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30)),
    "pfet_01v8": Sweep("pfet_01v8", 4.0, (0.35, 0.5, 1.0, 2.0),
                       Axis(0.0, 0.01, 111), Axis(0.0, 0.025, 45), (0.0,)),
}


def table_name(device, corner):
    return f"{device}_{corner}.npz"


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"SKY130 library not found: {path}")
    return path


def number(value):
    return f"{value:.9g}"


# ngspice runs

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FAILURE = re.compile(r"error|warning|fatal|abort|singular|converge|too small|iteration limit|"
                     r"unknown|not found|cannot|can't|failed", re.IGNORECASE)


def run_ngspice(deck, folder, name="deck.cir"):
    """Run one batch deck in folder and return its log, raising on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=900)
    except FileNotFoundError as exc:
        raise GmidError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise GmidError(f"ngspice timed out on {folder / name}") from exc
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with {result.returncode} on {folder / name}\n{log[-2000:]}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise GmidError(f"ngspice reported a problem on {folder / name}:\n" + "\n".join(bad[:20]))
    return log


# Sweep deck

def instance_line(sweep, index, length):
    w = sweep.w
    area = number(w * DIFFUSION_UM)
    perimeter = number(2 * (w + DIFFUSION_UM))
    return (f"XM{index} d g 0 b {sweep.model} L={number(length)} W={number(w)} nf=1 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def probe(sweep, index, name):
    return f"@m.xm{index}.m{sweep.model}[{name}]"


def columns(sweep):
    names = ["v(d)"]
    for index in range(len(sweep.lengths)):
        names += [probe(sweep, index, name) for name in PROBES]
    return names


def data_file(index):
    return f"vbs{index}.dat"


def sweep_deck(sweep, corner):
    process, temp = CORNERS[corner]
    lines = [f"* gm/ID sweep of {sweep.model} W={number(sweep.w)} at {corner}",
             f".lib {library_path()} {process}",
             f".temp {number(temp)}",
             ""]
    lines += [instance_line(sweep, index, length) for index, length in enumerate(sweep.lengths)]

    # pfet sources are reversed so that every swept value is a magnitude
    if sweep.polarity == "n":
        lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    else:
        lines += ["vd 0 d 0", "vg 0 g 0", "vb 0 b 0"]

    names = columns(sweep)
    lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(names)]
    for index, vbs in enumerate(sweep.vbs):
        lines += [f"alter vb dc = {number(vbs)}",
                  f"dc vg {number(sweep.vgs.start)} {number(sweep.vgs.stop)} {number(sweep.vgs.step)}"
                  f" vd {number(sweep.vds.start)} {number(sweep.vds.stop)} {number(sweep.vds.step)}",
                  f"wrdata {data_file(index)} " + " ".join(names)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# wrdata output

def read_wrdata(path, names, rows):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into a (rows, columns) array."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"missing ngspice output {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        raise GmidError(f"{path} ends in a partial line")
    lines = text.splitlines()
    if not lines:
        raise GmidError(f"{path} is empty")
    header = lines[0].split()
    expected = ["v-sweep"] + list(names)
    if header != expected:
        raise GmidError(f"{path} has columns {header[:4]}..., expected {expected[:4]}...")
    body = lines[1:]
    if len(body) != rows:
        raise GmidError(f"{path} has {len(body)} rows, the sweep implies {rows}")
    data = np.empty((rows, len(expected)))
    for row, line in enumerate(body):
        fields = line.split()
        if len(fields) != len(expected):
            raise GmidError(f"{path} row {row + 1} has {len(fields)} fields, expected {len(expected)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError as exc:
            raise GmidError(f"{path} row {row + 1} does not parse: {exc}") from exc
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path} holds NaN or infinite values")
    return data


def collect(sweep, folder):
    vgs = sweep.vgs.values()
    vds = sweep.vds.values()
    rows = vgs.size * vds.size
    shape = (len(sweep.lengths), len(sweep.vbs), vds.size, vgs.size)
    raw = {name: np.empty(shape) for name in PROBES}
    names = columns(sweep)
    sign = 1.0 if sweep.polarity == "n" else -1.0

    for bias in range(len(sweep.vbs)):
        data = read_wrdata(Path(folder) / data_file(bias), names, rows)

        # dc sweeps its first source innermost
        if not np.allclose(data[:, 0], np.tile(vgs, vds.size), atol=1e-6):
            raise GmidError(f"gate voltages in {data_file(bias)} do not follow the sweep")
        if not np.allclose(data[:, 1], sign * np.repeat(vds, vgs.size), atol=1e-6):
            raise GmidError(f"drain voltages in {data_file(bias)} do not follow the sweep")

        for index in range(len(sweep.lengths)):
            for name in PROBES:
                column = 2 + index * len(PROBES) + PROBES.index(name)
                raw[name][index, bias] = data[:, column].reshape(vds.size, vgs.size)

    rs, rd = series_resistance(raw, vgs, vds)
    body = np.array(sweep.vbs)[None, :, None, None] - raw["vbs"] - (vgs - raw["vgs"])
    if np.max(np.abs(body)) > 1e-5:
        raise GmidError("body voltages reported by ngspice do not follow the sweep")
    gm, gds, gmb = terminal_conductances(raw, rs, rd)

    # ngspice gives intrinsic dQg/dVx, so add the overlap and flip the sign of the cross terms
    return {
        "id": raw["id"], "gm": gm, "gds": gds, "gmb": gmb, "vth": raw["vth"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "rs": rs, "rd": rd,
    }


def series_resistance(raw, vgs, vds):
    """Source and drain resistance of each length, from the drops across them.

    The kit's rsh and nrs put these resistors outside the BSIM4 core, whose voltages and
    conductances are what ngspice reports, so we read them back from the applied minus the reported
    voltages and require them to be constant.
    """
    current = raw["id"]
    source = vgs - raw["vgs"]
    drain = vds[:, None] - raw["vds"] - source
    resistances = []
    for drop in (source, drain):
        values = []
        for index in range(current.shape[0]):
            usable = (current[index] > 0) & (drop[index] > 1e-6)
            if usable.sum() < 10:
                raise GmidError("too few points carry current to measure the series resistance")
            ratio = drop[index][usable] / current[index][usable]
            median = float(np.median(ratio))
            if median <= 0 or np.max(np.abs(ratio / median - 1)) > 0.02:
                raise GmidError(f"series resistance is not constant ({ratio.min():g} to {ratio.max():g} ohm)")
            values.append(median)
        resistances.append(np.array(values))
    return resistances


def terminal_conductances(raw, rs, rd):
    rs = rs[:, None, None, None]
    rd = rd[:, None, None, None]
    gm, gds, gmb = raw["gm"], raw["gds"], raw["gmbs"]
    degeneration = 1 + (gm + gmb + gds) * rs + gds * rd
    return gm / degeneration, gds / degeneration, gmb / degeneration


def build_table(sweep, corner, out, work=None, keep=False):
    """Sweep one device at one corner and write its table; returns the table path."""
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    stem = f"{sweep.device}_{corner}"
    folder = Path(work) if work else out / "runs" / stem
    if folder.exists():
        shutil.rmtree(folder)

    run_ngspice(sweep_deck(sweep, corner), folder)
    arrays = collect(sweep, folder)
    if not keep:
        for index in range(len(sweep.vbs)):
            (folder / data_file(index)).unlink()

    process, temp = CORNERS[corner]
    path = out / table_name(sweep.device, corner)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez_compressed(
        partial,
        device=sweep.device, corner=corner, process=process, temp=temp, w=sweep.w,
        polarity=sweep.polarity, convention=CONVENTION,
        l=np.array(sweep.lengths, dtype=float), vbs=np.array(sweep.vbs, dtype=float),
        vds=sweep.vds.values(), vgs=sweep.vgs.values(),
        **arrays)
    os.replace(partial, path)
    return path


def build_all(out, devices, corners, jobs=2, w=None):
    if jobs < 1:
        raise GmidError("--jobs must be at least 1")
    sweeps = []
    for device in devices:
        sweep = SWEEPS[device]
        if w is not None:
            sweep = Sweep(sweep.device, w, sweep.lengths, sweep.vgs, sweep.vds, sweep.vbs)
        sweeps.append(sweep)

    paths = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_table, sweep, corner, out) for sweep in sweeps for corner in corners]
        try:
            for future in futures:
                paths.append(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return paths


# Lookup

def locate(axis, value, name):
    """Return (lower index, weight of upper) for value on axis, raising outside it."""
    if axis.size == 1:
        if abs(value - axis[0]) > GRID_TOLERANCE:
            raise GmidError(f"{name} = {value:g} is not in the table (only {axis[0]:g})")
        return 0, 0.0
    if value < axis[0] - GRID_TOLERANCE or value > axis[-1] + GRID_TOLERANCE:
        raise GmidError(f"{name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    lower = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    weight = float(np.clip((value - axis[lower]) / (axis[lower + 1] - axis[lower]), 0.0, 1.0))
    return lower, weight


def blend(low, high, weight, logarithmic):
    """Interpolate between two arrays, geometrically where both ends are positive."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    result = low + weight * (high - low)
    if logarithmic:
        positive = (low > 0) & (high > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = low * np.power(high / low, weight)
        result = np.where(positive, geometric, result)
    return result


class Table:
    def __init__(self, arrays, path=None):
        self.path = path
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.polarity = str(arrays["polarity"])
        self.w = float(arrays["w"])
        self.temp = float(arrays["temp"])
        self.l = np.asarray(arrays["l"], dtype=float)
        self.vbs = np.asarray(arrays["vbs"], dtype=float)
        self.vds = np.asarray(arrays["vds"], dtype=float)
        self.vgs = np.asarray(arrays["vgs"], dtype=float)
        shape = (self.l.size, self.vbs.size, self.vds.size, self.vgs.size)
        self.data = {}
        for name in QUANTITIES:
            values = np.asarray(arrays[name], dtype=float)
            if values.shape != shape:
                raise GmidError(f"{name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise GmidError(f"{name} holds NaN or infinite values")
            self.data[name] = values
        for axis in (self.vbs, self.vds, self.vgs):
            if axis.size > 1 and not np.all(np.diff(axis) > 0):
                raise GmidError("table axes must rise")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"no table at {path}")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except (OSError, ValueError) as exc:
            raise GmidError(f"cannot read table {path}: {exc}") from exc
        missing = {"device", "corner", "polarity", "w", "temp", "l", "vbs", "vds", "vgs",
                   *QUANTITIES} - set(arrays)
        if missing:
            raise GmidError(f"table {path} lacks {', '.join(sorted(missing))}")
        return cls(arrays, path)

    def curves(self, l, vds, vbs):
        """All quantities against the VGS axis at one L, VDS and VBS."""
        matches = np.flatnonzero(np.abs(self.l - l) < 1e-6)
        if matches.size != 1:
            lengths = ", ".join(f"{value:g}" for value in self.l)
            raise GmidError(f"l = {l:g} um is not in the table ({lengths})")
        index = int(matches[0])
        body, body_weight = locate(self.vbs, vbs, "vbs")
        drain, drain_weight = locate(self.vds, vds, "vds")

        result = {}
        for name, values in self.data.items():
            logarithmic = name in LOG_QUANTITIES
            plane = values[index]
            rows = []
            for bias in (body, min(body + 1, self.vbs.size - 1)):
                rows.append(blend(plane[bias, drain], plane[bias, min(drain + 1, self.vds.size - 1)],
                                  drain_weight, logarithmic))
            result[name] = blend(rows[0], rows[1], body_weight, logarithmic)
        return result

    def point(self, curves, lower, weight):
        values = {name: float(blend(curve[lower], curve[lower + 1], weight, name in LOG_QUANTITIES))
                  for name, curve in curves.items()}
        vgs = float(self.vgs[lower] + weight * (self.vgs[lower + 1] - self.vgs[lower]))
        return vgs, values

    def at(self, l, vds, vbs=0.0, vgs=None, gmid=None, id_w=None):
        """Operating point at one L, VDS and VBS, given exactly one of vgs, gmid (1/V) or id_w (A/um)."""
        given = [value is not None for value in (vgs, gmid, id_w)]
        if sum(given) != 1:
            raise GmidError("give exactly one of vgs, gmid and id_w")
        curves = self.curves(l, vds, vbs)
        current = curves["id"]

        if vgs is not None:
            lower, weight = locate(self.vgs, vgs, "vgs")
        elif id_w is not None:
            lower, weight = self.solve_current(current, id_w * self.w)
        else:
            lower, weight = self.solve_gmid(curves["gm"], current, gmid)

        vgs, values = self.point(curves, lower, weight)
        if values["id"] <= 0:
            raise GmidError(f"no drain current at vgs = {vgs:g} V, vds = {vds:g} V")

        result = {
            "vgs": vgs,
            "id": values["id"],
            "id_w": values["id"] / self.w,
            "gm": values["gm"],
            "gm_id": values["gm"] / values["id"],
            "gds": values["gds"],
            "gm_gds": values["gm"] / values["gds"] if values["gds"] > 0 else math.inf,
            "gmb": values["gmb"],
            "gmb_gm": values["gmb"] / values["gm"] if values["gm"] > 0 else math.nan,
            "vth": values["vth"],
            "cgg": values["cgg"],
            "cgs": values["cgs"],
            "cgd": values["cgd"],
        }
        result["ft"] = values["gm"] / (2 * math.pi * values["cgg"]) if values["cgg"] > 0 else math.nan
        return result

    def at_density(self, l, vds, vbs, id_w):
        """Operating point at one current density (A/um), with L between two table lengths.

        Every figure is interpolated linearly in L between the rows on either side, each taken at
        the same current density, VDS and VBS. A length on a row is looked up on that row alone.
        """
        lower, weight = locate(self.l, l, "l")
        if weight < GRID_TOLERANCE:
            return self.at(l=float(self.l[lower]), vds=vds, vbs=vbs, id_w=id_w)
        if weight > 1 - GRID_TOLERANCE:
            return self.at(l=float(self.l[lower + 1]), vds=vds, vbs=vbs, id_w=id_w)
        short, long = (self.at(l=float(self.l[index]), vds=vds, vbs=vbs, id_w=id_w)
                       for index in (lower, lower + 1))
        return {name: (1 - weight) * short[name] + weight * long[name] for name in short}

    def solve_current(self, current, target):
        if target <= 0:
            raise GmidError("id_w must be positive")
        for lower in range(self.vgs.size - 1):
            low, high = current[lower], current[lower + 1]
            if low > 0 and high > low and low <= target <= high:
                return lower, math.log(target / low) / math.log(high / low)
        raise GmidError(f"id_w = {target / self.w:g} A/um is outside the table "
                        f"({max(current[0], 0) / self.w:g} to {current[-1] / self.w:g})")

    def solve_gmid(self, gm, current, target):
        """Find gm/ID on the falling side of its peak, so in moderate to strong inversion."""
        valid = (current > 0) & (gm > 0)
        if valid.sum() < 2:
            raise GmidError("no drain current at this bias, gm/ID is undefined")
        ratio = np.where(valid, gm / np.where(valid, current, 1.0), -np.inf)
        peak = int(np.argmax(ratio))
        for lower in range(peak, self.vgs.size - 1):
            low, high = ratio[lower], ratio[lower + 1]
            if not (valid[lower] and valid[lower + 1]):
                continue
            if high <= target <= low:
                if low == high:
                    return lower, 0.0
                # gm and ID are both geometric across a step, so log(gm/ID) is linear in the weight
                return lower, math.log(target / low) / math.log(high / low)
        raise GmidError(f"gm/ID = {target:g} /V is outside the table "
                        f"({ratio[-1]:g} to {ratio[peak]:g} at this bias)")


# Range check

@dataclass(frozen=True)
class GmidRange:
    low: float
    high: float
    value: float
    inside: bool


def box_points(axis, centre, span):
    """The centre, the two ends of centre +- span clipped to the axis, and every row between them."""
    low = max(centre - span, float(axis[0]))
    high = min(centre + span, float(axis[-1]))
    rows = [float(value) for value in axis if low < value < high]
    return sorted({low, centre, high, *rows})


def gmid_within_table(folder, corner, device, l, vds, vbs, id_w, gmid, vds_span=0.05, vbs_span=0.05,
                      tolerance=0.05):
    """Whether a measured gm/ID lies within the range that the table gives at its current density.

    The range is the lowest to the highest gm/ID that the table of device at corner gives at
    current density id_w (A/um) and length l (um) over the box vds +- vds_span and vbs +- vbs_span
    (V), clipped to the table's axes. The box's ends, its centre and every VDS and VBS row inside
    it are evaluated, and a length between two table rows is interpolated (Table.at_density). The
    lowest value is then multiplied by 1 - tolerance and the highest by 1 + tolerance. The default
    of 5 % covers a finger width that differs a little from the table's (M3's 6 um fingers on the
    5 um table move gm/ID by less than 1 % at tt). A length or width in another bin of the kit's
    model needs a table of its own: M1's 0.165 um is a row of the nfet table, and its 12 um fingers
    have a table of their own.

    Raises GmidError when the table is missing, when l, vds, vbs or id_w lies outside the table's
    axes at any point of the box, or when gmid is not a positive number, so an undecided case never
    passes. Returns GmidRange(low, high, value, inside).
    """
    try:
        value = float(gmid)
    except (TypeError, ValueError) as exc:
        raise GmidError(f"measured gm/ID must be a number, got {gmid!r}") from exc
    if not (math.isfinite(value) and value > 0):
        raise GmidError(f"measured gm/ID must be positive and finite, got {gmid!r}")
    if min(vds_span, vbs_span, tolerance) < 0:
        raise GmidError("spans and tolerance must not be negative")
    table = Table.load(Path(folder) / table_name(device, corner))
    if table.device != device or table.corner != corner:
        raise GmidError(f"{table.path} holds {table.device} at {table.corner}, not {device} at {corner}")

    # the bias itself must lie on the axes, because the box is clipped to them
    locate(table.vds, vds, "vds")
    locate(table.vbs, vbs, "vbs")

    values = [table.at_density(l, drain, body, id_w)["gm_id"]
              for drain in box_points(table.vds, vds, vds_span)
              for body in box_points(table.vbs, vbs, vbs_span)]
    low = min(values) * (1 - tolerance)
    high = max(values) * (1 + tolerance)
    return GmidRange(low, high, value, low <= value <= high)


# Command line

def command_build(args):
    devices = args.device or list(SWEEPS)
    corners = args.corner or list(CORNERS)
    if args.w is not None and len(devices) != 1:
        raise GmidError("--w needs exactly one --device")
    for path in build_all(args.out, devices, corners, args.jobs, args.w):
        print(path)


def command_lookup(args):
    table = Table.load(Path(args.dir) / table_name(args.device, args.corner))
    result = table.at(l=args.l, vds=args.vds, vbs=args.vbs, vgs=args.vgs, gmid=args.gmid, id_w=args.id_w)
    print(f"device = {table.device}")
    print(f"corner = {table.corner}")
    print(f"w = {table.w:g}")
    print(f"l = {args.l:g}")
    print(f"vds = {args.vds:g}")
    print(f"vbs = {args.vbs:g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m rfmeas.gmid",
                                  description="gm/ID tables of the SKY130 1.8 V MOSFETs")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="sweep the devices and write their tables")
    build.add_argument("--out", default="build/gmid")
    build.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    build.add_argument("--device", action="append", choices=list(SWEEPS))
    build.add_argument("--corner", action="append", choices=list(CORNERS))
    build.add_argument("--w", type=float, help="finger width in um for a single --device")
    build.set_defaults(run=command_build)

    lookup = commands.add_parser("lookup", help="operating point from a table",
                                 epilog="Lengths and widths are in um, id_w in A/um, everything "
                                        "else in SI units. Pfet voltages and currents are magnitudes.")
    lookup.add_argument("device", choices=list(SWEEPS))
    lookup.add_argument("corner", choices=list(CORNERS))
    lookup.add_argument("--l", type=float, required=True, help="um")
    lookup.add_argument("--vds", type=float, required=True, help="V, magnitude for the pfet")
    lookup.add_argument("--vbs", type=float, default=0.0, help="V, positive is forward bias")
    given = lookup.add_mutually_exclusive_group(required=True)
    given.add_argument("--vgs", type=float)
    given.add_argument("--gmid", type=float, help="1/V")
    given.add_argument("--id-w", type=float, help="A/um")
    lookup.add_argument("--dir", default="build/gmid")
    lookup.set_defaults(run=command_lookup)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except GmidError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
