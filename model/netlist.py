"""SPICE netlist reading for the model fit: subcircuits, flattening and the LNA's RF devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
GROUNDS = ("vss", "vssin", "vss2")
RF_NETS = ("rfin", "s1", "d1", "dm1", "lg_a", "lg_b", "d2", "dm2", "lb_a", "lb_b", "d3", "dm3",
           "dsh", "rfout")


class NetlistError(RuntimeError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Element:
    path: str
    kind: str
    model: str
    nets: list
    params: dict
    value: float = 0.0


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subckts.setdefault(current.name, current)
                current = None
            elif current is not None:
                current.lines.append(line)
    return subckts


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def split_instance(words):
    params = {}
    rest = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            rest.append(word)
    return rest[:-1], rest[-1], params


def flatten(subckts, top):
    """Kit devices and plain capacitors of top, with nets named from top's own nets down."""
    elements = []

    def walk(name, nets, prefix):
        cell = subckts[name]
        local = dict(zip(cell.ports, nets))

        def net(n):
            return local.get(n, n if not prefix else f"{prefix}.{n}")

        for line in cell.lines:
            words = line.split()
            letter = words[0][0].lower()
            if letter == "x":
                pins, model, params = split_instance(words)
                pins = [net(p) for p in pins]
                path = words[0].lower() if not prefix else f"{prefix}.{words[0].lower()}"
                if model.startswith(KIT_PREFIX):
                    elements.append(Element(path, "kit", model, pins, params))
                elif model in subckts:
                    if len(pins) != len(subckts[model].ports):
                        raise NetlistError(f"{path}: {len(pins)} pins for {model}")
                    walk(model, pins, path)
                else:
                    raise NetlistError(f"{path}: unknown subcircuit {model}")
            elif letter == "c":
                path = words[0].lower() if not prefix else f"{prefix}.{words[0].lower()}"
                elements.append(Element(path, "c", "", [net(words[1]), net(words[2])], {},
                                        number(words[3])))
            elif letter in "rlvi":
                raise NetlistError(f"{name}: element {words[0]} is not expected in the core")
            elif letter == ".":
                continue
            else:
                raise NetlistError(f"{name}: cannot read {line}")

    top_cell = subckts[top]
    walk(top, top_cell.ports, "")
    return elements


def is_nfet(element):
    return element.kind == "kit" and element.model.startswith(KIT_PREFIX + "nfet")


def width(element):
    return number(element.params.get("w", element.params.get("W", "0")))


def largest(candidates, what):
    if not candidates:
        raise NetlistError(f"no device found for {what}")
    return max(candidates, key=width)


def other_side(device, net):
    drain, _, source, _ = device.nets
    if drain == net:
        return source
    if source == net:
        return drain
    raise NetlistError(f"{device.path} does not touch {net}")


def rf_devices(elements):
    """M1, the two gain devices and their cascodes, found by what they connect."""
    nfets = [e for e in elements if is_nfet(e)]

    def touching(net, model=None):
        return [e for e in nfets if net in (e.nets[0], e.nets[2])
                and (model is None or e.model == model)]

    m1 = largest([e for e in touching("s1") if e.nets[1] != "s1"], "M1")
    replica = largest([e for e in touching("s1") if e.nets[1] != "s1" and e is not m1], "M1's replica")
    devices = {"m1": m1, "mr1": replica}
    for stage, gate in ((2, "lg_b"), (3, "lb_b")):
        bottom = largest([e for e in nfets if e.nets[1] == gate], f"M{stage}")
        grounds = [n for n in (bottom.nets[0], bottom.nets[2]) if n in GROUNDS]
        if len(grounds) != 1:
            raise NetlistError(f"{bottom.path}: no single ground terminal")
        middle = other_side(bottom, grounds[0])
        cascode = largest([e for e in touching(middle, KIT_PREFIX + "nfet_01v8_lvt")
                           if e is not bottom], f"M{stage} cascode")
        devices[f"m{stage}"] = bottom
        devices[f"m{stage}c"] = cascode
    return devices


def output_switch(elements):
    """The high-gain shunt: every nfet from rfout to ground whose gate is driven from off the RF path."""
    switch = []
    for element in elements:
        if not is_nfet(element):
            continue
        drain, gate, source, _ = element.nets
        ends = {drain, source}
        if "rfout" in ends and len(ends) == 2 and ends - {"rfout"} <= set(GROUNDS) \
                and gate not in RF_NETS + GROUNDS:
            switch.append(element)
    if not switch:
        raise NetlistError("no output switch: no nfet with its drain on rfout, its source on ground "
                           "and its gate off the RF nets")
    return switch
