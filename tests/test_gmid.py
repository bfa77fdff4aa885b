import re
import subprocess
import sys

import numpy as np
import pytest

from rfmeas import gmid

CORNER = "tt_1v0_27c"
SMALL = gmid.Sweep("nfet_01v8", 5.0, (0.15,), gmid.Axis(0.0, 0.05, 23), gmid.Axis(0.0, 0.1, 12), (0.0, 0.3))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid")
    path = gmid.build_table(SMALL, CORNER, root / "tables", work=root / "run", keep=True)
    return path, root / "run"


@pytest.fixture(scope="module")
def table(built):
    return gmid.Table.load(built[0])


# Known answer

def test_grid_point_matches_op(table, tmp_path):
    # gm is differenced from the terminal current, since @gm leaves out the kit's diffusion resistors
    vgs, vds, vbs, step = 0.75, 1.0, 0.3, 0.002
    deck = f"""* op of one nfet_01v8 finger
.lib {gmid.library_path()} tt
.temp 27
XM1 d g 0 b sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd d 0 {vds}
vg g 0 dc {vgs} ac 1
vb b 0 {vbs}
.control
set num_threads=1
set numdgt=10
op
print i(vd)
alter vg dc = {vgs + step}
op
print i(vd)
alter vg dc = {vgs - step}
op
print i(vd)
alter vg dc = {vgs}
ac lin 1 1e6 1e6
print imag(i(vg))
.endc
.end
"""
    log = gmid.run_ngspice(deck, tmp_path)
    drain = [-float(value) for value in re.findall(r"^i\(vd\) = (\S+)", log, re.MULTILINE)]
    gate = [float(value) for value in re.findall(r"^imag\(i\(vg\)\) = (\S+)", log, re.MULTILINE)]
    assert len(drain) == 3 and len(gate) == 1

    point = table.at(l=0.15, vds=vds, vbs=vbs, vgs=vgs)
    assert point["id"] == pytest.approx(drain[0], rel=0.01)
    assert point["gm"] == pytest.approx((drain[1] - drain[2]) / (2 * step), rel=0.01)
    assert point["cgg"] == pytest.approx(-gate[0] / (2 * np.pi * 1e6), rel=0.03)


# Forward body bias

def test_forward_body_bias(table):
    zero = table.at(l=0.15, vds=1.0, vbs=0.0, vgs=0.6)
    forward = table.at(l=0.15, vds=1.0, vbs=0.3, vgs=0.6)
    assert forward["id"] > 1.5 * zero["id"]
    assert 0.03 < zero["vth"] - forward["vth"] < 0.15


# Pfet polarity

def test_pfet_magnitudes(tmp_path):
    sweep = gmid.Sweep("pfet_01v8", 4.0, (0.5,), gmid.Axis(0.0, 0.1, 12), gmid.Axis(0.0, 0.25, 5), (0.0,))
    table = gmid.Table.load(gmid.build_table(sweep, CORNER, tmp_path))
    points = [table.at(l=0.5, vds=0.5, vgs=vgs) for vgs in (0.7, 0.9, 1.1)]
    assert all(point["gm"] > 0 and 0.5 < point["vth"] < 1.5 for point in points)
    assert points[0]["id"] < points[1]["id"] < points[2]["id"]


# Strong inversion and inverse lookups

def test_gmid_falls_in_strong_inversion(table):
    ratios = [table.at(l=0.15, vds=1.0, vbs=0.3, vgs=vgs)["gm_id"] for vgs in (0.8, 0.9, 1.0, 1.1)]
    assert all(high < low for low, high in zip(ratios, ratios[1:]))


@pytest.mark.parametrize("vgs", [0.72, 0.83, 0.97])
def test_lookups_invert(table, vgs):
    forward = table.at(l=0.15, vds=0.95, vbs=0.15, vgs=vgs)
    by_gmid = table.at(l=0.15, vds=0.95, vbs=0.15, gmid=forward["gm_id"])
    by_current = table.at(l=0.15, vds=0.95, vbs=0.15, id_w=forward["id_w"])
    assert by_gmid["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert by_current["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert by_gmid["id"] == pytest.approx(forward["id"], rel=1e-6)


# Failures

@pytest.mark.parametrize("query", [
    dict(l=0.18, vds=1.0, vgs=0.8),
    dict(l=0.15, vds=1.2, vgs=0.8),
    dict(l=0.15, vds=1.0, vbs=0.35, vgs=0.8),
    dict(l=0.15, vds=1.0, vbs=-0.05, vgs=0.8),
    dict(l=0.15, vds=1.0, vgs=1.15),
    dict(l=0.15, vds=1.0, gmid=60.0),
    dict(l=0.15, vds=1.0, id_w=1.0),
])
def test_outside_axes_raises(table, query):
    with pytest.raises(gmid.GmidError):
        table.at(**query)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(tmp_path / "nfet_01v8_tt_1v0_27c.npz")
    result = subprocess.run([sys.executable, "-m", "rfmeas.gmid", "lookup", "nfet_01v8", CORNER,
                             "--l", "0.15", "--vds", "1.0", "--gmid", "12", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_nan_table_fails(built, tmp_path):
    with np.load(built[0]) as archive:
        arrays = {key: archive[key] for key in archive.files}
    arrays["gm"][0, 1, 5, 10] = np.nan
    np.savez(tmp_path / "nan.npz", **arrays)
    with pytest.raises(gmid.GmidError):
        gmid.Table.load(tmp_path / "nan.npz")


def with_nan(text):
    lines = text.splitlines(keepends=True)
    fields = lines[5].split()
    fields[3] = "nan"
    lines[5] = " ".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("edit", [
    lambda text: text[:-40],
    lambda text: "".join(text.splitlines(keepends=True)[:-3]),
    with_nan,
    lambda text: "",
], ids=["partial line", "short", "nan", "empty"])
def test_damaged_output_fails(built, tmp_path, edit):
    source = built[1] / gmid.data_file(0)
    rows = SMALL.vgs.count * SMALL.vds.count
    names = gmid.columns(SMALL)
    gmid.read_wrdata(source, names, rows)

    target = tmp_path / "vbs0.dat"
    target.write_text(edit(source.read_text()))
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(target, names, rows)


def test_absent_output_fails(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(tmp_path / "vbs0.dat", gmid.columns(SMALL), 10)


def test_ngspice_trouble_fails(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.run_ngspice("* bad device\nXM1 d g 0 b no_such_device L=1 W=1\nvd d 0 1\n"
                         ".control\nop\n.endc\n.end\n", tmp_path / "exit")
    with pytest.raises(gmid.GmidError):
        gmid.run_ngspice("* missing vector\nr1 a 0 1k\nv1 a 0 1\n"
                         ".control\nset num_threads=1\nop\nprint v(nowhere)\n.endc\n.end\n",
                         tmp_path / "quiet")
