# SKY130 device drawing with gdstk rectangles, for the hand-placed LNA core
import itertools
import math
from dataclasses import dataclass, field

import gdstk

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "poly": (66, 20),
    "res": (66, 13), "rpm": (86, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "lvtn": (125, 44),
}
LABEL_PURPOSE = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut: (size, spacing, lower enclosure, upper enclosure), lower and upper metal
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06, "li1", "met1"),
    "via1": (0.15, 0.17, 0.085, 0.085, "met1", "met2"),
    "via2": (0.20, 0.20, 0.085, 0.065, "met2", "met3"),
    "via3": (0.20, 0.20, 0.09, 0.065, "met3", "met4"),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def label(cell, text, layer, x, y):
    layer, texttype = LABEL_PURPOSE[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred on the grid."""
    def line(low, high):
        count = max(1, math.floor((high - low + space) / (size + space) + 1e-6))
        slack = high - low - count * size - (count - 1) * space
        start = low + math.floor(slack / 2 / GRID + 1e-6) * GRID
        return [start + k * (size + space) for k in range(count)]

    for x in line(x0, x1):
        for y in line(y0, y1):
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every layer from bottom to top over the box, with the cuts between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for cut, (size, space, lower, upper, below, _above) in CUTS.items():
        if first <= METALS.index(below) < last:
            margin = max(lower, upper)
            cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def tap_strip(cell, kind, x0, y0, x1, y1):
    """A contacted tap up to met1: kind "n" (n+ in an n-well) or "p" (p+ in a p-well or the substrate)."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li1", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    # Cuts stop 0.3 um short of the ends, so strips can cross or meet at a ring corner.
    inset_x, inset_y = (0.3, 0.115) if x1 - x0 > y1 - y0 else (0.115, 0.3)
    cuts(cell, "licon", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 0.17, 0.17)
    cuts(cell, "mcon", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 0.17, 0.19)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.4):
    """Four tap strips whose outer edge is the box."""
    tap_strip(cell, kind, x0, y0, x1, y0 + width)
    tap_strip(cell, kind, x0, y1 - width, x1, y1)
    tap_strip(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap_strip(cell, kind, x1 - width, y0 + width, x1, y1 - width)


def deep_nwell(cell, x0, y0, x1, y1, dividers=()):
    """Deep n-well with its n-well ring and n-tap ring, given the ring's outer box.

    The ring reaches 0.4 um outside the deep n-well and 1.03 um inside it (nwell.5a, nwell.6); we
    draw it 2 um wide so that an n-tap fits on it. An n-well bar centred on each divider x splits
    the isolated p-well into nets of their own.
    """
    ring = 2.0
    rect(cell, "dnwell", x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    for box in ((x0, y0, x1, y0 + ring), (x0, y1 - ring, x1, y1), (x0, y0, x0 + ring, y1),
                (x1 - ring, y0, x1, y1), *((x - ring / 2, y0, x + ring / 2, y1) for x in dividers)):
        rect(cell, "nwell", *box)
    tap_ring(cell, "n", x0 + 0.6, y0 + 0.6, x1 - 0.6, y1 - 0.6)
    for x in dividers:
        tap_strip(cell, "n", x - 0.2, y0 + 0.8, x + 0.2, y1 - 0.8)


# MOS rows

STRIP = 0.30     # contacted source/drain strip between two gates
LVT_STRIP = 0.43 # strip between a low-Vt gate and a standard one (lvtn.3a, lvtn.3b)
BUS = 0.30       # met2 bus width
BUS_PITCH = 0.50
COLUMN = 0.26    # met1 column over a strip or a gate


@dataclass
class Segment:
    """One diffusion: strips[i] and strips[i + 1] are the two sides of the finger with gate gates[i].

    l is one gate length or a list of them, one a gate; the gates numbered in lvt are low-Vt.
    """
    w: float
    l: float | list
    strips: list
    gates: list
    lvt: tuple = ()

    def lengths(self):
        return list(self.l) if isinstance(self.l, (list, tuple)) else [self.l] * len(self.gates)

    def plan(self):
        """Strip centres and gate left edges from the segment's left end, and its length."""
        strips, gates, x = [], [], 0.0
        for k, length in enumerate(self.lengths()):
            strip = LVT_STRIP if k and (k in self.lvt) != (k - 1 in self.lvt) else STRIP
            strips.append(x + strip / 2)
            gates.append(x + strip)
            x += strip + length
        strips.append(x + STRIP / 2)
        return strips, gates, x + STRIP


@dataclass
class Row:
    cell: gdstk.Cell
    width: float          # diffusion extent from x = 0
    height: float         # bottom rail centre (y = 0) to top rail centre
    buses: dict = field(default_factory=dict)   # net: [y, ...] of its met2 buses
    diffusion: tuple = (0.0, 0.0)                # bottom and top of the widest diffusion
    bus_width: dict = field(default_factory=dict)


def mos_row(name, kind, segments, bottom=(), top=(), rail=None, wide=None):
    """Segments side by side, sources and drains to met2 buses below, gates to buses above.

    kind is "n" or "p". A strip or gate on the rail net runs to the tap rail that the caller
    draws at y = 0 or y = height. Buses span the diffusion from x = 0; callers extend them.
    wide gives some buses a width of their own; the lowest bus, if wide, gets met1 under its met2.
    """
    cell = gdstk.Cell(name)
    implant = "nsdm" if kind == "n" else "psdm"
    high = max(segment.w for segment in segments)
    wide = wide or {}
    width_of = {net: wide.get(net, BUS) for net in [*bottom, *top]}

    # vertical plan, with the diffusion top at y = 0 until the row moves onto its bottom rail
    level_licon = (0.27, 0.81)
    bottom_bus, y = {}, -high - 0.35
    for net in bottom:
        y -= width_of[net]
        bottom_bus[net] = y
        y -= BUS_PITCH - BUS
    top_bus, y = {}, 1.40
    for net in top:
        top_bus[net] = y
        y += width_of[net] + BUS_PITCH - BUS
    rail_low = min(bottom_bus.values(), default=-high - 0.35) - 0.55
    rail_high = max((y + width_of[net] for net, y in top_bus.items()), default=1.38) + 0.55
    plans = [segment.plan() for segment in segments]
    width = sum(plan[2] for plan in plans) + 0.4 * (len(segments) - 1)

    def column(x, y_from, net, buses, up):
        if net == rail:
            end = rail_high if up else rail_low
        elif net in buses:
            low, high_edge = buses[net], buses[net] + width_of[net]
            end = high_edge + 0.03 if up else low - 0.03
            reach = high_edge - 0.075 if width_of[net] > BUS else low + 0.225
            cuts(cell, "via1", x - 0.075, low + 0.075, x + 0.075, reach, 0.15, 0.17)
        else:
            raise ValueError(f"{name}: no bus for {net}")
        rect(cell, "met1", x - COLUMN / 2, y_from, x + COLUMN / 2, end)

    x = 0.0
    for segment, (strip_x, gate_x, span) in zip(segments, plans):
        w, lengths = segment.w, segment.lengths()
        rect(cell, "diff", x, -w, x + span, 0)

        for k, net in enumerate(segment.strips):
            cx = x + strip_x[k]
            rect(cell, "li1", cx - 0.085, -w, cx + 0.085, 0)
            cuts(cell, "licon", cx - 0.085, -w + 0.08, cx + 0.085, -0.08, 0.17, 0.17)
            cuts(cell, "mcon", cx - 0.085, -w, cx + 0.085, -0.06, 0.17, 0.19)
            column(cx, 0, net, bottom_bus, up=False)

        # Gate contacts alternate between two heights, since 0.27 um poly pads at a 0.45 um
        # pitch would break the 0.21 um poly spacing. A gate length off the 0.01 um grid puts
        # the gate's centre on a half grid step, so the contacts are centred on the grid
        # point beside it, or they come out 0.175 um wide.
        for k, net in enumerate(segment.gates):
            l, left = lengths[k], x + gate_x[k]
            fx = snap(left + l / 2)
            ly = level_licon[k % 2]
            half = max(l / 2, 0.135)
            rect(cell, "poly", left, -w - 0.13, left + l, ly + 0.25)
            rect(cell, "poly", fx - half, ly - 0.08, fx + half, ly + 0.25)
            rect(cell, "licon", fx - 0.085, ly, fx + 0.085, ly + 0.17)
            rect(cell, "li1", fx - 0.085, ly - 0.09, fx + 0.085, ly + 0.26)
            rect(cell, "mcon", fx - 0.085, ly, fx + 0.085, ly + 0.17)
            column(fx, ly - 0.06, net, top_bus, up=True)

        # Neighbours on one gate net also share a poly bar, 0.21 um above the upper pads. The bar
        # ends flush with the outer gates, since two bars that overhang them would come 0.19 um
        # apart at 0.165 um gates.
        k = 0
        for _net, run in itertools.groupby(segment.gates):
            count = len(list(run))
            if count > 1:
                last = k + count - 1
                rect(cell, "poly", x + gate_x[k], 1.27, x + gate_x[last] + lengths[last], 1.47)
                for j in range(k, k + count):
                    rect(cell, "poly", x + gate_x[j], 0.5, x + gate_x[j] + lengths[j], 1.27)
            k += count

        # lvtn over each run of low-Vt gates, edged halfway across the wide strips beside it
        for low, run in itertools.groupby(range(len(lengths)), key=lambda j: j in segment.lvt):
            run = list(run)
            if low:
                first, last = run[0], run[-1]
                end = gate_x[last] + lengths[last]
                left = x + (gate_x[first] - LVT_STRIP / 2 if first else -0.2)
                right = x + (end + LVT_STRIP / 2 if last + 1 < len(lengths) else span + 0.2)
                rect(cell, "lvtn", left, -w - 0.2, right, 0.2)
        x += span + 0.4

    # one implant over the whole row, since gaps between segments would break nsdm.1 and psdm.1
    rect(cell, implant, -0.125, -high - 0.125, width + 0.125, 0.125)
    rect(cell, "npc", -0.2, 0.17, width + 0.2, 1.08)
    buses = {}
    for table in (bottom_bus, top_bus):
        for net, y in table.items():
            rect(cell, "met2", -0.1, y, width + 0.1, y + width_of[net])
            buses.setdefault(net, []).append(y + width_of[net] / 2 - rail_low)
    if bottom and width_of[bottom[-1]] > BUS:
        y = bottom_bus[bottom[-1]]
        rect(cell, "met1", -0.1, y, width + 0.1, y + width_of[bottom[-1]])

    moved = gdstk.Cell(name)
    moved.add(gdstk.Reference(cell, (0, -rail_low)))
    moved.flatten()
    return Row(moved, width, rail_high - rail_low, buses, (-high - rail_low, -rail_low), width_of)


def stack_rows(cell, rows, kind, x, y, left, right):
    """Rows placed upwards with their diffusion at x, inside a tap ring from left to right whose
    bottom edge is y, in an n-well for an n-tap ring. The rails between rows are the ring's cross
    bars. Returns each row's y and the ring's top edge.
    """
    y += 0.2
    placed = []
    tap_strip(cell, kind, left, y - 0.2, right, y + 0.2)
    for row in rows:
        cell.add(gdstk.Reference(row.cell, (x, y)))
        placed.append(y)
        tap_strip(cell, kind, left, y, left + 0.4, y + row.height)
        tap_strip(cell, kind, right - 0.4, y, right, y + row.height)
        y += row.height
        tap_strip(cell, kind, left, y - 0.2, right, y + 0.2)
    if kind == "n":
        rect(cell, "nwell", left - 0.3, placed[0] - 0.5, right + 0.3, y + 0.5)
    return placed + [y + 0.2]


def isolated_wells(cell, wells, x, y):
    """Wells of nfet rows side by side, each an isolated p-well in its own p-tap ring, over one deep
    n-well whose n-well ring has its outer corner at (x, y). The first rows' diffusion tops are
    level. Returns ([(diffusion x, [row y, ...]), ...], n-well ring's outer box).
    """
    tops = [rows[0].diffusion[1] for rows in wells]
    placed, rights, tops_out, left = [], [], [], x + 2.4
    for k, rows in enumerate(wells):
        right = left + 2.8 + max(row.width for row in rows)
        *heights, top = stack_rows(cell, rows, "p", left + 1.4, y + 2.4 + max(tops) - tops[k], left, right)
        placed.append((left + 1.4, heights))
        rights.append(right)
        tops_out.append(top)
        left = right + 2.8
    x1, y1 = rights[-1] + 2.4, max(tops_out) + 2.4
    deep_nwell(cell, x, y, x1, y1, dividers=[right + 1.4 for right in rights[:-1]])
    return placed, (x, y, x1, y1)


def extend_buses(cell, row, x, y, trunks):
    """Carry each of a placed row's buses to its trunk."""
    for net, heights in row.buses.items():
        for height in heights:
            trunks.join(net, x + 0.1, y + height)


class Trunks:
    """Vertical met3 lines, one a net, that the blocks' met2 buses drop onto."""

    PITCH = 0.8

    def __init__(self, cell, nets, x=0.0):
        self.cell, self.x = cell, {net: x + 0.4 + self.PITCH * k for k, net in enumerate(nets)}
        self.right = x + self.PITCH * len(nets)
        self.low, self.high = math.inf, -math.inf

    def join(self, net, x, y, via1=False):
        """met2 from the trunk to x at height y, and via1 down at x if asked."""
        tx, reach = self.x[net], 0.25 if via1 else 0.0
        ends = (tx - 0.25, x + reach) if x >= tx else (x - reach, tx + 0.25)
        rect(self.cell, "met2", ends[0], y - BUS / 2, ends[1], y + BUS / 2)
        rect(self.cell, "via2", tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
        if via1:
            rect(self.cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.low, self.high = min(self.low, y), max(self.high, y)

    def lift(self, net, x, y):
        """met4 from the trunk to x at height y, 0.5 um wide."""
        tx = self.x[net]
        rect(self.cell, "met4", min(tx, x) - 0.25, y - 0.25, max(tx, x) + 0.25, y + 0.25)
        rect(self.cell, "via3", tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
        self.low, self.high = min(self.low, y), max(self.high, y)

    def draw(self, ports=()):
        for net, x in self.x.items():
            rect(self.cell, "met3", x - 0.2, self.low - 1.0, x + 0.2, self.high + 1.0)
            if net in ports:
                label(self.cell, net, "met3", x, self.low - 0.5)


def interleave(counts):
    """Spread each kind evenly along one sequence (nearly symmetric about its middle)."""
    keyed = sorted(((k + 0.5) / count, order, kind)
                   for order, (kind, count) in enumerate(counts.items()) for k in range(count))
    return [kind for *_, kind in keyed]


def common_source_units(source, devices):
    """Units of two fingers around one drain strip for devices that share a source.

    devices: {name: (drain, gate, fingers)}. Odd leftovers of two devices on one drain share a
    unit; a last odd finger on a drain becomes a half unit, which ends a row.
    Returns (units, halves), each unit (drain, left gate, right gate), each half (drain, gate).
    """
    counts, kinds, spare = {}, {}, {}
    for name, (drain, gate, fingers) in devices.items():
        counts[name], kinds[name] = fingers // 2, (drain, gate, gate)
        if fingers % 2:
            spare.setdefault(drain, []).append(gate)
    halves = []
    for drain, gates in spare.items():
        while len(gates) >= 2:
            kind = f"{drain}:{gates[0]}:{gates[1]}"
            counts[kind], kinds[kind] = counts.get(kind, 0) + 1, (drain, gates.pop(0), gates.pop(0))
        halves += [(drain, gate) for gate in gates]
    return [kinds[kind] for kind in interleave(counts)], halves


def mos_array(name, kind, w, l, source, devices, rows, bottom, top, rail, dummies=2, wide=None):
    """Common-source devices interdigitated over several rows, with dummy fingers at the row ends.

    Every other row runs backwards, which brings each device's centroid to within about 0.6 um
    of the array's middle. A dummy has gate, drain and source on the source net, so LVS drops it.
    Half units go to the middle rows. Returns the rows, to be stacked with stack_rows.
    """
    units, halves = common_source_units(source, devices)
    if len(halves) > rows:
        raise ValueError(f"{name}: more odd drains than rows")
    middle = (rows - len(halves)) // 2
    result = []
    for r in range(rows):
        strips, gates = [source] * (dummies + 1), [source] * dummies
        chunk = units[len(units) * r // rows:len(units) * (r + 1) // rows]
        for drain, left_gate, right_gate in chunk[::-1] if r % 2 else chunk:
            strips += [drain, source]
            gates += [left_gate, right_gate]
        # A half unit ends its diffusion on the drain, so that row's right dummies stand apart.
        if middle <= r < middle + len(halves):
            drain, gate = halves[r - middle]
            segments = [Segment(w, l, strips + [drain], gates + [gate]),
                        Segment(w, l, [source] * (dummies + 1), [source] * dummies)]
        else:
            segments = [Segment(w, l, strips + [source] * dummies, gates + [source] * dummies)]
        result.append(mos_row(f"{name}_row{r}", kind, segments, bottom, top, rail, wide))
    return result


def cascode_row(name, w, source, units, bottom, top, rail, wide=None, dummies=2):
    """Cascoded nfet units on one diffusion, with dummy fingers at both ends.

    A unit (gate, middle, cascode, drain, (gate length, cascode length)) reads source | gate |
    middle | cascode | drain | cascode | middle | gate | source, with low-Vt cascode gates. The
    middle strips are contacted and bussed, because LVS merges only fingers that share all
    their nets. The dummies take the first unit's gate length.
    """
    strips, gates = [source] * (dummies + 1), [source] * dummies
    length = [units[0][4][0]] * dummies
    for gate, middle, cascode, drain, (gate_length, cascode_length) in units:
        strips += [middle, drain, middle, source]
        gates += [gate, cascode, cascode, gate]
        length += [gate_length, cascode_length, cascode_length, gate_length]
    strips += [source] * dummies
    gates += [source] * dummies
    length += [units[0][4][0]] * dummies
    lvt = tuple(dummies + 4 * k + j for k in range(len(units)) for j in (1, 2))
    return mos_row(name, "n", [Segment(w, length, strips, gates, lvt)], bottom, top, rail, wide)


# passive devices

def res_high_po(name, w, l):
    """res_high_po body of w by l along y from y = 0, with its 2 um end contacts in met1.

    The 66/13 marker is exactly l long: Magic extracts l + 0.16 from the body it sees, which is
    the marker less 0.08 um at each end. Returns (cell, (x, y) of the lower and upper met1 pads).
    """
    cell = gdstk.Cell(name)
    half = w / 2
    rect(cell, "res", -half, 0, half, l)
    rect(cell, "poly", -half, -2.08, half, l + 2.08)
    rect(cell, "rpm", -max(half + 0.29, 0.635), -2.28, max(half + 0.29, 0.635), l + 2.28)
    rect(cell, "psdm", -half - 0.11, -2.19, half + 0.11, l + 2.19)
    rect(cell, "npc", -half - 0.095, -2.175, half + 0.095, l + 2.175)
    # 0.19 x 2 um contact slots 0.52 um apart, as Magic draws them on a poly resistor
    slots = max(1, math.floor((w - 0.16 + 0.52) / 0.71 + 1e-6))
    first = -(slots * 0.19 + (slots - 1) * 0.52) / 2
    pads = []
    for y0, y1 in ((-2.0, 0), (l, l + 2.0)):
        for k in range(slots):
            rect(cell, "licon", first + 0.71 * k, y0, first + 0.71 * k + 0.19, y1)
        rect(cell, "li1", -half, y0 - 0.08, half, y1 + 0.08)
        if w > 1.0:
            cuts(cell, "mcon", -half + 0.1, y0 + 0.01, half - 0.1, y1 - 0.01, 0.17, 0.19)
        else:
            columns = 2 if w > 0.6 else 1
            for c in range(columns):
                cx = -0.18 * (columns - 1) + 0.36 * c
                cuts(cell, "mcon", cx - 0.085, y0 + 0.01, cx + 0.085, y1 - 0.01, 0.17, 0.19)
        rect(cell, "met1", -max(half - 0.05, 0.145), y0 - 0.055, max(half - 0.05, 0.145), y1 + 0.05)
        pads.append((0.0, (y0 + y1) / 2))
    return cell, pads


def cap_mim(name, w, l):
    """cap_mim_m3_1 of w by l: capm on a met3 bottom plate, via3 to a met4 top plate.

    The capm corner is at the origin. Callers reach the top plate in met4 and the bottom plate
    by widening its met3. Magic wants unrelated met3 at least 1.34 um from the capm (capm.11).
    """
    cell = gdstk.Cell(name)
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "met3", -0.2, -0.2, w + 0.2, l + 0.2)
    rect(cell, "met4", 0.2, 0.2, w - 0.2, l - 0.2)
    cuts(cell, "via3", 0.3, 0.3, w - 0.3, l - 0.3, 0.2, 0.2)
    return cell


# core wiring

def wire(cell, layer, width, *points):
    """A Manhattan path through the points, width wide, with square ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def dot(cell, cut, x, y):
    """One via1 or via2 at (x, y), with metal pads that enclose it by 0.1 um each way."""
    size, lower, upper = {"via1": (0.15, "met1", "met2"), "via2": (0.2, "met2", "met3")}[cut]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in (lower, upper):
        rect(cell, layer, x - size / 2 - 0.1, y - size / 2 - 0.1, x + size / 2 + 0.1, y + size / 2 + 0.1)


def via(cell, x, y, bottom, top, size=0.6):
    """A square via stack centred at (x, y)."""
    via_stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)
