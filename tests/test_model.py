from pathlib import Path

import numpy as np
import pytest

from model import fit
from model.netlist import NetlistError, flatten, output_switch, read_subckts, rf_devices

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / f"{name}.spice" for name in fit.CELLS]

EXTRACTED = """* lna_core, extracted
.subckt lna_core rfin s1 d1 vd1 lg_a lg_b d2 vd2 lb_a lb_b d3 vd3 rfout mode ibias vpw pw vdd vss
+ vssin vss2
X3 xcs1_x lg_b vss2 xcs1_well sky130_fd_pr__nfet_01v8 l=0.18 w=200 nf=40 ad=43 as=30 pd=217 ps=212
X4 dm2 xcs1_vc xcs1_x xcs1_well sky130_fd_pr__nfet_01v8_lvt l=0.15 w=200 nf=40 ad=30 as=43 pd=212 ps=217
X20 vss lb_b xcs2_x xcs2_well sky130_fd_pr__nfet_01v8 l=0.18 w=240 nf=40 ad=36 as=51 pd=252 ps=257
X21 xcs2_x xcs2_vc dm3 xcs2_well sky130_fd_pr__nfet_01v8_lvt l=0.15 w=240 nf=40 ad=51 as=36 pd=257 ps=252
X38 dm1 xcg_g s1 xcg_well sky130_fd_pr__nfet_01v8 l=0.165 w=240 nf=20 ad=36 as=36 pd=246 ps=246
X135 s1 s1 s1 xcg_well sky130_fd_pr__nfet_01v8 l=0.165 w=48 nf=4 ad=10 as=57 pd=73 ps=393
X1259 xcg_dr i1 s1 xcg_well sky130_fd_pr__nfet_01v8 l=0.165 w=12 nf=1 ad=3.6 as=1.8 pd=24.6 ps=12.3
X9 rfin s1 sky130_fd_pr__cap_mim_m3_1 w=77.46 l=77.46
X1301 vss xsw_g rfout vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=13 as=11.6 pd=95 ps=85
X1302 mode xsw_g vss sky130_fd_pr__res_high_po w=0.35 l=9.8
Cw0 d1 dm1 1.33f
Cw1 rfin s1 0.5p
Cw2 dm1 vss 5.2e-15
.ends
"""


def extracted(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    return flatten(read_subckts([path]), "lna_core")


def test_schematic_devices_found_through_the_hierarchy():
    devices = rf_devices(flatten(read_subckts(CELLS), "lna_core"))
    assert devices["m1"].path == "xcg.xm1"
    assert devices["mr1"].path == "xcg.xmr"
    assert devices["m2"].path == "xcs1.xm1" and devices["m2c"].path == "xcs1.xm1c"
    assert devices["m3"].path == "xcs2.xm1" and devices["m3c"].path == "xcs2.xm1c"
    assert devices["m1"].nets[0] == "dm1"


def test_extracted_devices_found_by_connection(tmp_path):
    devices = rf_devices(extracted(tmp_path))
    assert devices["m1"].path == "x38"
    assert devices["mr1"].path == "x1259"
    assert devices["m3"].path == "x20" and devices["m3c"].path == "x21"


def test_schematic_switch_found():
    elements = flatten(read_subckts(CELLS), "lna_core")
    switch = output_switch(elements)
    assert [device.path for device in switch] == ["xsw"]
    assert [resistor.path for resistor in fit.switch_feed(elements, switch)] == ["xrsw"]


def test_extracted_switch_found_by_connection(tmp_path):
    elements = extracted(tmp_path)
    switch = output_switch(elements)
    assert [device.path for device in switch] == ["x1301"]
    assert [resistor.path for resistor in fit.switch_feed(elements, switch)] == ["x1302"]


def test_switch_bench_leaves_the_gate_on_its_feed(tmp_path):
    elements = extracted(tmp_path)
    switch = output_switch(elements)
    feed = fit.switch_feed(elements, switch)
    point = {"rfout": 0.0, "mode": 1.0, "xsw_g": 1.0}
    deck = fit.switch_deck({"SIGNOFF_HEADER": "header.spice"}, switch, feed, point, "h")
    assert "v_mode n_mode 0 dc 1" in deck
    assert "v_xsw_g" not in deck
    assert "x0 0 n_xsw_g dd 0 sky130_fd_pr__nfet_01v8" in deck


def test_clamp_on_rfout_is_not_the_switch(tmp_path):
    text = EXTRACTED.replace("X1301 vss xsw_g rfout", "X1301 vss rfout rfout")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match="no output switch"):
        output_switch(flatten(read_subckts([path]), "lna_core"))


def test_model_nodes_of_the_extracted_core(tmp_path):
    nodes = fit.node_map(rf_devices(extracted(tmp_path)))
    assert nodes["xcg_g"] == "g1" and nodes["xcg_well"] == "w1"
    assert nodes["xcs2_x"] == "x3" and nodes["xcs2_vc"] == "vc3" and nodes["xcs2_well"] == "w3"
    assert nodes["lg_b"] == "g2"


def test_wiring_across_an_element_joins_it(tmp_path):
    elements = extracted(tmp_path)
    nodes = fit.node_map(rf_devices(elements))
    to_ground, across, lumped = fit.wiring(elements, nodes)
    assert across["cin"] == pytest.approx(0.5e-12)
    assert to_ground["dm1"] == pytest.approx(5.2e-15 + 1.33e-15)
    assert to_ground["d1"] == pytest.approx(1.33e-15)
    assert "rfin" not in to_ground
    assert lumped == pytest.approx(1.33e-15)


def test_passive_with_no_place_in_the_model_fails(tmp_path):
    text = EXTRACTED.replace(".ends", "X99 s1 dm2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends")
    path = tmp_path / "core.spice"
    path.write_text(text)
    elements = flatten(read_subckts([path]), "lna_core")
    nodes = fit.node_map(rf_devices(elements))
    env = {"SIGNOFF_HEADER": "header.spice"}
    with pytest.raises(fit.FitError, match="no place in the model"):
        fit.passives(env, elements, nodes, tmp_path)


def test_missing_device_fails():
    with pytest.raises(NetlistError):
        rf_devices([])


def test_transfer_fit_recovers_its_shape():
    vg = np.linspace(0.4, 1.0, 121)
    current = fit.ekv(vg, 2e-3, 0.62, 0.08, 0.4)
    scale, vt, nvt, theta = fit.fit_transfer(vg, current, 0.7, float(fit.ekv(0.7, 2e-3, 0.62, 0.08, 0.4)))
    assert vt == pytest.approx(0.62, abs=2e-3)
    assert nvt == pytest.approx(0.08, rel=0.02)
    assert theta == pytest.approx(0.4, rel=0.05)


def test_knee_fit_recovers_its_shape():
    vds = np.linspace(0.02, 0.8, 157)
    shape = fit.knee(vds, 0.08, 0.06) / fit.knee(0.5, 0.08, 0.06) * (1 + 0.1 * (vds - 0.5))
    v0, width, slope = fit.fit_knee(vds, 3e-3 * shape, 0.5, 3e-3)
    assert v0 == pytest.approx(0.08, abs=3e-3)
    assert width == pytest.approx(0.06, rel=0.05)
    assert slope == pytest.approx(0.1, rel=0.05)


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fit.FitError, match="not set"):
        fit.environment()
