"""Fit the LNA's Verilog-A model from block benches at one corner and compare it with the LNA.

Runs as a sign-off command bench: SIGNOFF_NETLIST holds the core (extracted, or the stage cells
of the schematic), SIGNOFF_HEADER the corner's models. Prints figures as "name = number".
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.netlist import (GROUNDS, NetlistError, flatten, number, output_switch,  # noqa: E402
                           read_subckts, rf_devices)
from rfmeas.batch import SPICEINIT, SpiceError, run_ngspice  # noqa: E402
from rfmeas.gmid import GmidError, gmid_within_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lna_core", "cg_stage", "cs_stage2", "cs_stage3", "bias_bank", "bbgen"]
BOLTZMANN = 1.380649e-23
F_COMPARE = 1.6e9
SWEEP = 0.3

PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class FitError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise FitError("not set: " + " ".join(missing))
    return {n: os.environ[n] for n in names}


# ngspice

def run(folder, name, deck, osdi=None):
    init = SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    try:
        log = run_ngspice(folder, name, deck, init)
    except SpiceError as exc:
        raise FitError(str(exc)) from exc
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def require(values, names, where):
    missing = [n for n in names if n not in values]
    if missing:
        raise FitError(f"{where}: ngspice printed no {' '.join(missing[:8])}")
    bad = [n for n in names if not math.isfinite(values[n])]
    if bad:
        raise FitError(f"{where}: not finite: {' '.join(bad)}")
    return values


# the core and its devices

def core_sources(netlist):
    defined = read_subckts([netlist])
    extra = [ROOT / "cells" / f"{cell}.spice" for cell in CELLS if cell not in defined]
    return [Path(netlist)] + extra


def lna_includes(sources):
    lines = [f".include {path}" for path in sources]
    lines += [f".include {ROOT / 'cells' / 'ind_q10.spice'}"]
    return lines


INDUCTORS = {}


def inductors():
    """The six inductors of cells/lna.spice, name to (nets, henries)."""
    if not INDUCTORS:
        subckts = read_subckts([ROOT / "cells" / "lna.spice"])
        for line in subckts["lna"].lines:
            words = line.split()
            if words[0].lower().startswith("xl"):
                value = [w for w in words if w.lower().startswith("ind=")][0].split("=")[1]
                INDUCTORS[words[0].lower()] = (words[1:3], number(value))
        if len(INDUCTORS) != 6:
            raise FitError(f"cells/lna.spice: {len(INDUCTORS)} inductors, expected 6")
    return INDUCTORS


CORE_PORTS = ("rfin", "s1", "d1", "vd1", "lg_a", "lg_b", "d2", "vd2", "lb_a", "lb_b", "d3", "vd3",
              "rfout", "mode", "ibias", "vpw", "pw", "vdd")


def lna_lines():
    """The LNA flat at top level: the core and its inductors, supply, reference and mode."""
    lines = ["xcore " + " ".join(CORE_PORTS) + " 0 0 0 lna_core"]
    for name, (nets, henries) in inductors().items():
        a, b = ("0" if n in GROUNDS else n for n in nets)
        lines.append(f"{name} {a} {b} ind_q10 ind={henries:.6g}")
    lines += ["vdd vdd 0 {vdd}", "iref vdd ibias 20u", "vmode mode 0 {vdd}", "vbody vpw pw 0"]
    return lines


def probe_net(net):
    return f"v({net})" if net in CORE_PORTS else f"v(xcore.{net})"


def var(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


# operating point of the LNA

def operating_points(env, sources, elements, folder):
    nets = sorted({n for e in elements for n in e.nets} - set(GROUNDS))
    lines = ["* operating point of the LNA, both modes", f".include {env['SIGNOFF_HEADER']}"]
    lines += lna_includes(sources)
    lines += ["vrfin rfin 0 0", "rrfout rfout 0 50"] + lna_lines()
    lines += [".control", "op"]
    for mode in "hl":
        if mode == "l":
            lines += ["alter vmode dc = 0", "op"]
        for net in nets:
            lines.append(f"let {var('v_' + mode + '_' + net)} = {probe_net(net)}")
            lines.append(f"print {var('v_' + mode + '_' + net)}")
    lines += [".endc", ".end"]
    deck = "\n".join(lines).replace("{vdd}", env["SIGNOFF_VDD"]) + "\n"
    values = run(folder, "op.cir", deck)
    points = {}
    for mode in "hl":
        names = [var(f"v_{mode}_{net}") for net in nets]
        require(values, names, "op")
        points[mode] = {net: values[var(f"v_{mode}_{net}")] for net in nets}
        for ground in GROUNDS:
            points[mode][ground] = 0.0
    return points


# stage blocks

def oriented(device, voltages):
    """Instance words with the drain on the higher terminal, and its four nets' voltages."""
    drain, gate, source, bulk = device.nets
    params = dict(device.params)
    if voltages[drain] < voltages[source]:
        drain, source = source, drain
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in params or b in params:
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return (drain, gate, source, bulk), text


DEVICES = ("m1", "mr1", "m2", "m2c", "m3", "m3c")
DEVICE_PROBES = ("gm", "gmbs", "gds", "id", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd",
                 "capbs", "cdb", "csb", "vgs", "vds", "vbs")


def block_bias(devices, v):
    """Each stage's oriented devices and the voltages that hold its terminals."""
    (d, g, s, b), params = oriented(devices["m1"], v)
    (dr, gr, _, _), replica = oriented(devices["mr1"], v)
    bias = {1: {"gate": v[g], "source": v[s], "drain": v[d], "well": v[b], "params": params,
                "replica_gate": v[gr], "replica_drain": v[dr], "replica": replica}}
    for k in (2, 3):
        (_, gb, _, bb), bottom = oriented(devices[f"m{k}"], v)
        (dc, gc, _, _), cascode = oriented(devices[f"m{k}c"], v)
        bias[k] = {"gate": v[gb], "source": 0.0, "drain": v[dc], "well": v[bb],
                   "cascode_gate": v[gc], "params": bottom, "cascode": cascode}
    return bias


def block_deck(env, devices, bias, mode):
    """Each stage alone: its devices from the netlist, every terminal held at the LNA's bias."""
    lines = [f"* stage blocks, mode {mode}", f".include {env['SIGNOFF_HEADER']}"]

    # stage 1, common gate, drain current into a 1 ohm sense
    one = bias[1]
    lines += [f"vg1 g1 0 dc {one['gate']:.9g} ac 1", f"vs1 s1 0 dc {one['source']:.9g}",
              f"vw1 w1 0 dc {one['well']:.9g}", f"vd1 n1 0 dc {one['drain']:.9g}",
              "rn1 n1 dd1 1 noisy=0", f"xm1 dd1 g1 s1 w1 {devices['m1'].model} {one['params']}"]

    # M1's replica, sharing s1 and the well
    lines += [f"vgr gr 0 dc {one['replica_gate']:.9g}", f"vdr nr 0 dc {one['replica_drain']:.9g}",
              "rnr nr ddr 1 noisy=0", f"xmr1 ddr gr s1 w1 {devices['mr1'].model} {one['replica']}"]

    # stages 2 and 3, cascoded
    for k in (2, 3):
        stage = bias[k]
        lines += [f"vg{k} g{k} 0 dc {stage['gate']:.9g} ac 1", f"vw{k} w{k} 0 dc {stage['well']:.9g}",
                  f"vc{k} c{k} 0 dc {stage['cascode_gate']:.9g}",
                  f"vd{k} n{k} 0 dc {stage['drain']:.9g}", f"rn{k} n{k} dd{k} 1 noisy=0",
                  f"xm{k} x{k} g{k} 0 w{k} {devices[f'm{k}'].model} {stage['params']}",
                  f"xm{k}c dd{k} c{k} x{k} w{k} {devices[f'm{k}c'].model} {stage['cascode']}"]

    lines += [".control", "op"]
    for name in DEVICES:
        for probe in DEVICE_PROBES:
            model = devices[name].model
            lines += [f"let {name}_{probe} = @m.x{name}.m{model}[{probe}]", f"print {name}_{probe}"]
    for k in (1, 2, 3):
        lines += [f"let i{k}_op = -i(vd{k})", f"print i{k}_op"]

    # small-signal transfer and output noise of each block at the compare frequency
    lines += [f"ac lin 1 {F_COMPARE:.6g} {F_COMPARE:.6g}"]
    for k in (2, 3):
        lines += [f"let y21_{k} = mag(v(dd{k}))", f"print y21_{k}"]
    band = f"lin 3 {F_COMPARE - 1e7:.6g} {F_COMPARE + 1e7:.6g}"
    for k, output in enumerate(("dd1", "dd2", "dd3", "ddr"), 1):
        source = f"vg{k}" if k < 4 else "vg1"
        lines += [f"noise v({output}) {source} {band}", f"setplot noise{2 * k - 1}",
                  f"let sout_{k} = onoise_spectrum[1] * onoise_spectrum[1]", f"print sout_{k}"]

    # dc transfer of each block against its gate, and against its drain
    for k in (1, 2, 3):
        gate = bias[k]["gate"]
        lines += [f"dc vg{k} {gate - SWEEP:.6g} {gate + SWEEP:.6g} 0.005",
                  f"wrdata transfer{k}_{mode}.dat -i(vd{k})", "setplot const"]
    for k in (1, 2, 3):
        low, high = bias[k]["source"] + 0.02, bias[k]["drain"] + SWEEP
        lines += [f"dc vd{k} {low:.6g} {high:.6g} 0.005",
                  f"wrdata drain{k}_{mode}.dat -i(vd{k})", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_transfer(path):
    if not path.is_file():
        raise FitError(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 50:
        raise FitError(f"{path}: unreadable transfer")
    return data[:, 0], data[:, 1]


def ekv(v, scale, vt, nvt, theta):
    x = np.clip((v - vt) / nvt, -60, 60)
    soft = np.where(x > 40, x, np.log1p(np.exp(x)))
    return scale * soft * soft / (1 + theta * soft)


def fit_transfer(vg, current, vop, iop):
    """EKV-like shape through the stage's dc transfer, weighted to the bias point."""
    weight = 1 / (0.05 * iop + np.abs(current))
    weight *= np.exp(-((vg - vop) / 0.2) ** 2) + 0.2

    def residual(p):
        return (ekv(vg, *p) - current) * weight

    start = [iop, vop - 0.1, 0.05, 0.2]
    result = least_squares(residual, start, bounds=([0, vop - 1, 0.005, 0], [np.inf, vop + 0.5, 0.5, 20]))
    if not result.success:
        raise FitError(f"transfer fit failed: {result.message}")
    return result.x


def knee(v, v0, width):
    x = np.clip((v - v0) / width, -60, 60)
    return np.tanh(np.where(x > 40, x, np.log1p(np.exp(x))))


def fit_knee(vds, current, vdsop, iop):
    """Knee of the output characteristic, with a linear term for the output conductance."""
    def residual(p):
        v0, width, slope = p
        shape = knee(vds, v0, width) / knee(vdsop, v0, width) * (1 + slope * (vds - vdsop))
        return shape - current / iop

    result = least_squares(residual, [vdsop / 3, 0.05, 0.5],
                           bounds=([-0.5, 0.005, -5], [vdsop, 0.5, 20]))
    if not result.success:
        raise FitError(f"knee fit failed: {result.message}")
    return result.x


def stage_parameters(env, devices, point, mode, folder):
    bias = block_bias(devices, point)
    deck = block_deck(env, devices, bias, mode)
    values = run(folder, f"blocks_{mode}.cir", deck)
    names = [f"{n}_{p}" for n in DEVICES for p in DEVICE_PROBES]
    names += ["y21_2", "y21_3", "sout_1", "sout_2", "sout_3", "sout_4", "i1_op", "i2_op", "i3_op"]
    require(values, names, f"blocks_{mode}")
    x = values
    kt4 = 4 * BOLTZMANN * (float(env["SIGNOFF_TEMP"]) + 273.15)

    def caps(n):
        return {"cgs": x[f"{n}_cgso"] - x[f"{n}_cgs"], "cgd": x[f"{n}_cgdo"] - x[f"{n}_cgd"],
                "cgb": x[f"{n}_cgbo"] - x[f"{n}_cgb"], "csb": x[f"{n}_capbs"] - x[f"{n}_csb"],
                "cdb": x[f"{n}_capbd"] - x[f"{n}_cdb"]}

    p = {}
    c = caps("m1")
    p.update({"gm1": x["m1_gm"], "gmb1": x["m1_gmbs"], "gds1": x["m1_gds"], "cgs1": c["cgs"],
              "cgd1": c["cgd"], "cgb1": c["cgb"], "csb1": c["csb"], "cdb1": c["cdb"],
              "gamma1": x["sout_1"] / (kt4 * x["m1_gm"])})
    r = caps("mr1")
    p.update({"gmr1": x["mr1_gm"], "gsr1": x["mr1_gm"] + x["mr1_gmbs"] + x["mr1_gds"],
              "cr1": r["cgs"] + r["csb"], "gammar1": x["sout_4"] / (kt4 * x["mr1_gm"])})
    for k in (2, 3):
        b, c = caps(f"m{k}"), caps(f"m{k}c")
        gm = x[f"m{k}_gm"]
        p.update({f"gm{k}": gm, f"gmb{k}": x[f"m{k}_gmbs"], f"gds{k}": x[f"m{k}_gds"],
                  f"cgs{k}": b["cgs"], f"cgd{k}": b["cgd"], f"cgb{k}": b["cgb"], f"cdb{k}": b["cdb"],
                  f"csb{k}": b["csb"], f"gmc{k}": x[f"m{k}c_gm"], f"gmbc{k}": x[f"m{k}c_gmbs"],
                  f"gdsc{k}": x[f"m{k}c_gds"], f"cgsc{k}": c["cgs"], f"cgdc{k}": c["cgd"],
                  f"cgbc{k}": c["cgb"], f"cdbc{k}": c["cdb"], f"csbc{k}": c["csb"],
                  f"gamma{k}": x[f"sout_{k}"] / x[f"y21_{k}"] ** 2 * gm / kt4})

    # compression from each block's dc transfer
    for k, name in ((1, "m1"), (2, "m2"), (3, "m3")):
        vg, current = read_transfer(folder / f"transfer{k}_{mode}.dat")
        vgs_op = x[f"{name}_vgs"]
        vsource = bias[k]["gate"] - vgs_op
        scale, vt, nvt, theta = fit_transfer(vg - vsource, current, vgs_op, x[f"i{k}_op"])
        p.update({f"vop{k}": vgs_op, f"vt{k}": vt, f"nvt{k}": nvt, f"theta{k}": theta})
        fitted = ekv(vg - vsource, scale, vt, nvt, theta)
        near = np.abs(vg - vsource - vgs_op) < 0.15
        scale_to = np.maximum(current[near], x[f"i{k}_op"])
        p[f"transfer_error{k}"] = float(np.max(np.abs(fitted[near] - current[near]) / scale_to))

    # drain headroom from each block's drain sweep
    for k in (1, 2, 3):
        vd, current = read_transfer(folder / f"drain{k}_{mode}.dat")
        vds, vdsop = vd - bias[k]["source"], bias[k]["drain"] - bias[k]["source"]
        v0, width, _ = fit_knee(vds, current, vdsop, x[f"i{k}_op"])
        p.update({f"iop{k}": x[f"i{k}_op"], f"vdsop{k}": vdsop, f"vknee{k}": v0, f"wknee{k}": width})

    p["devices"] = {n: {q: x[f"{n}_{q}"] for q in DEVICE_PROBES} for n in DEVICES}
    return p


# high-gain output switch

def switch_feed(elements, switch):
    """The kit resistors that drive the switch's gate."""
    gates = {device.nets[1] for device in switch}
    return [e for e in elements if passive_kind(e) == "r" and gates & set(e.nets[:2])]


def switch_deck(env, switch, feed, point, mode):
    """The switch alone at the LNA's bias: its drain on a 1 ohm sense, its gate behind its own feed."""
    floating = {device.nets[1] for device in switch} & {n for e in feed for n in e.nets[:2]}

    def node(net):
        if net in GROUNDS:
            return "0"
        return "dd" if net == "rfout" else "n_" + var(net)

    lines = [f"* output switch, mode {mode}", f".include {env['SIGNOFF_HEADER']}",
             f"vd n 0 dc {point['rfout']:.9g} ac 1", "rn n dd 1 noisy=0"]
    held = sorted({n for e in switch + feed for n in e.nets} - set(GROUNDS) - {"rfout"} - floating)
    lines += [f"v_{var(net)} {node(net)} 0 dc {point[net]:.9g}" for net in held]
    for k, element in enumerate(switch + feed):
        nets = " ".join(node(n) for n in element.nets)
        params = " ".join(f"{key}={value}" for key, value in element.params.items())
        lines.append(f"x{k} {nets} {element.model} {params}")

    lines += [".control", "op", f"ac lin 1 {F_COMPARE:.6g} {F_COMPARE:.6g}",
              "let sense = v(dd)", "let y = 1 / sense - 1", "let yr = real(y)", "let yi = imag(y)",
              "let sense_sq = mag(sense) * mag(sense)", "print yr", "print yi", "print sense_sq",
              f"noise v(dd) vd lin 3 {F_COMPARE - 1e7:.6g} {F_COMPARE + 1e7:.6g}", "setplot noise1",
              "let sout = onoise_spectrum[1] * onoise_spectrum[1]", "print sout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_parameters(env, switch, feed, point, mode, folder):
    """Conductance, capacitance and noise conductance of the switch at rfout in one mode."""
    values = run(folder, f"switch_{mode}.cir", switch_deck(env, switch, feed, point, mode))
    x = require(values, ["yr", "yi", "sense_sq", "sout"], f"switch_{mode}")
    kt4 = 4 * BOLTZMANN * (float(env["SIGNOFF_TEMP"]) + 273.15)

    # The 1 ohm sense is not a short beside the switch's 30 ohm, so its noise voltage is referred
    # back through the same divider that the ac sense voltage measures.
    return {"gsw": x["yr"], "csw": x["yi"] / (2 * math.pi * F_COMPARE),
            "gnsw": x["sout"] / x["sense_sq"] / kt4}


# passives of the core, each at this corner

NODES = ("rfin", "s1", "d1", "vd1", "lg_a", "lg_b", "d2", "vd2", "lb_a", "lb_b", "d3", "vd3",
         "rfout", "dm1", "dm2", "dm3", "dsh")
MODEL_NODE = {"lg_a": "lga", "lg_b": "g2", "lb_a": "lba", "lb_b": "g3"}

PASSIVES = {
    ("c", "rfin", "s1"): "cin", ("c", "g1", "gnd"): "cb1", ("r", "g1", "gnd"): "rb1",
    ("c", "w1", "gnd"): "cw1", ("r", "w1", "gnd"): "rw1", ("r", "d1", "dm1"): "r1",
    ("c", "dm1", "gnd"): "cp1", ("c", "dm1", "lga"): "c1", ("r", "g2", "gnd"): "rb2",
    ("r", "d2", "dm2"): "r2", ("r", "dm2", "vd2"): "rq2", ("c", "dm2", "gnd"): "cp2",
    ("c", "dm2", "lba"): "c2", ("r", "g3", "gnd"): "rb3", ("r", "d3", "dm3"): "r3",
    ("c", "dm3", "rfout"): "cout", ("r", "dm3", "dsh"): "rsh", ("c", "dsh", "gnd"): "csh",
    ("r", "gnd", "vd1"): "rf1", ("c", "gnd", "vd1"): "cf1",
    ("r", "gnd", "vd2"): "rf2", ("c", "gnd", "vd2"): "cf2", ("r", "gnd", "vd3"): "rf3",
    ("c", "gnd", "vd3"): "cf3",
    ("c", "vc2", "gnd"): "cc2", ("r", "vc2", "gnd"): "rc2", ("c", "w2", "gnd"): "cw2",
    ("r", "w2", "gnd"): "rw2", ("c", "vc3", "gnd"): "cc3", ("r", "vc3", "gnd"): "rc3",
    ("c", "w3", "gnd"): "cw3", ("r", "w3", "gnd"): "rw3",
}
PASSIVE_KEYS = {(key[0],) + tuple(sorted(key[1:])): name for key, name in PASSIVES.items()}


def node_map(devices):
    nodes = {n: MODEL_NODE.get(n, n) for n in NODES}
    m1 = devices["m1"]
    nodes[m1.nets[1]] = "g1"
    nodes[m1.nets[3]] = "w1"
    for k in (2, 3):
        bottom, cascode = devices[f"m{k}"], devices[f"m{k}c"]
        middle = [n for n in (bottom.nets[0], bottom.nets[2]) if n not in GROUNDS][0]
        nodes[middle] = f"x{k}"
        nodes[cascode.nets[1]] = f"vc{k}"
        nodes[bottom.nets[3]] = f"w{k}"
    return nodes


def passive_kind(element):
    if "cap_mim" in element.model:
        return "c"
    if element.model.startswith("sky130_fd_pr__res"):
        return "r"
    return None


def passives(env, elements, nodes, folder):
    """Every kit resistor and MIM cap that touches a model node, simulated on its own."""
    found = []
    for element in elements:
        kind = passive_kind(element)
        if kind is None:
            continue
        a, b = (nodes.get(n, "gnd") for n in element.nets[:2])
        if a == "gnd" and b == "gnd":
            continue
        key = (kind,) + tuple(sorted((a, b)))
        if key not in PASSIVE_KEYS:
            raise FitError(f"{element.path} ({element.model} on {element.nets[:2]}) has no place "
                           "in the model")
        found.append((PASSIVE_KEYS[key], element))

    lines = ["* passives of the core at this corner", f".include {env['SIGNOFF_HEADER']}"]
    for k, (_, element) in enumerate(found):
        params = " ".join(f"{key}={value}" for key, value in element.params.items())
        body = " 0" if len(element.nets) > 2 else ""
        lines += [f"vp{k} p{k} 0 dc 0 ac 1", f"xp{k} p{k} 0{body} {element.model} {params}"]
    lines += [".control", f"ac lin 1 {F_COMPARE:.6g} {F_COMPARE:.6g}"]
    for k in range(len(found)):
        lines += [f"let yr{k} = real(-i(vp{k}))", f"let yi{k} = imag(-i(vp{k}))",
                  f"print yr{k}", f"print yi{k}"]
    lines += [".endc", ".end"]
    values = run(folder, "passives.cir", "\n".join(lines) + "\n")
    require(values, [f"y{p}{k}" for k in range(len(found)) for p in "ri"], "passives")

    omega = 2 * math.pi * F_COMPARE
    capacitance, conductance = {}, {}
    for k, (name, element) in enumerate(found):
        y = complex(values[f"yr{k}"], values[f"yi{k}"])
        if passive_kind(element) == "c":
            capacitance[name] = capacitance.get(name, 0.0) + y.imag / omega
        else:
            conductance[name] = conductance.get(name, 0.0) + 1 / (1 / y).real
    totals = dict(capacitance)
    totals.update({name: 1 / g for name, g in conductance.items()})
    missing = sorted(set(PASSIVES.values()) - set(totals))
    if missing:
        raise FitError("no device found for " + " ".join(missing))
    return totals


# Extracted couplings between two model nodes join the element that spans them
COUPLINGS = {("rfin", "s1"): "cin", ("dm1", "lga"): "c1", ("dm2", "lba"): "c2",
             ("dm3", "rfout"): "cout", ("dm1", "s1"): "cds1", ("s1", "w1"): "csb1",
             ("g1", "w1"): "cgb1", ("g1", "s1"): "cgs1", ("dm1", "g1"): "cgd1", ("dm1", "w1"): "cdb1"}
for k in (2, 3):
    COUPLINGS.update({(f"g{k}", f"x{k}"): f"cgd{k}", (f"g{k}", f"w{k}"): f"cgb{k}",
                      (f"x{k}", f"w{k}"): f"cdb{k}", (f"vc{k}", f"x{k}"): f"cgsc{k}",
                      (f"vc{k}", f"dm{k}"): f"cgdc{k}", (f"vc{k}", f"w{k}"): f"cgbc{k}",
                      (f"dm{k}", f"w{k}"): f"cdbc{k}", (f"dm{k}", f"x{k}"): f"cdsc{k}"})
COUPLINGS = {tuple(sorted(pair)): name for pair, name in COUPLINGS.items()}


def wiring(elements, nodes):
    """Plain capacitors of the extraction: to ground at their model node, or across an element."""
    to_ground, across = {}, {}
    lumped = 0.0
    for element in elements:
        if element.kind != "c":
            continue
        a, b = sorted(nodes.get(n, "gnd") for n in element.nets)
        if a == "gnd" and b == "gnd":
            continue
        if "gnd" in (a, b):
            node = b if a == "gnd" else a
            to_ground[node] = to_ground.get(node, 0.0) + element.value
        elif (a, b) in COUPLINGS:
            name = COUPLINGS[(a, b)]
            across[name] = across.get(name, 0.0) + element.value
        else:
            lumped += element.value
            for node in (a, b):
                to_ground[node] = to_ground.get(node, 0.0) + element.value
    return to_ground, across, lumped


# gm/ID of each stage's RF device against the tables of its corner

# gm/ID tables by finger width in um; a device is checked against the nearest
TABLES = {5.0: ROOT / "build" / "gmid", 12.0: ROOT / "build" / "gmid" / "w12"}


def gmid_check(env, devices, stage):
    """M1, M2 and M3 at their bias in both modes; the lvt cascodes have no table."""
    results = {}
    for mode in "hl":
        for k, name in ((1, "m1"), (2, "m2"), (3, "m3")):
            op = stage[mode]["devices"][name]
            device = devices[name]
            if not device.model.endswith("nfet_01v8"):
                raise FitError(f"{device.path}: no gm/ID table for {device.model}")
            w = number(device.params["w"]) if "w" in device.params else number(device.params["W"])
            l = number(device.params["l"]) if "l" in device.params else number(device.params["L"])
            fingers = number(device.params.get("nf", "1"))
            folder = TABLES[min(TABLES, key=lambda finger: abs(finger - w / fingers))]
            found = gmid_within_table(folder, env["SIGNOFF_CORNER"], "nfet_01v8", l,
                                      op["vds"], op["vbs"], op["id"] / w, op["gm"] / op["id"])
            results[f"m{k}_{mode}"] = found
    return results


# the model card

def card(stage, passive, wires, across, vdd):
    params = {"vmode": vdd / 2, "cds1": 0.0, "cdsc2": 0.0, "cdsc3": 0.0}
    params.update(passive)
    joined = {"g1": "cb1", "w1": "cw1", "vd1": "cf1", "vd2": "cf2", "vd3": "cf3", "vc2": "cc2",
              "w2": "cw2", "vc3": "cc3", "w3": "cw3", "dsh": "csh"}
    for node, value in wires.items():
        if node in joined:
            params[joined[node]] += value
        else:
            params[f"cw_{node}"] = value
    for mode in "hl":
        for key, value in stage[mode].items():
            if isinstance(value, float) and not key.startswith("transfer_error"):
                params[f"{key}_{mode}"] = value
    for name, value in across.items():
        if f"{name}_h" in params:
            params[f"{name}_h"] += value
            params[f"{name}_l"] += value
        else:
            params[name] += value
    for name, (_, henries) in inductors().items():
        params[{"xls": "ls", "xl1": "l1", "xlg": "lg", "xl2": "l2", "xlb": "lb", "xl3": "l3"}[name]] = henries
    return params


def write_card(params, path, corner, view):
    lines = [f"* lna_model card at {corner}, fitted from {view}",
             "* generated by model/fit.py (the model bench); do not edit", ".model lna_fit lna_model"]
    lines += [f"+ {key}={value:.9g}" for key, value in sorted(params.items())]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    osdi = folder / "lna.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)],
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as exc:
        raise FitError("openvaf is not on PATH") from exc
    if result.returncode != 0 or not osdi.is_file():
        raise FitError("openvaf failed:\n" + (result.stdout + result.stderr)[-1500:])
    return osdi


# model against the LNA

def compare(env, sources, card_path, osdi, folder):
    vdd = env["SIGNOFF_VDD"]
    lines = ["* model and LNA at the compare frequency, high gain", f".include {env['SIGNOFF_HEADER']}",
             f".include {card_path}"]
    lines += lna_includes(sources)
    lines += ["vsrc src 0 dc 0 ac 1", "rsrc src rfin 50", "rload rfout 0 50 noisy=0"] + lna_lines()
    lines += ["vsrcm srcm 0 dc 0 ac 1", "rsrcm srcm rfinm 50", "rloadm rfoutm 0 50 noisy=0",
              f"vmodem modem 0 dc {vdd}", "nmodel rfinm rfoutm modem 0 lna_fit"]
    band = f"lin 3 {F_COMPARE - 1e7:.6g} {F_COMPARE + 1e7:.6g}"
    source = 4 * BOLTZMANN * 290 * 50
    lines += [".control", "op",
              "alter @rsrc[dtemp] = 16.85 - @rsrc[temp]", "alter @rsrcm[dtemp] = 16.85 - @rsrcm[temp]",
              f"noise v(rfout) vsrc {band}", "setplot noise1",
              f"let nf_lna_db = 10*log10(inoise_spectrum[1]*inoise_spectrum[1]/{source:.6e})",
              "print nf_lna_db",
              f"noise v(rfoutm) vsrcm {band}", "setplot noise3",
              f"let nf_model_db = 10*log10(inoise_spectrum[1]*inoise_spectrum[1]/{source:.6e})",
              "print nf_model_db",
              f"ac lin 1 {F_COMPARE:.6g} {F_COMPARE:.6g}",
              "let gain_lna_db = db(2*v(rfout))", "let gain_model_db = db(2*v(rfoutm))",
              "let s11_lna_db = db(2*v(rfin)-1)", "let s11_model_db = db(2*v(rfinm)-1)",
              "print gain_lna_db", "print gain_model_db", "print s11_lna_db", "print s11_model_db",
              "alter vmode dc = 0", "alter vmodem dc = 0",
              f"ac lin 1 {F_COMPARE:.6g} {F_COMPARE:.6g}",
              "let gain_low_lna_db = db(2*v(rfout))", "let gain_low_model_db = db(2*v(rfoutm))",
              "print gain_low_lna_db", "print gain_low_model_db",
              ".endc", ".end"]
    deck = "\n".join(lines).replace("{vdd}", vdd) + "\n"
    values = run(folder, "compare.cir", deck, osdi=osdi)
    return require(values, ["gain_lna_db", "gain_model_db", "s11_lna_db", "s11_model_db",
                            "nf_lna_db", "nf_model_db",
                            "gain_low_lna_db", "gain_low_model_db"], "compare")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]) / "fit"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    sources = core_sources(env["SIGNOFF_NETLIST"])
    subckts = read_subckts(sources)
    if "lna_core" not in subckts:
        raise FitError("no lna_core in the netlist or the cells")
    elements = flatten(subckts, "lna_core")
    devices = rf_devices(elements)
    switch = output_switch(elements)
    feed = switch_feed(elements, switch)

    points = operating_points(env, sources, list(devices.values()) + switch + feed, folder)
    stage = {mode: stage_parameters(env, devices, points[mode], mode, folder) for mode in "hl"}
    for mode in "hl":
        stage[mode].update(switch_parameters(env, switch, feed, points[mode], mode, folder))
    nodes = node_map(devices)
    passive = passives(env, elements, nodes, folder)
    wires, across, lumped = wiring(elements, nodes)
    params = card(stage, passive, wires, across, float(env["SIGNOFF_VDD"]))
    card_path = Path(env["SIGNOFF_DIR"]) / "lna_fit.model"
    view = "the extracted core" if "extracted" in Path(env["SIGNOFF_NETLIST"]).read_text()[:400] \
        else "the schematic"
    write_card(params, card_path, env["SIGNOFF_CORNER"], view)
    osdi = compile_model(folder)
    result = compare(env, sources, card_path, osdi, folder)

    figures = {
        "gain_delta_db": abs(result["gain_model_db"] - result["gain_lna_db"]),
        "gain_db": result["gain_model_db"],
        "gain_lna_db": result["gain_lna_db"],
        "s11_db": result["s11_model_db"],
        "s11_lna_db": result["s11_lna_db"],
        "nf_db": result["nf_model_db"],
        "nf_lna_db": result["nf_lna_db"],
        "gain_low_db": result["gain_low_model_db"],
        "gain_low_lna_db": result["gain_low_lna_db"],
        "gain_low_delta_db": abs(result["gain_low_model_db"] - result["gain_low_lna_db"]),
        "switch_on_ohm": 1 / stage["h"]["gsw"],
        "switch_off_ff": stage["l"]["csw"] * 1e15,
        "wiring_lumped_ff": lumped * 1e15,
    }
    for mode in "hl":
        for k in (1, 2, 3):
            figures[f"transfer_error{k}_{mode}_pct"] = 100 * stage[mode][f"transfer_error{k}"]
    checks = gmid_check(env, devices, stage)
    for key, found in checks.items():
        figures[f"gmid_{key}"] = found.value
        figures[f"gmid_{key}_low"] = found.low
        figures[f"gmid_{key}_high"] = found.high
    figures["gmid_outside"] = sum(not found.inside for found in checks.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, NetlistError, GmidError) as exc:
        print(f"model fit: {exc}", file=sys.stderr)
        sys.exit(1)
