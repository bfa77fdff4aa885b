"""Hand-placed layout of the LNA core's blocks, written to build/gds/lna_core.gds."""
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from devices import (Segment, Trunks, cap_mim, extend_buses, isolated_wells, label, mos_array,  # noqa: E402
                     mos_row, rect, res_high_po, stack_rows, tap_ring, via_stack)

# pfet legs of the bias bank: drain, gate, 5 um fingers
LEGS = {
    "xmref": ("sense", "pgate", 120),
    "xmi1": ("i1", "pgate", 137),
    "xmi1_mode": ("i1", "pgate_mode", 130),
    "xmi2": ("i2", "pgate", 73),
    "xmi2_mode": ("i2", "pgate_mode", 71),
    "xmi3": ("i3", "pgate", 111),
    "xmi3_mode": ("i3", "pgate_mode", 133),
    "xmi_bb": ("i_bb", "pgate", 68),
    "xmload": ("pgate", "pgate", 48),
}


def bias_bank():
    cell = gdstk.Cell("bias_bank")
    trunks = Trunks(cell, ["ibias", "mode", "mode_b", "pgate", "pgate_mode", "sense",
                           "i1", "i2", "i3", "i_bb", "comp"])
    left = trunks.right + 1.0
    x = left + 1.4

    # reference loop and mode nfets, in the substrate
    nfets = [
        mos_row("bank_reference", "n", [
            Segment(10, 4, ["ibias", "vss", "sense", "vss", "sense"], ["sense"] * 4),
            Segment(10, 0.5, ["vss", "pgate"] * 3 + ["vss"], ["ibias"] * 6),
        ], bottom=["ibias", "sense", "pgate"], top=["sense", "ibias"], rail="vss"),
        mos_row("bank_switch_n", "n", [
            Segment(5, 0.15, ["pgate_mode", "pgate"] * 2 + ["pgate_mode"], ["mode"] * 4),
            Segment(0.5, 0.15, ["vss", "mode_b"], ["mode"]),
        ], bottom=["pgate", "pgate_mode", "mode_b"], top=["mode"], rail="vss"),
    ]
    n_right = x + max(row.width for row in nfets) + 1.4
    *n_rows, n_top = stack_rows(cell, nfets, "p", x, 0.0, left, n_right)
    for row, y in zip(nfets, n_rows):
        extend_buses(cell, row, x, y, trunks)
    label(cell, "vss", "met1", left + 0.2, 2.0)

    # Matched legs, interdigitated in pairs of fingers around a drain, then the mode pfets and
    # the start-up clamp, in one n-well. i1 has an odd finger count in all, so one xmi1 finger
    # ends a middle row on a drain strip of its own.
    pfets = mos_array("bank_legs", "p", 5, 0.18, "vdd", LEGS, rows=6,
                      bottom=["sense", "i1", "i2", "i3", "i_bb", "pgate"], top=["pgate", "pgate_mode"],
                      rail="vdd")
    pfets.append(mos_row("bank_switch_p", "p", [
        Segment(1, 0.15, ["vdd", "mode_b"], ["mode"]),
        Segment(4, 0.15, ["vdd", "pgate_mode"], ["mode"]),
        Segment(5, 0.15, ["pgate", "pgate_mode"] * 4 + ["pgate"], ["mode_b"] * 8),
        Segment(2, 0.5, ["vdd", "ibias"], ["vdd"]),
    ], bottom=["mode_b", "pgate_mode", "pgate", "ibias"], top=["mode", "mode_b"], rail="vdd"))
    right = x + max(row.width for row in pfets) + 1.4
    p_bottom = n_top + 2.0
    *p_rows, p_top = stack_rows(cell, pfets, "n", x, p_bottom, left, right)
    for row, y in zip(pfets, p_rows):
        extend_buses(cell, row, x, y, trunks)
    label(cell, "vdd", "met1", left + 0.2, p_bottom + 2.0)

    # The compensation resistor lies across the empty end of the mode row, on the line that
    # carries comp in met4 from its trunk to the MIM cap's top plate.
    line = n_rows[1] + sum(nfets[1].diffusion) / 2
    resistor, pads = res_high_po("bank_rzero", 0.35, 4.0)
    res_x = x + nfets[1].width + 3.5
    cell.add(gdstk.Reference(resistor, (res_x, line), rotation=-math.pi / 2))
    trunks.join("ibias", res_x + pads[0][1], line, via1=True)
    comp_x = res_x + pads[1][1]
    via_stack(cell, comp_x - 0.6, line - 0.25, comp_x + 0.6, line + 0.25, "met1", "met4")

    capm_x, capm_y, side = n_right + 2.0, 0.2, 25.0
    cell.add(gdstk.Reference(cap_mim("bank_ccomp", side, side), (capm_x, capm_y)))
    rect(cell, "met4", trunks.x["comp"] - 0.25, line - 0.25, capm_x + 1.0, line + 0.25)
    rect(cell, "via3", trunks.x["comp"] - 0.1, line - 0.1, trunks.x["comp"] + 0.1, line + 0.1)

    # The bottom plate's met3 reaches over the ring as one rectangle, since a notch in it
    # would come within 1.34 um of the capm (capm.11).
    rect(cell, "met3", n_right - 0.4, capm_y - 0.2, capm_x + side + 0.2, capm_y + side + 0.2)
    via_stack(cell, n_right - 0.4, 1.0, n_right, n_top - 1.0, "met1", "met3")

    trunks.draw(ports=["ibias", "mode", "i1", "i2", "i3", "i_bb"])
    return cell


def bbgen():
    cell = gdstk.Cell("bbgen")
    trunks = Trunks(cell, ["ib", "vpw", "pw", "clamp", "vss"])
    left = trunks.right + 1.0

    # The replica's body is pw and the clamp's is clamp, the far end of xrclamp, so each gets an
    # isolated p-well of its own.
    replica = mos_row("bbgen_replica", "n", [
        Segment(5, 0.18, ["vss", "ib", "vss", "ib", "vss"], ["ib"] * 4),
    ], bottom=["ib", "vss"], top=["ib"], rail="pw")
    clamp = mos_row("bbgen_clamp", "n", [
        Segment(5, 0.18, ["vss"] * 49, ["vss"] * 48),
    ], bottom=["vss"], top=["vss"], rail="clamp")

    # Divider string and clamp resistor stay on the substrate, since Magic ties a res_high_po's
    # third terminal to the well under it and the schematic has vss there.
    string = ["ib", "upper1", "upper2", "upper3", "vpw", "lower1", "lower2", "vss"]
    long_resistor, pads = res_high_po("bbgen_rdiv", 0.69, 8.8)
    short_resistor, short_pads = res_high_po("bbgen_rclamp", 0.69, 2.0)
    res_x, res_y = [left + 3.0 + 2.2 * k for k in range(len(string))], 4.0
    bottom_y, top_y = res_y + pads[0][1], res_y + pads[1][1]
    for k in range(len(string) - 1):
        cell.add(gdstk.Reference(long_resistor, (res_x[k], res_y)))
        if k < len(string) - 2:
            y = top_y if k % 2 == 0 else bottom_y
            rect(cell, "met1", res_x[k], y - 0.4, res_x[k + 1], y + 0.4)
    cell.add(gdstk.Reference(short_resistor, (res_x[-1], res_y)))
    trunks.join("ib", res_x[0], bottom_y - 0.5, via1=True)
    trunks.join("vpw", res_x[4], bottom_y + 0.5, via1=True)
    trunks.join("vpw", res_x[-1], bottom_y + 0.5, via1=True)
    trunks.join("vss", res_x[6], top_y, via1=True)
    trunks.join("clamp", res_x[-1], res_y + short_pads[1][1], via1=True)

    # both p-wells over one deep n-well
    ((x_a, (row_a,)), (x_b, (row_b,))), (well_left, well_bottom, well_right, well_top) = \
        isolated_wells(cell, [[replica], [clamp]], left + 1.5, res_y + 8.8 + 3.8)
    outer_right, outer_top = well_right + 1.5, well_top + 1.5
    label(cell, "vdd", "met1", well_left + 0.8, well_bottom + 3.0)

    # The clamp's buses are all vss, so they leave to the right onto the substrate ring, and its
    # well tap crosses the replica's diffusion band, where no met2 runs.
    extend_buses(cell, replica, x_a, row_a, trunks)
    for height in (h for heights in clamp.buses.values() for h in heights):
        y = row_b + height
        rect(cell, "met2", x_b + clamp.width, y - 0.15, outer_right, y + 0.15)
        rect(cell, "via1", outer_right - 0.275, y - 0.075, outer_right - 0.125, y + 0.075)
    middle = row_a + sum(replica.diffusion) / 2
    trunks.join("pw", x_a - 1.2, middle - 1.0, via1=True)
    trunks.join("clamp", x_b - 1.2, middle + 1.0, via1=True)

    # substrate tap ring to vss around all of it
    tap_ring(cell, "p", left, 0, outer_right, outer_top)
    trunks.join("vss", left + 0.2, 1.0, via1=True)
    label(cell, "vss", "met1", left + 0.2, outer_top / 2)

    trunks.draw(ports=["ib", "vpw", "pw"])
    return cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lna_core")
    for block in (bias_bank(), bbgen()):
        library.add(block, *block.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    main()
