"""gm/ID and fT of nfet_01v8 against current density from the gm/ID tables, RF devices marked.

Writes doc/gmid_m1.png and doc/gmid_cs.png, which are committed; this script is their generator
(`make gmid-plots`). It also prints the operating points that doc/design_notes.rst quotes.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rfmeas.gmid import GmidError, Table, table_name

DEVICE = "nfet_01v8"
CORNER = "tt_1v0_27c"
BODY_BIASES = (0.0, 0.15, 0.30)
COLOURS = ("tab:blue", "tab:orange", "tab:green")
DENSITY_RANGE = (0.1, 100.0)
STEPS = (1.0, 3.0, 10.0, 25.0)


@dataclass(frozen=True)
class Bias:
    mode: str
    current: float
    vds: float
    vbs: float


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    w: float
    l: float
    table_width: float
    biases: tuple


@dataclass(frozen=True)
class Figure:
    filename: str
    title: str
    vds: float
    length: float
    table_width: float
    devices: tuple


# Currents are the tt figures of the cell comments. The drain and body voltages are those of an
# ngspice .op of the lna schematic at tt_1v0_27c, mode high and low. M1's body sits below vpw by
# the drop across Ls. M1 is read from the 12 um finger table because its fingers sit in another
# width bin of the kit's model than the 5 and 6 um fingers of M2 and M3.
DEVICES = (
    Device("M1", "cg_stage", 240.0, 0.165, 12.0, (Bias("high gain", 2.6e-3, 0.612, 0.162),
                                                  Bias("low power", 2.2e-3, 0.656, 0.173))),
    Device("M2", "cs_stage2", 200.0, 0.18, 5.0, (Bias("high gain", 1.65e-3, 0.318, 0.258),
                                                 Bias("low power", 0.8e-3, 0.359, 0.258))),
    Device("M3", "cs_stage3", 240.0, 0.18, 5.0, (Bias("high gain", 3.5e-3, 0.276, 0.257),
                                                 Bias("low power", 1.4e-3, 0.350, 0.258))),
)

FIGURES = (
    Figure("gmid_m1.png", "M1 (common gate)", 0.625, 0.165, 12.0, ("M1",)),
    Figure("gmid_cs.png", "M2 and M3 (common source)", 0.30, 0.18, 5.0, ("M2", "M3")),
)


def operating_points(tables):
    rows = []
    for device in DEVICES:
        table = tables[device.table_width]
        for bias in device.biases:
            density = bias.current / device.w
            point = table.at_density(device.l, bias.vds, bias.vbs, density)
            unbiased = table.at_density(device.l, bias.vds, 0.0, density)
            rows.append((device, bias, point, unbiased))
    return rows


def print_points(rows, tables):
    for table in tables.values():
        print(f"{table.device} at {table.corner}, {table.w:g} um fingers ({table.path})")
    header = ("device", "mode", "table W um", "L um", "ID/W uA/um", "VDS V", "VBS V", "VGS V",
              "gm/ID 1/V", "fT GHz", "gm mS", "gmb mS", "VGS0 V", "gm/ID0 1/V", "fT0 GHz")
    print(" | ".join(header))
    for device, bias, point, unbiased in rows:
        gm = point["gm_id"] * bias.current
        fields = (device.name, bias.mode, f"{device.table_width:g}", f"{device.l:g}",
                  f"{point['id_w'] * 1e6:.2f}", f"{bias.vds:.3f}", f"{bias.vbs:.3f}",
                  f"{point['vgs']:.3f}", f"{point['gm_id']:.2f}", f"{point['ft'] / 1e9:.1f}",
                  f"{gm * 1e3:.1f}", f"{gm * point['gmb_gm'] * 1e3:.1f}",
                  f"{unbiased['vgs']:.3f}", f"{unbiased['gm_id']:.2f}", f"{unbiased['ft'] / 1e9:.1f}")
        print(" | ".join(fields))


def print_steps(tables):
    print("ID/W steps at each device's high-gain VDS and VBS")
    print(" | ".join(("device", "ID/W uA/um", "VGS V", "gm/ID 1/V", "fT GHz")))
    for device in DEVICES:
        table = tables[device.table_width]
        bias = device.biases[0]
        for density in STEPS:
            point = table.at_density(device.l, bias.vds, bias.vbs, density * 1e-6)
            print(f"{device.name} | {density:g} | {point['vgs']:.3f} | {point['gm_id']:.2f} | "
                  f"{point['ft'] / 1e9:.1f}")


def draw(table, figure_spec, rows, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.6), dpi=110)

    # table curves
    for vbs, colour in zip(BODY_BIASES, COLOURS):
        curves = table.curves(figure_spec.length, figure_spec.vds, vbs)
        density = curves["id"] / table.w * 1e6
        usable = ((curves["gm"] > 0) & (curves["cgg"] > 0) & (density >= DENSITY_RANGE[0])
                  & (density <= DENSITY_RANGE[1]))
        gm_id = curves["gm"][usable] / curves["id"][usable]
        ft = curves["gm"][usable] / (2 * math.pi * curves["cgg"][usable]) / 1e9
        left.plot(density[usable], gm_id, color=colour, linewidth=1, label=f"VBS {vbs:.2f} V")
        right.plot(density[usable], ft, color=colour, linewidth=1)

    # operating points
    for device, bias, point, _ in rows:
        if device.name not in figure_spec.devices:
            continue
        high = bias.mode == "high gain"
        tag = f"{device.name} {'HG' if high else 'LP'}"
        x = point["id_w"] * 1e6
        for axis, y in ((left, point["gm_id"]), (right, point["ft"] / 1e9)):
            axis.plot(x, y, "o" if high else "s", color="black", markerfacecolor="white", markersize=5)
            axis.annotate(tag, (x, y), xytext=(5, -9) if high else (-30, -3), textcoords="offset points",
                          fontsize=7)
    right.axhline(2.5, color="0.4", linestyle=":", linewidth=1)
    right.annotate("band edge 2.5 GHz", (0.12, 2.5), xytext=(0, 3), textcoords="offset points", fontsize=6)

    for axis, label in ((left, "gm/ID (1/V)"), (right, "fT = gm / (2 pi cgg) (GHz)")):
        axis.set_xscale("log")
        axis.set_xlim(*DENSITY_RANGE)
        axis.set_xlabel("ID/W (uA/um)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, loc="lower left")
    figure.suptitle(f"{figure_spec.title}: {table.device}, {table.w:g} um fingers, "
                    f"L {figure_spec.length:g} um, {table.corner}, VDS {figure_spec.vds:g} V", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / figure_spec.filename)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default="build/gmid", help="5 um finger tables, for M2 and M3")
    parser.add_argument("--dir-m1", default="build/gmid/w12", help="12 um finger tables, for M1")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)

    try:
        tables = {}
        for width, folder in ((12.0, args.dir_m1), (5.0, args.dir)):
            table = Table.load(Path(folder) / table_name(DEVICE, CORNER))
            if abs(table.w - width) > 1e-6:
                raise GmidError(f"{table.path} has {table.w:g} um fingers, expected {width:g} um")
            tables[width] = table

        rows = operating_points(tables)
        print_points(rows, tables)
        print_steps(tables)

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for figure_spec in FIGURES:
            draw(tables[figure_spec.table_width], figure_spec, rows, out)
    except GmidError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
