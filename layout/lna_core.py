"""Hand-placed layout of the LNA core, sized from the netlists in cells/, written to build/gds/."""
import math
import pathlib
import sys
from dataclasses import dataclass

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from devices import (Segment, Trunks, cap_mim, cascode_row, cuts, extend_buses,  # noqa: E402
                     isolated_wells, label, mos_array, mos_row, rect, res_high_po, stack_rows,
                     tap_ring, dot, via, via_stack, wire)

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


# device sizes, read from the netlists

@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    block: str

    def __getitem__(self, key):
        return float(self.params[key])

    @property
    def finger(self):
        return self["W"] / self["nf"]

    @property
    def fingers(self):
        return int(self["nf"])


def read_netlists(folder):
    """{subcircuit: {instance: Device}} and {subcircuit: ports} from every deck in the folder."""
    found, ports, devices, block = {}, {}, None, None
    for path in sorted(folder.glob("*.spice")):
        text = path.read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                block, devices = words[1], found.setdefault(words[1], {})
                ports[block] = [word for word in words[2:] if "=" not in word]
            elif words[0].lower() == ".ends":
                devices = None
            elif devices is not None:
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                devices[words[0]] = Device(words[0], nets[:-1], nets[-1], params, block)
    return found, ports


NETLISTS, PORTS = read_netlists(CELLS)


class Netlist:
    """One subcircuit's devices, noting which of them the layout has drawn."""

    def __init__(self, cell):
        self.cell, self.devices, self.ports, self.drawn = cell, NETLISTS[cell], PORTS[cell], set()

    def __getitem__(self, name):
        if name not in self.devices:
            sys.exit(f"layout: {self.cell} draws {name}, which cells/ does not have")
        self.drawn.add(name)
        return self.devices[name]

    def check(self):
        missing = [name for name in self.devices if name not in self.drawn]
        if missing:
            sys.exit(f"layout: {self.cell} in cells/ has {', '.join(missing)}, "
                     "which the layout does not draw")


def segment(*parts):
    """One diffusion of devices side by side, each part (device, net of its first strip)."""
    strips, gates, lengths, lvt = [], [], [], []
    for device, first in parts:
        drain, gate, source = device.nets[:3]
        run = [(first, source if first == drain else drain)[k % 2] for k in range(device.fingers + 1)]
        if strips and strips[-1] != run[0]:
            sys.exit(f"layout: {device.name} does not start on {strips[-1]}")
        if device.finger != parts[0][0].finger:
            sys.exit(f"layout: {device.name} has fingers unlike {parts[0][0].name}'s")
        strips += run[1:] if strips else run
        lvt += [len(gates) + k for k in range(device.fingers)] if device.model.endswith("_lvt") else []
        gates += [gate] * device.fingers
        lengths += [device["L"]] * device.fingers
    return Segment(parts[0][0].finger, lengths, strips, gates, tuple(lvt))


def resistor(device):
    return res_high_po(f"{device.block}_{device.name}", device["w"], device["l"])


def capacitor(device):
    return cap_mim(f"{device.block}_{device.name}", device["w"], device["l"])


def bias_bank():
    netlist = Netlist("bias_bank")
    cell = gdstk.Cell("bias_bank")
    trunks = Trunks(cell, ["ibias", "mode", "mode_b", "pgate", "pgate_mode", "sense",
                           "i1", "i2", "i3", "i_bb", "comp"])
    left = trunks.right + 1.0
    x = left + 1.4

    # reference loop and mode nfets, in the substrate
    nfets = [
        mos_row("bank_reference", "n", [
            segment((netlist["xmcompare"], "ibias"), (netlist["xmsense"], "vss")),
            segment((netlist["xmgain"], "vss")),
        ], bottom=["ibias", "sense", "pgate"], top=["sense", "ibias"], rail="vss"),
        mos_row("bank_switch_n", "n", [
            segment((netlist["xswitchn"], "pgate_mode")),
            segment((netlist["xmoden"], "vss")),
        ], bottom=["pgate", "pgate_mode", "mode_b"], top=["mode"], rail="vss"),
    ]
    n_right = x + max(row.width for row in nfets) + 1.4
    *n_rows, n_top = stack_rows(cell, nfets, "p", x, 0.0, left, n_right)
    for row, y in zip(nfets, n_rows):
        extend_buses(cell, row, x, y, trunks)
    label(cell, "vss", "met1", left + 0.2, 2.0)

    # Matched legs, interdigitated in pairs of fingers around a drain, then the mode pfets and
    # the start-up clamp, in one n-well.
    legs = [netlist[name] for name in ("xmref", "xmi1", "xmi2", "xmi2_mode", "xmi3", "xmi3_mode",
                                       "xmi_bb", "xmload")]
    pfets = mos_array("bank_legs", "p", legs[0].finger, legs[0]["L"], "vdd",
                      {leg.name: (leg.nets[0], leg.nets[1], leg.fingers) for leg in legs}, rows=6,
                      bottom=["sense", "i1", "i2", "i3", "i_bb", "pgate"], top=["pgate", "pgate_mode"],
                      rail="vdd")
    pfets.append(mos_row("bank_switch_p", "p", [
        segment((netlist["xmodep"], "vdd")),
        segment((netlist["xmode_off"], "vdd")),
        segment((netlist["xswitchp"], "pgate")),
        segment((netlist["xmclamp"], "vdd")),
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
    zero, pads = resistor(netlist["xrzero"])
    res_x = x + nfets[1].width + 3.5
    cell.add(gdstk.Reference(zero, (res_x, line), rotation=-math.pi / 2))
    trunks.join("ibias", res_x + pads[0][1], line, via1=True)
    comp_x = res_x + pads[1][1]
    via_stack(cell, comp_x - 0.6, line - 0.25, comp_x + 0.6, line + 0.25, "met1", "met4")

    ccomp = netlist["xccomp"]
    capm_x, capm_y = n_right + 2.0, 0.2
    cell.add(gdstk.Reference(capacitor(ccomp), (capm_x, capm_y)))
    rect(cell, "met4", trunks.x["comp"] - 0.25, line - 0.25, capm_x + 1.0, line + 0.25)
    rect(cell, "via3", trunks.x["comp"] - 0.1, line - 0.1, trunks.x["comp"] + 0.1, line + 0.1)

    # The bottom plate's met3 reaches over the ring as one rectangle, since a notch in it
    # would come within 1.34 um of the capm (capm.11).
    rect(cell, "met3", n_right - 0.4, capm_y - 0.2, capm_x + ccomp["w"] + 0.2, capm_y + ccomp["l"] + 0.2)
    via_stack(cell, n_right - 0.4, 1.0, n_right, n_top - 1.0, "met1", "met3")

    trunks.high = p_top + 1.0
    trunks.draw(ports=["ibias", "mode", "i1", "i2", "i3", "i_bb"])
    netlist.check()
    return cell, {"trunks": trunks.x, "bottom": trunks.low - 1.0, "top": trunks.high + 1.0,
                  "vdd": (right - 0.2, p_rows[0] + pfets[0].height / 2)}


def bbgen():
    netlist = Netlist("bbgen")
    cell = gdstk.Cell("bbgen")
    trunks = Trunks(cell, ["ib", "vpw", "pw", "clamp", "vss"])
    left = trunks.right + 1.0

    # The replica's body is pw and the clamp's is clamp, the far end of xrclamp, so each gets an
    # isolated p-well of its own.
    replica = mos_row("bbgen_replica", "n", [segment((netlist["xmreplica"], "vss"))],
                      bottom=["ib", "vss"], top=["ib"], rail="pw")
    clamp = mos_row("bbgen_clamp", "n", [segment((netlist["xmclamp"], "vss"))],
                    bottom=["vss"], top=["vss"], rail="clamp")

    # Divider string and clamp resistor stay on the substrate, since Magic ties a res_high_po's
    # third terminal to the well under it and the schematic has vss there. The string zigzags
    # from ib at the first bottom pad to vss at the seventh top pad.
    string = [netlist[name] for name in ("xrupper1", "xrupper2", "xrupper3", "xrupper4",
                                         "xrlower1", "xrlower2", "xrlower3", "xrclamp")]
    res_x, res_y, ends = left + 3.0, 4.0, []
    for device in string:
        body, pads = resistor(device)
        cell.add(gdstk.Reference(body, (res_x, res_y)))
        ends.append([(res_x, res_y + pad[1]) for pad in pads])
        res_x += device["w"] + 1.51
    for k in range(len(string) - 2):
        (x0, y0), (x1, y1) = ends[k][1 - k % 2], ends[k + 1][1 - k % 2]
        rect(cell, "met1", x0, y0 - 0.4, x1, y0 + 0.4)
        rect(cell, "met1", x1 - 0.3, min(y0, y1) - 0.4, x1 + 0.3, max(y0, y1) + 0.4)
    trunks.join("ib", ends[0][0][0], ends[0][0][1] - 0.5, via1=True)
    trunks.join("vpw", ends[4][0][0], ends[4][0][1] + 0.5, via1=True)
    trunks.join("vss", ends[6][1][0], ends[6][1][1], via1=True)
    trunks.join("pw", ends[7][0][0], ends[7][0][1], via1=True)
    trunks.join("clamp", ends[7][1][0], ends[7][1][1], via1=True)

    # both p-wells over one deep n-well
    top = max(end[1][1] for end in ends) + 4.8
    ((x_a, (row_a,)), (x_b, (row_b,))), (well_left, well_bottom, well_right, well_top) = \
        isolated_wells(cell, [[replica], [clamp]], left + 1.5, top)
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
    netlist.check()
    return cell, {"trunks": trunks.x, "bottom": trunks.low - 1.0, "top": trunks.high + 1.0,
                  "vdd": (well_right - 0.8, well_bottom + 3.0)}


def stage(netlist, rows, caps, resistors, trunk_nets, exits, straps=()):
    """A gain stage: its rows in an isolated p-well above its MIM caps, with trunks and resistors
    beside the well.

    The caps share one bottom plate, the stage's ground. The buses of exits leave the cell at the
    left, and those in straps get met3 over their met2; trunks run up to the top edge. Returns the
    cell and its anchors: the exits' ends (x, y, width), the trunks' x, their end and the plate.
    """
    cell = gdstk.Cell(netlist.cell)
    devices = [netlist[name] for name in caps]
    top = max(device["l"] for device in devices)
    ((x_rows, heights),), box = isolated_wells(cell, [rows], 0.0, top + 1.2)
    trunks = Trunks(cell, trunk_nets, x=box[2] + 0.6)
    for row, y in zip(rows, heights):
        for net, levels in row.buses.items():
            for level in levels if net in trunk_nets else ():
                trunks.join(net, x_rows + row.width - 0.1, y + level)
    middle = heights[0] + sum(rows[0].diffusion) / 2
    trunks.join("well", x_rows + rows[0].width + 1.2, middle - 0.5, via1=True)
    trunks.join("vdd", box[2] - 0.8, middle + 0.5, via1=True)

    # Each cap's top plate climbs in met4 to a line of its own, which runs to its trunk.
    x = 0.0
    for k, device in enumerate(devices):
        cell.add(gdstk.Reference(capacitor(device), (x, 0)))
        trunk = trunks.x[device.nets[0]]
        tab = min(max(trunk, x + 0.45), x + device["w"] - 0.45)
        y = top + 2.5 + 0.9 * k
        rect(cell, "met4", tab - 0.25, device["l"] - 1.0, tab + 0.25, y + 0.25)
        trunks.lift(device.nets[0], tab, y)
        x += device["w"] + 1.0
    rect(cell, "met3", -3.0, -0.2, x - 0.8, top + 1.0)
    label(cell, devices[0].nets[1], "met3", 0.5, top + 0.6)

    # Resistors stand right of the trunks, joined in met4 at heights of their own, clear of the
    # met2 joins of the buses.
    res_x, res_y = trunks.right + 2.0, top + 2.5 + 0.9 * len(devices) + 2.0
    for k, name in enumerate(resistors):
        device = netlist[name]
        body, pads = resistor(device)
        cell.add(gdstk.Reference(body, (res_x, res_y)))
        for net, (_, pad_y) in zip(device.nets, pads):
            y = res_y + pad_y + 0.8 * (k - 1)
            via_stack(cell, res_x - 0.25, y - 0.25, res_x + 0.25, y + 0.25, "met1", "met4")
            trunks.lift(net, res_x, y)
        res_x += max(device["w"] + 0.58, 1.27) + 0.9

    # A substrate tap for sub, which the core's own taps tie to vss.
    high = cell.bounding_box()[1][1]
    tap_ring(cell, "p", res_x, res_y - 2.0, res_x + 2.0, res_y)
    label(cell, "sub", "met1", res_x + 1.0, res_y - 1.8)
    trunks.high = high + 1.0
    trunks.draw(ports=[net for net in trunk_nets if net in netlist.ports])

    ends = {}
    for net in exits:
        width = rows[0].bus_width[net]
        y = heights[0] + rows[0].buses[net][0]
        rect(cell, "met2", -4.0, y - width / 2, x_rows, y + width / 2)
        ends[net] = (-4.0, y, width)
        if net in straps:
            rect(cell, "met3", -4.0, y - width / 2, x_rows + rows[0].width, y + width / 2)
            cuts(cell, "via2", -3.8, y - width / 2 + 0.1, x_rows + rows[0].width - 0.2,
                 y + width / 2 - 0.1, 0.2, 0.2)
    netlist.check()
    return cell, {"exits": ends, "trunks": trunks.x, "top": trunks.high + 1.0,
                  "plate": (-3.0, -0.2, x - 0.8, top + 1.0)}


def cg_stage():
    netlist = Netlist("cg_stage")
    m1, mr = netlist["xm1"], netlist["xmr"]
    devices = {device.name: (device.nets[0], device.nets[1], device.fingers) for device in (m1, mr)}
    rows = mos_array("cg_m1", "n", m1.finger, m1["L"], "s", devices, rows=1,
                     bottom=["s", "ib", "d"], top=["g", "ib", "s"], rail="well",
                     wide={"s": 3.0, "d": 1.5})
    cell, anchors = stage(netlist, rows, ["xcb", "xcw"], ["xrb", "xrw"],
                          ["s", "g", "well", "ib", "pw", "vdd"], ["d", "s"], straps=["s"])
    for net, (x, y, width) in anchors["exits"].items():
        label(cell, net, "met2", x + 0.5, y)
    return cell, anchors


def cs_stage(name):
    netlist = Netlist(name)
    m1, m1c, mr, mrc = (netlist[name] for name in ("xm1", "xm1c", "xmr", "xmrc"))
    units = []
    for bottom, cascode in ((m1, m1c), (mr, mrc)):
        if bottom.fingers != cascode.fingers or bottom.fingers % 2 or bottom.finger != m1.finger \
                or cascode.finger != m1.finger:
            sys.exit(f"layout: {name} draws {bottom.name} and {cascode.name} as pairs of equal fingers")
        unit = (bottom.nets[1], bottom.nets[0], cascode.nets[1], cascode.nets[0],
                (bottom["L"], cascode["L"]))
        units.append([unit] * (bottom.fingers // 2))

    # the replica's units in the middle of the row
    rf, replica = units
    units = rf[:len(rf) // 2] + replica + rf[len(rf) // 2:]
    row = cascode_row(f"{name}_row", m1.finger, "vss", units,
                      bottom=["d", "x", "xr", "ib", "vss"], top=["g", "vc", "ib", "vss"], rail="well",
                      wide={"d": 2.0, "vss": 2.0})
    cell, anchors = stage(netlist, [row], ["xcb", "xcc", "xcw"], ["xrb", "xrc", "xrw"],
                          ["vss", "g", "ib", "vc", "well", "pw", "vdd"], ["d", "vss"], straps=["d"])

    # sources down onto the caps' bottom plate, through its rim left of the caps
    ends = anchors["exits"]
    _, y, width = ends["vss"]
    rim = max(netlist[name]["l"] for name in ("xcb", "xcc", "xcw"))
    rect(cell, "met2", -2.8, rim - 3.0, -0.4, y + width / 2)
    cuts(cell, "via2", -2.7, rim - 2.9, -0.5, rim + 0.9, 0.2, 0.2)
    label(cell, "d", "met2", ends["d"][0] + 0.5, ends["d"][1])
    return cell, anchors


def place(top, cell, x, y, mirror=False, flip=False):
    """Place the cell with its bounding box's lower left corner at (x, y), mirrored left to right
    or flipped upside down if asked. Returns the map from the cell's points to top's."""
    (x0, y0), (x1, y1) = cell.bounding_box()

    def at(px, py):
        return (x + (x1 - px if mirror else px - x0), y + (y1 - py if flip else py - y0))

    rotation = math.pi if mirror else 0.0
    top.add(gdstk.Reference(cell, at(0, 0), rotation=rotation, x_reflection=mirror != flip))
    return at


def lna_core():
    netlist = Netlist("lna_core")
    cell = gdstk.Cell("lna_core")
    blocks = {"bias_bank": bias_bank(), "bbgen": bbgen(), "cg_stage": cg_stage(),
              "cs_stage2": cs_stage("cs_stage2"), "cs_stage3": cs_stage("cs_stage3")}

    def block(name, x, y, **orientation):
        body, anchors = blocks[netlist[name].model]
        return place(cell, body, x, y, **orientation), anchors

    def mim(name, x, y):
        """A core cap at capm corner (x, y). Its bottom plate has a 0.6 um border for via2 taps."""
        device = netlist[name]
        cell.add(gdstk.Reference(capacitor(device), (x, y)))
        rect(cell, "met3", x - 0.6, y - 0.6, x + device["w"] + 0.6, y + device["l"] + 0.6)
        return (x, y, x + device["w"], y + device["l"])

    def poly(name, x, y, turn=False):
        """A resistor from (x, y) upwards, or rightwards if turned. Returns its pads' centres."""
        device = netlist[name]
        body, pads = resistor(device)
        cell.add(gdstk.Reference(body, (x, y), rotation=-math.pi / 2 if turn else 0))
        return [(x + dy, y) if turn else (x, y + dy) for _, dy in pads]

    def tap(x0, y0, x1, y1):
        """met2 under a bottom plate's border, with via2 up into it."""
        rect(cell, "met2", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        cuts(cell, "via2", x0, y0, x1, y1, 0.2, 0.2)

    ring = (-5.0, -5.0, 312.0, 292.0)
    edge = (-7.0, -7.0, 314.0, 294.0)

    # left column: bias blocks, input cap, input stage
    bank_at, bank = block("xbank", 0.0, 0.0)
    bbgen_at, bbg = block("xbbg", 92.0, 74.0)
    xcin = mim("xcin", 0.0, 111.0)
    xcf1 = mim("xcf1", 80.0, 111.0)
    cg_at, cg = block("xcg", 40.0, 191.0, flip=True)
    cg_top = cg_at(0, 0)[1]
    xc1 = mim("xc1", 0.0, cg_top - netlist.devices["xc1"]["l"])
    xcp1 = mim("xcp1", 24.0, 193.5)

    # right column: output cap and stage 3, decoupling, stage 2
    xcf3 = mim("xcf3", 149.0, 0.0)
    xcout = mim("xcout", 225.0, 0.0)
    cs3_at, cs3 = block("xcs2", 149.0, 81.0, mirror=True, flip=True)
    xcf2 = mim("xcf2", 149.0, 146.5)
    xcdd = mim("xcdd", 227.0, 146.5)
    cs2_at, cs2 = block("xcs1", 149.0, 224.5, mirror=True)

    # Channel between the columns: met3 lines that carry the bias currents, pw and vdd up and
    # down; every branch from them runs in met2.
    channel = {"i1": 141.0, "pw": 141.8, "vdd": 142.6, "i2": 143.4, "i3": 144.2}
    for net, x in channel.items():
        rect(cell, "met3", x - 0.2, 30.0, x + 0.2, 289.0)

    def branch(net, y, x, stub=None):
        """met2 from the channel line of net to x at height y, with a via2 on the channel and a
        met2 stub to a via2 at stub (a trunk's end) if given."""
        wire(cell, "met2", 0.3, (channel[net], y), (x, y))
        dot(cell, "via2", channel[net], y)
        if stub is not None:
            wire(cell, "met2", 0.3, (x, y), (x, stub))
            dot(cell, "via2", x, stub)

    # bias bank and bbgen: currents and pw up to the channel, above both blocks
    top = bank_at(0, bank["top"])[1] - 0.4
    for net, y in (("i1", 111.4), ("i2", 110.8), ("i3", 110.2)):
        x = bank_at(bank["trunks"][net], 0)[0]
        wire(cell, "met2", 0.3, (x, top), (x, y))
        dot(cell, "via2", x, top)
        branch(net, y, x)
    x_ib = bbgen_at(bbg["trunks"]["ib"], 0)[0]
    x_bb = bank_at(bank["trunks"]["i_bb"], 0)[0]
    top_bbgen = bbgen_at(0, bbg["top"])[1] - 0.4
    wire(cell, "met2", 0.3, (x_bb, top), (x_bb, 109.6), (x_ib, 109.6), (x_ib, top_bbgen))
    for x, y in ((x_bb, top), (x_ib, top_bbgen)):
        dot(cell, "via2", x, y)
    x_pw = bbgen_at(bbg["trunks"]["pw"], 0)[0]
    branch("pw", 109.0, x_pw, top_bbgen)

    # ports of the bias blocks at the bottom edge, in met3 down from their trunks, spread apart
    for net, at, anchors, shift in (("ibias", bank_at, bank, 0.0), ("mode", bank_at, bank, 20.0),
                                    ("vpw", bbgen_at, bbg, 0.0), ("pw", bbgen_at, bbg, 10.0)):
        x, y = at(anchors["trunks"][net], anchors["bottom"])
        wire(cell, "met3", 0.4, (x, y + 0.3), (x, y - 2.0), (x + shift, y - 2.0),
             (x + shift, edge[1] + 0.2))
        label(cell, net, "met3", x + shift, edge[1] + 0.3)

    # vdd from the bias bank's n-well ring and bbgen's deep n-well ring
    for x, y in (bank_at(*bank["vdd"]), bbgen_at(*bbg["vdd"])):
        dot(cell, "via1", x, y)
        branch("vdd", y, x - 0.2)
    rect(cell, "met3", channel["vdd"] - 0.2, edge[1], channel["vdd"] + 0.2, 30.2)
    label(cell, "vdd", "met3", channel["vdd"], edge[1] + 0.3)

    # input stage: s down onto the input cap, d left to xr1 and the dm1 caps
    x_end, y_s, width_s = cg["exits"]["s"]
    s_x, s_y = cg_at(x_end, y_s)
    d_x, d_y = cg_at(*cg["exits"]["d"][:2])
    wire(cell, "met2", width_s, (s_x, s_y), (s_x - 2.5, s_y), (s_x - 2.5, xcin[3] + 0.3))
    tap(s_x - 12.0, xcin[3] + 0.17, s_x - 1.6, xcin[3] + 0.37)
    rect(cell, "met2", s_x - 12.1, xcin[3] + 0.07, s_x - 1.5, xcin[3] + 0.6)

    r1_lower, r1_upper = poly("xr1", 14.0, d_y - netlist.devices["xr1"]["l"] - 1.0)
    wire(cell, "met2", 1.5, (d_x, d_y), (5.0, d_y))
    cuts(cell, "via1", 5.0, d_y - 0.6, 23.0, d_y + 0.6, 0.15, 0.17)
    hub = (30.0, d_y)
    via(cell, *hub, "met2", "met4", size=1.0)
    wire(cell, "met4", 2.0, (hub[0], xcp1[3] - 1.0), (hub[0], xc1[1] + 1.0))
    wire(cell, "met1", 1.2, (-2.5, r1_lower[1]), (r1_lower[0], r1_lower[1]))
    via(cell, -2.5, r1_lower[1], "met1", "met2")
    wire(cell, "met2", 0.6, (edge[0], r1_lower[1]), (-2.5, r1_lower[1]))
    label(cell, "d1", "met2", edge[0] + 0.3, r1_lower[1])

    # input ports: rfin on the input cap's top plate, s1 on its bottom plate
    wire(cell, "met4", 2.0, (edge[0], 150.0), (1.0, 150.0))
    label(cell, "rfin", "met4", edge[0] + 0.3, 150.0)
    tap(-0.5, 169.0, -0.3, 171.0)
    wire(cell, "met2", 2.0, (edge[0], 170.0), (-0.4, 170.0))
    label(cell, "s1", "met2", edge[0] + 0.3, 170.0)

    # lg_a on xc1's bottom plate
    tap(-0.5, xc1[1] + 2.0, -0.3, xc1[1] + 6.0)
    wire(cell, "met2", 2.0, (edge[0], xc1[1] + 4.0), (-0.4, xc1[1] + 4.0))
    label(cell, "lg_a", "met2", edge[0] + 0.3, xc1[1] + 4.0)

    # vssin: xcp1, the stage's caps and xcf1 on their bottom plates, and the port
    tap(xcp1[0] + 1.0, xcp1[1] - 0.47, xcp1[2] - 1.0, xcp1[1] - 0.27)
    wire(cell, "met2", 0.6, (edge[0], xcp1[1] - 0.37), (xcp1[2] - 1.0, xcp1[1] - 0.37))
    label(cell, "vssin", "met2", edge[0] + 0.3, xcp1[1] - 0.37)
    plate_x, plate_y = cg_at(cg["plate"][0], cg["plate"][3])
    via(cell, xcp1[2] - 1.5, xcp1[1] - 0.37, "met1", "met2")
    wire(cell, "met1", 0.6, (xcp1[2] - 1.5, xcp1[1] - 0.37), (plate_x + 1.5, xcp1[1] - 0.37),
         (plate_x + 1.5, plate_y + 1.5))
    via(cell, plate_x + 1.5, plate_y + 1.5, "met1", "met3")
    via(cell, 117.0, xcf1[3] + 0.37, "met1", "met2")
    tap(116.0, xcf1[3] + 0.27, 118.0, xcf1[3] + 0.47)
    wire(cell, "met1", 0.6, (117.0, xcf1[3] + 0.37), (117.0, plate_y + 4.0))
    via(cell, 117.0, plate_y + 4.0, "met1", "met3")

    # vd1: xrf1 to xcf1's top plate and to the port, vdd from the channel
    rf1_vdd, rf1_vd1 = poly("xrf1", 101.0, 158.0)
    branch("vdd", rf1_vdd[1], 110.0)
    dot(cell, "via1", 110.0, rf1_vdd[1])
    via(cell, 109.0, rf1_vd1[1], "met1", "met4")
    wire(cell, "met4", 1.0, (109.0, rf1_vd1[1]), (109.0, xcf1[3] - 1.0))
    dot(cell, "via1", 92.0, rf1_vd1[1])
    wire(cell, "met2", 0.3, (edge[0], rf1_vd1[1]), (92.0, rf1_vd1[1]))
    label(cell, "vd1", "met2", edge[0] + 0.3, rf1_vd1[1])

    # stage trunks: i1, pw and vdd under the input stage, leftmost trunk lowest
    for net, name, y in (("i1", "ib", 189.3), ("pw", "pw", 189.9), ("vdd", "vdd", 190.5)):
        x, y_end = cg_at(cg["trunks"][name], cg["top"])
        branch(net, y, x, y_end + 0.3)

    # stage 3: bias in the gap below it, farthest trunk lowest; its gate out to lb_b
    for net, name, y in (("i3", "ib", 78.4), ("pw", "pw", 79.0), ("vdd", "vdd", 79.6)):
        x, y_end = cs3_at(cs3["trunks"][name], cs3["top"])
        branch(net, y, x, y_end + 0.3)
    x, y_end = cs3_at(cs3["trunks"]["g"], cs3["top"])
    wire(cell, "met2", 0.3, (x, y_end + 0.3), (x, 78.4), (edge[2], 78.4))
    dot(cell, "via2", x, y_end + 0.3)
    label(cell, "lb_b", "met2", edge[2] - 0.3, 78.4)

    # stage 2: bias along the top edge, farthest trunk highest; its gate up to lg_b
    for net, name, y in (("i2", "ib", 288.8), ("pw", "pw", 288.2), ("vdd", "vdd", 287.6)):
        x, y_end = cs2_at(cs2["trunks"][name], cs2["top"])
        branch(net, y, x, y_end - 0.3)
    x, y_end = cs2_at(cs2["trunks"]["g"], cs2["top"])
    rect(cell, "met3", x - 0.2, y_end - 0.5, x + 0.2, edge[3])
    label(cell, "lg_b", "met3", x, edge[3] - 0.3)

    # dm3: drain to xr3 and down to the output cap's top plate; d3 and vss out to the right
    d_x, d_y = cs3_at(*cs3["exits"]["d"][:2])
    v_x, v_y = cs3_at(*cs3["exits"]["vss"][:2])
    r3_dm3, r3_d3 = poly("xr3", d_x + 5.3, d_y, turn=True)
    wire(cell, "met2", 2.0, (d_x, d_y), (r3_dm3[0] + 0.9, d_y))
    cuts(cell, "via1", r3_dm3[0] - 0.9, d_y - 0.8, r3_dm3[0] + 0.9, d_y + 0.8, 0.15, 0.17)
    via(cell, r3_dm3[0], d_y - 7.0, "met1", "met4", size=1.2)
    wire(cell, "met4", 2.0, (r3_dm3[0], d_y - 7.0), (r3_dm3[0], xcout[3] - 1.0))
    via(cell, r3_d3[0], d_y - 5.0, "met1", "met2")
    wire(cell, "met2", 0.6, (r3_d3[0], d_y - 5.0), (edge[2], d_y - 5.0))
    label(cell, "d3", "met2", edge[2] - 0.3, d_y - 5.0)
    wire(cell, "met2", 2.0, (v_x, v_y), (ring[2] - 0.5, v_y))
    cuts(cell, "via1", ring[2] - 0.9, v_y - 0.8, ring[2] - 0.1, v_y + 0.8, 0.15, 0.17)

    # vd3: xrf3 beside xr3, to the port and round under the output cap to xcf3's top plate
    rf3_vdd, rf3_vd3 = poly("xrf3", d_x + 14.0, d_y - 13.0, turn=True)
    y = rf3_vd3[1] - 6.0
    via(cell, rf3_vd3[0], y, "met1", "met2")
    wire(cell, "met2", 0.6, (rf3_vd3[0], y), (edge[2], y))
    label(cell, "vd3", "met2", edge[2] - 0.3, y)
    wire(cell, "met2", 0.6, (305.0, y), (305.0, 79.6))
    via(cell, 305.0, 79.6, "met1", "met2")
    wire(cell, "met1", 0.6, (305.0, 79.6), (305.0, 77.2))
    via(cell, 305.0, 77.2, "met1", "met2")
    wire(cell, "met2", 0.6, (305.0, 77.2), (305.0, 75.0), (200.0, 75.0))
    via(cell, 200.0, 75.0, "met2", "met4")
    wire(cell, "met4", 1.0, (200.0, 75.0), (200.0, xcf3[3] - 1.0))

    # vdd in met4: channel to xcdd's top plate, on round the right edge to xrf3
    wire(cell, "met4", 1.0, (channel["vdd"], 145.0), (305.0, 145.0), (305.0, rf3_vdd[1] + 4.0),
         (rf3_vdd[0], rf3_vdd[1] + 4.0))
    rect(cell, "via3", channel["vdd"] - 0.1, 144.9, channel["vdd"] + 0.1, 145.1)
    wire(cell, "met4", 2.0, (260.0, 145.0), (260.0, xcdd[1] + 1.0))
    via(cell, rf3_vdd[0], rf3_vdd[1] + 4.0, "met1", "met4")

    # output: rfout on the output cap's bottom plate; vss on the plates of xcf3 and xcdd
    tap(255.0, xcout[1] - 0.47, 275.0, xcout[1] - 0.27)
    wire(cell, "met2", 2.0, (265.0, xcout[1] - 0.37), (265.0, edge[1]))
    label(cell, "rfout", "met2", 265.0, edge[1] + 0.3)
    tap(160.0, xcf3[1] - 0.47, 210.0, xcf3[1] - 0.27)
    rect(cell, "met2", 160.0, ring[1] + 0.1, 210.0, xcf3[1] - 0.27)
    cuts(cell, "via1", 160.2, ring[1] + 0.25, 209.8, ring[1] + 0.85, 0.15, 0.17)
    tap(xcdd[2] + 0.27, 175.0, xcdd[2] + 0.47, 190.0)
    rect(cell, "met2", xcdd[2] + 0.27, 175.0, ring[2] - 0.1, 190.0)
    cuts(cell, "via1", ring[2] - 0.9, 175.2, ring[2] - 0.2, 189.8, 0.15, 0.17)

    # dm2: drain to xr2, xrq2 and the top plates of xcp2 and xc2; vss2 out to the right
    d_x, d_y = cs2_at(*cs2["exits"]["d"][:2])
    v_x, v_y = cs2_at(*cs2["exits"]["vss"][:2])
    xcp2 = mim("xcp2", d_x + 3.0, 232.0)
    xc2 = mim("xc2", 271.0, 249.0)
    r2_dm2, r2_d2 = poly("xr2", d_x + 8.3, d_y + 1.0)
    rq2_vd2, rq2_dm2 = poly("xrq2", 268.5, d_y - netlist.devices["xrq2"]["l"] - 1.0)
    wire(cell, "met2", 2.0, (d_x, d_y), (269.2, d_y))
    cuts(cell, "via1", r2_dm2[0] - 4.5, d_y - 0.8, r2_dm2[0] + 4.5, d_y + 0.8, 0.15, 0.17)
    cuts(cell, "via1", 267.8, d_y - 0.8, 269.2, d_y + 0.8, 0.15, 0.17)
    via(cell, d_x + 4.3, d_y, "met2", "met4", size=1.2)
    wire(cell, "met4", 2.0, (d_x + 4.3, xcp2[3] - 1.0), (d_x + 4.3, d_y), (xc2[0] + 2.0, d_y))
    via(cell, r2_d2[0], r2_d2[1], "met1", "met2")
    wire(cell, "met2", 0.6, (r2_d2[0], r2_d2[1]), (edge[2], r2_d2[1]))
    label(cell, "d2", "met2", edge[2] - 0.3, r2_d2[1])
    wire(cell, "met2", 2.0, (v_x, v_y), (edge[2], v_y))
    label(cell, "vss2", "met2", edge[2] - 0.3, v_y)
    tap(xcp2[0] + 4.0, xcp2[3] + 0.27, xcp2[0] + 10.0, xcp2[3] + 0.47)
    rect(cell, "met2", xcp2[0] + 4.0, xcp2[3] + 0.27, xcp2[0] + 10.0, v_y)
    tap(xc2[2] + 0.27, 255.0, xc2[2] + 0.47, 258.0)
    wire(cell, "met2", 2.0, (xc2[2] + 0.37, 256.5), (edge[2], 256.5))
    label(cell, "lb_a", "met2", edge[2] - 0.3, 256.5)

    # vd2: xrq2 and xrf2 to xcf2's top plate over the gap below stage 2, and to the port
    rf2_vdd, rf2_vd2 = poly("xrf2", 275.0, rq2_vd2[1] + 9.5, turn=True)
    via(cell, rq2_vd2[0], rq2_vd2[1], "met1", "met4")
    wire(cell, "met4", 1.0, (rq2_vd2[0], rq2_vd2[1]), (210.0, rq2_vd2[1]), (210.0, xcf2[3] - 1.0))
    wire(cell, "met2", 0.6, (rq2_vd2[0], rq2_vd2[1] + 0.6), (edge[2], rq2_vd2[1] + 0.6))
    dot(cell, "via1", rq2_vd2[0], rq2_vd2[1] + 0.6)
    dot(cell, "via1", rf2_vd2[0], rq2_vd2[1] + 0.6)
    label(cell, "vd2", "met2", edge[2] - 0.3, rq2_vd2[1] + 0.6)
    wire(cell, "met4", 1.0, (channel["vdd"], 289.5), (309.5, 289.5), (309.5, rf2_vdd[1] + 5.0),
         (rf2_vdd[0], rf2_vdd[1] + 5.0))
    rect(cell, "met3", channel["vdd"] - 0.2, 288.0, channel["vdd"] + 0.2, 289.9)
    rect(cell, "via3", channel["vdd"] - 0.1, 289.4, channel["vdd"] + 0.1, 289.6)
    via(cell, rf2_vdd[0], rf2_vdd[1] + 5.0, "met1", "met4")

    # vss2 between xcf2's bottom plate and stage 2's, under the gap between them
    tap(200.0, xcf2[3] + 0.27, 220.0, xcf2[3] + 0.47)
    plate_x, plate_y = cs2_at(cs2["plate"][0], cs2["plate"][1])
    wire(cell, "met2", 0.4, (200.0, xcf2[3] + 0.37), (plate_x - 1.5, xcf2[3] + 0.37),
         (plate_x - 1.5, plate_y + 3.0))
    tap(plate_x - 2.5, plate_y + 1.5, plate_x - 0.5, plate_y + 4.0)

    # substrate ring, vss, with the blocks' taps strapped to it in met1
    tap_ring(cell, "p", *ring, width=1.0)
    label(cell, "vss", "met1", ring[0] + 0.5, 60.0)
    x = bank_at(bank["trunks"]["comp"], 0)[0] + 2.0
    wire(cell, "met1", 1.0, (x, ring[1] + 0.5), (x, bank_at(0, 0)[1] + 1.0))
    wire(cell, "met1", 1.0, (120.0, ring[1] + 0.5), (120.0, bbgen_at(0, 0)[1] + 0.8))

    netlist.check()
    return cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lna_core")
    core = lna_core()
    library.add(core, *core.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    main()
