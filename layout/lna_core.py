"""Hand-placed layout of the LNA core, sized from the netlists in cells/, written to build/gds/."""
import math
import pathlib
import sys
from dataclasses import dataclass

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from devices import (LAYERS, Segment, Trunks, cap_mim, cascode_row, cuts,  # noqa: E402
                     extend_buses, isolated_wells, label, mos_array, mos_row, rect, res_high_po,
                     stack_rows, tap_ring, dot, via, via_stack, wire)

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
    legs = [netlist[name] for name in ("xmref", "xmi1", "xmi1_mode", "xmi2", "xmi2_mode", "xmi3",
                                       "xmi3_mode", "xmi_bb", "xmload")]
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

    The first cap's ground is the bottom plate under all the caps, and any other ground gets a
    plate of its own, joined to its trunk. The buses of exits leave the cell at the left, and those
    in straps get met3 over their met2; trunks run up to the top edge. Returns the cell and its
    anchors: the exits' ends (x, y, width), the trunks' x, their end and the first ground's plate.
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

    # Caps fill columns as tall as the tallest cap. Each cap's top plate climbs in met4 to a line
    # of its own, which runs to its trunk. A cap with another above it leaves by its column's
    # right side on one of the highest lines, so that no line crosses a climb.
    # Caps on different grounds stand 2 um apart, since Magic wants unrelated met3 at least
    # 1.34 um from a capm (capm.11).
    grounds = list(dict.fromkeys(device.nets[1] for device in devices))
    apart = 1.0 if len(grounds) == 1 else 2.0
    x, y, width, corners = 0.0, 0.0, 0.0, []
    for k, device in enumerate(devices):
        if k and device.nets[1] != devices[k - 1].nets[1]:
            y += apart - 1.0
        if y and y + device["l"] > top:
            x, y, width = x + width + apart, 0.0, 0.0
        corners.append((x, y))
        y, width = y + device["l"] + 1.0, max(width, device["w"])
    under = [any(x1 == x0 and y1 > y0 for x1, y1 in corners) for x0, y0 in corners]
    ranks = sorted(range(len(devices)), key=lambda k: under[k])
    for k, (device, (x0, y0)) in enumerate(zip(devices, corners)):
        cell.add(gdstk.Reference(capacitor(device), (x0, y0)))
        w, l = device["w"], device["l"]
        line = top + 2.5 + 0.9 * ranks.index(k)
        if under[k]:
            tab = x0 + w + 0.5
            rect(cell, "met4", x0 + w - 1.0, y0 + l / 2 - 0.25, tab + 0.25, y0 + l / 2 + 0.25)
            rect(cell, "met4", tab - 0.25, y0 + l / 2 - 0.25, tab + 0.25, line + 0.25)
        else:
            tab = min(max(trunks.x[device.nets[0]], x0 + 0.45), x0 + w - 0.45)
            rect(cell, "met4", tab - 0.25, y0 + l - 1.0, tab + 0.25, line + 0.25)
        trunks.lift(device.nets[0], tab, line)
    x += width + 1.0

    # Bottom plates. Every other ground's plate reaches up past the caps to a met2 join with its
    # trunk, and the first ground's plate keeps 1.6 um clear of it.
    plate = (-3.0, -0.2, x - 0.8, top + 1.0)
    first = [gdstk.rectangle(plate[:2], plate[2:])]
    join = top + 2.5
    for net in grounds[1:]:
        boxes = [(x0, y0, x0 + device["w"], y0 + device["l"])
                 for device, (x0, y0) in zip(devices, corners) if device.nets[1] == net]
        x0, y0 = min(box[0] for box in boxes) - 0.2, min(box[1] for box in boxes) - 0.2
        x1 = max(box[2] for box in boxes) + 0.2
        rect(cell, "met3", x0, y0, x1, join + 0.7)
        label(cell, net, "met3", x0 + 0.5, join)
        first = gdstk.boolean(first, gdstk.rectangle((x0 - 1.6, y0 - 1.6), (x1 + 1.6, join + 2.0)),
                              "not")
        trunk = trunks.x[net]
        rect(cell, "met2", trunk - 0.25, join - 0.5, x1, join + 0.5)
        cuts(cell, "via2", trunk - 0.1, join - 0.4, trunk + 0.1, join + 0.4, 0.2, 0.2)
        cuts(cell, "via2", x0 + 0.3, join - 0.4, x1 - 0.3, join + 0.4, 0.2, 0.2)
    for polygon in first:
        cell.add(gdstk.Polygon(polygon.points, *LAYERS["met3"]))
    label(cell, grounds[0], "met3", 0.5, top + 0.6)

    # Resistors stand right of the trunks, joined in met4 at heights of their own, clear of the
    # met2 joins of the buses. They go shortest first, so that each line to a farther resistor
    # passes at least 0.8 um from the via stacks on the nearer ones' pads.
    res_x, res_y = trunks.right + 1.4, top + 2.5 + 0.9 * len(devices) + 2.0
    for k, device in enumerate(sorted((netlist[name] for name in resistors), key=lambda d: d["l"])):
        body, pads = resistor(device)
        span = max(device["w"] + 0.58, 1.27)
        centre = res_x + span / 2
        cell.add(gdstk.Reference(body, (centre, res_y)))
        for net, (_, pad_y) in zip(device.nets, pads):
            y = res_y + pad_y + 0.8 * (k - 1)
            via_stack(cell, centre - 0.25, y - 0.25, centre + 0.25, y + 0.25, "met1", "met4")
            trunks.lift(net, centre, y)
        res_x += span + 0.9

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
                     bottom=["s", "dr", "d"], top=["g", "ib", "s"], rail="well",
                     wide={"s": 3.0, "d": 1.5})
    cell, anchors = stage(netlist, rows, ["xcb", "xcw"], ["xrb", "xrd", "xrw"],
                          ["s", "g", "well", "ib", "dr", "pw", "vdd"], ["d", "s"], straps=["s"])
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

    # Caps on another ground than the sources' go first, so that theirs is the plate under the
    # rim and the sources' plate is the one joined to the vss trunk.
    source = m1.nets[2]
    caps = sorted(("xcb", "xcc", "xcw"), key=lambda cap: netlist[cap].nets[1] == source)
    cell, anchors = stage(netlist, [row], caps, ["xrb", "xrc", "xrw"],
                          ["vss", "g", "ib", "vc", "well", "pw", "vdd"], ["d", "vss"], straps=["d"])

    # sources down onto the caps' bottom plate, through its rim left of the caps
    ends = anchors["exits"]
    if netlist[caps[0]].nets[1] == source:
        _, y, width = ends["vss"]
        rim = max(netlist[cap]["l"] for cap in caps)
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

    ring = (-5.0, -5.0, 362.0, 271.0)
    edge = (-7.0, -7.0, 364.0, 273.0)

    # left column: bias blocks, input cap and supply bypass, input stage
    bank_at, bank = block("xbank", 0.0, 0.0)
    bbgen_at, bbg = block("xbbg", 101.0, 74.0)
    xcin = mim("xcin", 0.0, 112.0)
    xcdd = mim("xcdd", 81.0, 112.0)
    cg_at, cg = block("xcg", 32.0, 193.0, flip=True)
    cg_top = cg_at(0, 0)[1]
    xc1 = mim("xc1", 0.0, cg_top - netlist.devices["xc1"]["l"])
    xcp1 = mim("xcp1", 16.0, 192.2)
    xcf1 = mim("xcf1", 116.2, 195.0)

    # right column: output cap and stage 3's supply cap, stage 3 and stage 2's, stage 2
    xcf3 = mim("xcf3", 164.0, 0.0)
    xcout = mim("xcout", 240.0, 0.0)
    cs3_at, cs3 = block("xcs2", 164.0, 81.0, mirror=True, flip=True)
    xcf2 = mim("xcf2", 284.5, 113.5)
    cs2_at, cs2 = block("xcs1", 164.0, 191.5, mirror=True)

    # Channel between the columns: met3 lines that carry the bias currents, pw and vdd up and
    # down, each as long as its branches need. Every branch from them runs in met2.
    channel = {"i1": 159.0, "pw": 159.8, "vdd": 160.6, "i2": 161.4, "i3": 162.2}
    reach = {net: [] for net in channel}

    # Left of the channel runs a 2 um met3 ground line, vss from the ring up to the supply
    # bypass and vss2 from under the input stage up to its port.
    ground = (156.2, 158.2)

    def branch(net, y, x, stub=None):
        """met2 from the channel line of net to x at height y, with a via2 on the channel and a
        met2 stub to a via2 at stub (a trunk's end) if given."""
        wire(cell, "met2", 0.3, (channel[net], y), (x, y))
        dot(cell, "via2", channel[net], y)
        reach[net].append(y)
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
    port_x = {}
    for net, at, anchors, shift in (("ibias", bank_at, bank, 0.0), ("mode", bank_at, bank, 20.0),
                                    ("vpw", bbgen_at, bbg, 0.0), ("pw", bbgen_at, bbg, 10.0)):
        x, y = at(anchors["trunks"][net], anchors["bottom"])
        wire(cell, "met3", 0.4, (x, y + 0.3), (x, y - 2.0), (x + shift, y - 2.0),
             (x + shift, edge[1] + 0.2))
        label(cell, net, "met3", x + shift, edge[1] + 0.3)
        port_x[net] = x + shift

    # vdd from the bias bank's n-well ring and bbgen's deep n-well ring, and its port
    for x, y in (bank_at(*bank["vdd"]), bbgen_at(*bbg["vdd"])):
        dot(cell, "via1", x, y)
        branch("vdd", y, x - 0.2)
    reach["vdd"].append(edge[1])
    label(cell, "vdd", "met3", channel["vdd"], edge[1] + 0.3)

    # vdd bypass: top plate to the channel in met4, bottom plate widened onto the vss line
    wire(cell, "met4", 2.0, (xcdd[2] - 10.0, 150.0), (channel["vdd"], 150.0))
    rect(cell, "via3", channel["vdd"] - 0.1, 149.9, channel["vdd"] + 0.1, 150.1)
    rect(cell, "met3", xcdd[2], xcdd[1] - 0.6, ground[1], xcdd[3] + 0.6)
    rect(cell, "met3", ground[0], ring[1], ground[1], xcdd[3] + 0.6)
    via_stack(cell, ground[0], ring[1], ground[1], ring[1] + 1.0, "met1", "met3")

    # input stage: s down onto the input cap, d left to xr1 and the dm1 caps
    x_end, y_s, width_s = cg["exits"]["s"]
    s_x, s_y = cg_at(x_end, y_s)
    d_x, d_y = cg_at(*cg["exits"]["d"][:2])
    wire(cell, "met2", width_s, (s_x, s_y), (s_x - 2.5, s_y), (s_x - 2.5, xcin[3] + 0.3))
    tap(s_x - 12.0, xcin[3] + 0.17, s_x - 1.6, xcin[3] + 0.37)
    rect(cell, "met2", s_x - 12.1, xcin[3] + 0.07, s_x - 1.5, xcin[3] + 0.6)

    r1_lower, r1_upper = poly("xr1", 12.0, d_y - netlist.devices["xr1"]["l"] - 1.0)
    wire(cell, "met2", 1.5, (d_x, d_y), (3.0, d_y))
    cuts(cell, "via1", 3.0, d_y - 0.6, 21.0, d_y + 0.6, 0.15, 0.17)
    hub = (24.0, d_y)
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

    # vssin is the input stage's plate alone, up to the top edge beside its caps
    plate_x, plate_y = cg_at(cg["plate"][0], cg["plate"][1])
    wire(cell, "met3", 1.5, (plate_x + 0.75, plate_y - 0.75), (plate_x + 0.75, edge[3]))
    label(cell, "vssin", "met3", plate_x + 0.75, edge[3] - 0.3)

    # ground tie from vssin to the ring, under the vssin plate's corner; the upper pad stays under
    # the ring, so a longer tie grows downwards
    ground_pad, ring_pad = poly("xrj1", 52.0, 265.99 - netlist.devices["xrj1"]["l"])
    y, half = ground_pad[1], netlist.devices["xrj1"]["w"] / 2 - 0.05
    stack = plate_x + 0.2
    rect(cell, "met1", min(52.0, stack), y - 1.0, max(52.0, stack + 1.6), y + 1.0)
    via_stack(cell, stack, y - 1.0, stack + 1.6, y + 1.0, "met1", "met3")
    rect(cell, "met1", 52.0 - half, ring_pad[1], 52.0 + half, ring[3] - 0.5)

    # stage trunks: i1, pw and vdd under the input stage, leftmost trunk lowest
    for net, name, y in (("i1", "ib", 189.6), ("pw", "pw", 190.2), ("vdd", "vdd", 190.8)):
        x, y_end = cg_at(cg["trunks"][name], cg["top"])
        branch(net, y, x, y_end + 0.3)

    # vd1: xrf1 above xcf1, to its top plate and to the port, vdd from the channel
    rf1_vdd, rf1_vd1 = poly("xrf1", xcf1[0] + 19.4, xcf1[3] + 4.3)
    branch("vdd", rf1_vdd[1], xcf1[0] + 28.0)
    dot(cell, "via1", xcf1[0] + 28.0, rf1_vdd[1])
    via(cell, xcf1[0] + 12.0, rf1_vd1[1], "met1", "met4")
    wire(cell, "met4", 1.0, (xcf1[0] + 12.0, xcf1[3] - 1.0), (xcf1[0] + 12.0, edge[3]))
    label(cell, "vd1", "met4", xcf1[0] + 12.0, edge[3] - 0.3)

    # vss2 line: xcf1's plate widened onto it, a branch under the input stage to xcp1, and a
    # met2 bridge under the channel to stage 2's plate
    rect(cell, "met3", ground[0], 190.8, ground[1], edge[3])
    label(cell, "vss2", "met3", sum(ground) / 2, edge[3] - 0.3)
    rect(cell, "met3", xcf1[2], xcf1[1] - 0.6, ground[1], xcf1[3] + 0.6)
    rect(cell, "met3", xcp1[0], 190.8, ground[1], 191.8)
    x, y = cs2_at(cs2["plate"][2], cs2["plate"][1])
    rect(cell, "met3", 162.5, y + 2.0, x, y + 26.0)
    rect(cell, "met2", ground[0], y + 2.0, x - 0.1, y + 26.0)
    cuts(cell, "via2", 162.6, y + 2.2, x - 0.3, y + 25.8, 0.2, 0.2)
    cuts(cell, "via2", ground[0] + 0.1, y + 2.2, ground[1] - 0.1, y + 25.8, 0.2, 0.2)

    # Second ground tie, across the gap between the supply bypass (vss) and the vss2 strip. Each
    # pad is met3 over its whole width, straight onto its ground. The upper pad stays under the
    # stage 1 branches at 189.6, so a longer tie grows downwards.
    tie = netlist.devices["xrj2"]
    half = tie["w"] / 2 - 0.05
    tie_x = ground[0] - 1.0 - tie["w"] / 2
    vss_pad, vss2_pad = poly("xrj2", tie_x, 189.0 - tie["l"] - 2.0)
    for _, pad_y in (vss_pad, vss2_pad):
        via_stack(cell, tie_x - half, pad_y - 1.0, tie_x + half, pad_y + 1.0, "met1", "met3")
    rect(cell, "met3", tie_x - half, xcdd[3], ground[1], vss_pad[1] + 1.0)
    rect(cell, "met3", tie_x - half, vss2_pad[1] - 1.0, ground[1], 191.8)

    # stage 3: bias in the gap below it, farthest trunk lowest; its gate out to lb_b
    for net, name, y in (("i3", "ib", 78.4), ("pw", "pw", 79.0), ("vdd", "vdd", 79.6)):
        x, y_end = cs3_at(cs3["trunks"][name], cs3["top"])
        branch(net, y, x, y_end + 0.3)
    x, y_end = cs3_at(cs3["trunks"]["g"], cs3["top"])
    wire(cell, "met2", 0.3, (x, y_end + 0.3), (x, 78.4), (edge[2], 78.4))
    dot(cell, "via2", x, y_end + 0.3)
    label(cell, "lb_b", "met2", edge[2] - 0.3, 78.4)

    # vd3: xrf3 in the free corner of stage 3 beside the channel, down in met4 through
    # xcf3's top plate to the port
    rf3_vdd, rf3_vd3 = poly("xrf3", 182.5, 86.0)
    branch("vdd", rf3_vdd[1], 190.0)
    dot(cell, "via1", 190.0, rf3_vdd[1])
    via(cell, 176.0, rf3_vd3[1], "met1", "met4")
    wire(cell, "met4", 1.0, (176.0, rf3_vd3[1]), (176.0, edge[1]))
    label(cell, "vd3", "met4", 176.0, edge[1] + 0.3)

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

    # output damper: xrsh beside xr3, xcsh in the corner right of the output cap, on the ring
    y = xcout[3] + 6.5
    sh_dm3, sh_dsh = poly("xrsh", r3_dm3[0] + 9.0, y, turn=True)
    extent = netlist.devices["xrsh"]["w"] / 2 - 1.0
    for pad_x, _ in (sh_dm3, sh_dsh):
        via_stack(cell, pad_x - 0.6, y - extent, pad_x + 0.6, y + extent, "met1", "met4")
    xcsh_w, xcsh_l = netlist.devices["xcsh"]["w"], netlist.devices["xcsh"]["l"]
    xcsh = mim("xcsh", ring[2] - 4.0 - xcsh_w, xcout[3] - xcsh_l)
    wire(cell, "met4", 1.0, (r3_dm3[0], y), sh_dm3)
    wire(cell, "met4", 1.0, sh_dsh, (xcsh[0] + xcsh_w / 2, y), (xcsh[0] + xcsh_w / 2, xcsh[3] - 1.0))
    rect(cell, "met3", xcsh[2], xcsh[1] - 0.6, ring[2], xcsh[3] + 0.6)
    via_stack(cell, ring[2] - 1.0, xcsh[1], ring[2], xcsh[3], "met1", "met3")

    # High-gain shunt in the substrate right of the output cap. Its p-tap ring abuts the core's
    # ring, since overlapping strips would put two grids of contacts in one tap. The drains' bus
    # joins the cap's bottom plate in met3 beside it.
    switch = segment((netlist["xsw"], "vss"))
    shunt = mos_row("core_shunt", "n", [switch], bottom=["rfout", "vss"], top=["sw_gate"],
                    wide={"rfout": 2.0, "vss": 2.0})
    left = xcout[2] + 1.6
    x = left + 1.4
    right = x + shunt.width + 1.4
    row_y, _ = stack_rows(cell, [shunt], "p", x, ring[1] + 1.0, left, right)
    bus_y = row_y + shunt.buses["rfout"][0]
    rect(cell, "met2", xcout[2] + 0.6, bus_y - 1.0, x, bus_y + 1.0)
    rect(cell, "met3", xcout[2], bus_y - 1.0, x + shunt.width + 0.1, bus_y + 1.0)
    rect(cell, "met3", xcout[2], bus_y - 1.0, x - 0.4, xcout[1] + 8.0)
    cuts(cell, "via2", xcout[2] + 0.7, bus_y - 0.9, x + shunt.width, bus_y + 0.9, 0.2, 0.2)

    # The sources' columns go on down to the core's ring as straps. A solid fill there would make
    # the met1 wider than 3 um, which then needs 0.28 um to the drains' columns.
    low = row_y + shunt.buses["vss"][0] - 1.0
    for centre, net in zip(switch.plan()[0], switch.strips):
        if net == "vss":
            rect(cell, "met1", x + centre - 0.25, ring[1] + 0.5, x + centre + 0.25, low + 0.2)

    # switch gate: xrsw beside the shunt, and mode along the bottom in met4, in met3 under vd3
    gate_y = row_y + shunt.buses["sw_gate"][0]
    sw_gate, sw_mode = poly("xrsw", right + 3.0, gate_y, turn=True)
    wire(cell, "met2", 0.3, (x + shunt.width, gate_y), sw_gate)
    dot(cell, "via1", *sw_gate)
    via(cell, *sw_mode, "met1", "met4")
    mode_y = ring[1] + 2.0
    wire(cell, "met4", 0.5, sw_mode, (sw_mode[0], mode_y), (182.0, mode_y))
    wire(cell, "met3", 0.5, (170.0, mode_y), (182.0, mode_y))
    wire(cell, "met4", 0.5, (port_x["mode"], mode_y), (170.0, mode_y))
    for x in (port_x["mode"], 170.0, 182.0):
        via(cell, x, mode_y, "met3", "met4")

    # output: rfout on the output cap's bottom plate; vss on xcf3's
    tap(255.0, xcout[1] - 0.47, 275.0, xcout[1] - 0.27)
    wire(cell, "met2", 2.0, (265.0, xcout[1] - 0.37), (265.0, edge[1]))
    label(cell, "rfout", "met2", 265.0, edge[1] + 0.3)
    tap(185.0, xcf3[1] - 0.47, 230.0, xcf3[1] - 0.27)
    rect(cell, "met2", 185.0, ring[1] + 0.1, 230.0, xcf3[1] - 0.27)
    cuts(cell, "via1", 185.2, ring[1] + 0.25, 229.8, ring[1] + 0.85, 0.15, 0.17)

    # dm2: drain to xr2, xrq2 and, through a met4 hub, the top plates of xcp2 below and xc2 above
    d_x, d_y = cs2_at(*cs2["exits"]["d"][:2])
    v_x, v_y = cs2_at(*cs2["exits"]["vss"][:2])
    xcp2 = mim("xcp2", d_x + 2.0, v_y - 3.0 - netlist.devices["xcp2"]["l"])
    xc2 = mim("xc2", d_x + 2.0, d_y + 2.5)
    hub = (d_x + 4.0, d_y)
    via(cell, *hub, "met2", "met4", size=1.2)
    wire(cell, "met4", 2.0, (hub[0], xcp2[3] - 1.0), (hub[0], xc2[1] + 1.0))
    rq2_vd2, rq2_dm2 = poly("xrq2", d_x + 30.0, d_y - netlist.devices["xrq2"]["l"] - 1.0)
    r2_dm2, r2_d2 = poly("xr2", d_x + 42.0, d_y + 1.0)
    wire(cell, "met2", 2.0, (d_x, d_y), (r2_dm2[0] + 4.5, d_y))
    cuts(cell, "via1", r2_dm2[0] - 4.5, d_y - 0.8, r2_dm2[0] + 4.5, d_y + 0.8, 0.15, 0.17)
    cuts(cell, "via1", rq2_dm2[0] - 0.7, d_y - 0.8, rq2_dm2[0] + 0.7, d_y + 0.8, 0.15, 0.17)
    via(cell, r2_d2[0], r2_d2[1], "met1", "met2")
    wire(cell, "met2", 0.6, (r2_d2[0], r2_d2[1]), (edge[2], r2_d2[1]))
    label(cell, "d2", "met2", edge[2] - 0.3, r2_d2[1])
    tap(xc2[2] + 0.27, xc2[1] + 15.0, xc2[2] + 0.47, xc2[1] + 18.0)
    wire(cell, "met2", 2.0, (xc2[2] + 0.37, xc2[1] + 16.5), (edge[2], xc2[1] + 16.5))
    label(cell, "lb_a", "met2", edge[2] - 0.3, xc2[1] + 16.5)

    # vd2: xrq2 and xrf2 to xcf2's top plate below, and to the port
    rf2_vdd, rf2_vd2 = poly("xrf2", 335.0, 205.0)
    via(cell, rq2_vd2[0], rq2_vd2[1] - 0.3, "met1", "met4")
    wire(cell, "met4", 1.0, (rq2_vd2[0], rq2_vd2[1] - 0.3), (rq2_vd2[0], xcf2[3] - 1.0))
    via(cell, 327.0, rf2_vd2[1], "met1", "met4")
    wire(cell, "met4", 1.0, (rq2_vd2[0], rf2_vd2[1]), (327.0, rf2_vd2[1]))
    dot(cell, "via1", 335.0, rf2_vd2[1])
    wire(cell, "met2", 0.6, (335.0, rf2_vd2[1]), (edge[2], rf2_vd2[1]))
    label(cell, "vd2", "met2", edge[2] - 0.3, rf2_vd2[1])

    # stage 2: bias along the top edge, farthest trunk highest; its gate up to lg_b
    for net, name, y in (("i2", "ib", 256.8), ("pw", "pw", 256.2), ("vdd", "vdd", 255.6)):
        x, y_end = cs2_at(cs2["trunks"][name], cs2["top"])
        branch(net, y, x, y_end - 0.3)
    x, y_end = cs2_at(cs2["trunks"]["g"], cs2["top"])
    rect(cell, "met3", x - 0.2, y_end - 0.5, x + 0.2, edge[3])
    label(cell, "lg_b", "met3", x, edge[3] - 0.3)

    # vdd in met4 from the channel along the top edge and down the right side to xrf2
    wire(cell, "met4", 1.0, (channel["vdd"], 268.5), (356.0, 268.5), (356.0, rf2_vdd[1]),
         (343.0, rf2_vdd[1]))
    rect(cell, "via3", channel["vdd"] - 0.1, 268.4, channel["vdd"] + 0.1, 268.6)
    reach["vdd"].append(268.9)
    via(cell, 343.0, rf2_vdd[1], "met1", "met4")

    # vss2 of stage 2's neighbours: xcp2 onto the source exit, xcf2 onto the plate's rim
    wire(cell, "met2", 2.0, (v_x, v_y), (xcp2[0] + 8.0, v_y))
    tap(xcp2[0] + 2.0, xcp2[3] + 0.27, xcp2[0] + 8.0, xcp2[3] + 0.47)
    rect(cell, "met2", xcp2[0] + 2.0, xcp2[3] + 0.27, xcp2[0] + 8.0, v_y)
    plate_x, plate_y = cs2_at(cs2["plate"][0], cs2["plate"][1])
    tap(xcf2[0] + 1.0, xcf2[3] + 0.27, xcf2[0] + 6.0, xcf2[3] + 0.47)
    wire(cell, "met2", 1.0, (xcf2[0] + 3.5, xcf2[3] + 0.37), (xcf2[0] + 3.5, 189.6),
         (plate_x - 1.5, 189.6), (plate_x - 1.5, plate_y + 4.0))
    tap(plate_x - 2.5, plate_y + 1.5, plate_x - 0.5, plate_y + 6.0)

    # stage 3's gate_ground plate across the gap onto stage 2's
    low_x, low_y = cs3_at(cs3["plate"][2], cs3["plate"][1])
    rect(cell, "met3", low_x, low_y, plate_x, plate_y)

    # channel lines, now that their branches are known
    for net, x in channel.items():
        rect(cell, "met3", x - 0.2, min(reach[net]) - 0.2, x + 0.2, max(reach[net]) + 0.2)

    # substrate ring, vss, with the blocks' taps strapped to it in met1
    tap_ring(cell, "p", *ring, width=1.0)
    wire(cell, "met1", 2.0, (edge[0], 60.0), (ring[0] + 0.5, 60.0))
    label(cell, "vss", "met1", edge[0] + 0.3, 60.0)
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
