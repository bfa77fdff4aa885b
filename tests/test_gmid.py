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


# Length between table rows

@pytest.fixture(scope="module")
def three_lengths(tmp_path_factory):
    sweep = gmid.Sweep("nfet_01v8", 5.0, (0.15, 0.16, 0.18), gmid.Axis(0.0, 0.01, 111),
                       gmid.Axis(0.5, 0.1, 3), (0.1, 0.2))
    path = gmid.build_table(sweep, CORNER, tmp_path_factory.mktemp("lengths"))
    with np.load(path) as archive:
        arrays = {key: archive[key] for key in archive.files}
    outer = dict(arrays, l=arrays["l"][[0, 2]])
    for name in gmid.QUANTITIES:
        outer[name] = arrays[name][[0, 2]]
    return gmid.Table(arrays), gmid.Table(outer)


@pytest.mark.parametrize("id_w", [10e-6, 30e-6])
def test_length_interpolation_matches_sweep(three_lengths, id_w):
    # 0.16 um is a third of the way, so swapped weights would put fT 4 to 6 % off
    swept, outer = three_lengths
    direct = swept.at(l=0.16, vds=0.6, vbs=0.15, id_w=id_w)
    between = outer.at_density(0.16, 0.6, 0.15, id_w)
    assert between["ft"] == pytest.approx(direct["ft"], rel=0.015)
    assert between["gm_id"] == pytest.approx(direct["gm_id"], rel=0.02)
    assert between["id_w"] == pytest.approx(id_w, rel=1e-6)


def test_length_on_a_row_is_that_row(three_lengths):
    _, outer = three_lengths
    row = outer.at(l=0.18, vds=0.6, vbs=0.15, id_w=10e-6)
    assert outer.at_density(0.18, 0.6, 0.15, 10e-6) == row


# Range check

def check(built, **changes):
    query = dict(folder=built[0].parent, corner=CORNER, device="nfet_01v8", l=0.15, vds=0.6, vbs=0.15,
                 id_w=10e-6, gmid=12.0)
    query.update(changes)
    return gmid.gmid_within_table(**query)


def test_gmid_inside_range(built, table):
    expected = table.at(l=0.15, vds=0.6, vbs=0.15, id_w=10e-6)["gm_id"]
    result = check(built, gmid=expected)
    assert result.inside
    assert result.value == expected
    assert result.low < expected < result.high
    assert result.high / result.low < 1.2


def test_gmid_range_tolerance(built):
    bare = check(built, tolerance=0.0)
    wide = check(built)
    assert wide.low == pytest.approx(0.95 * bare.low, rel=1e-12)
    assert wide.high == pytest.approx(1.05 * bare.high, rel=1e-12)


def test_gmid_range_covers_the_box(built, table):
    result = check(built, tolerance=0.0)
    corners = [table.at(l=0.15, vds=vds, vbs=vbs, id_w=10e-6)["gm_id"]
               for vds in (0.55, 0.65) for vbs in (0.10, 0.20)]
    assert result.low <= min(corners) + 1e-9
    assert result.high >= max(corners) - 1e-9


@pytest.mark.parametrize("factor", [0.5, 0.99, 1.01, 2.0])
def test_gmid_outside_range(built, factor):
    edges = check(built)
    value = edges.low * factor if factor < 1 else edges.high * factor
    result = check(built, gmid=value)
    assert not result.inside
    assert result.value == value


@pytest.mark.parametrize("changes", [
    dict(id_w=1.0),
    dict(l=0.18),
    dict(l=0.12),
    dict(vds=1.2),
    dict(vds=0.05),
    dict(vbs=0.35),
    dict(vbs=-0.05),
    dict(corner="ss_0v9_0c"),
    dict(device="pfet_01v8"),
    dict(gmid=float("nan")),
    dict(gmid=-12.0),
    dict(gmid=None),
], ids=["density", "long", "short", "vds high", "vds near zero", "vbs high", "vbs negative",
        "missing corner", "missing device", "nan", "negative", "none"])
def test_gmid_range_undecided_raises(built, changes):
    with pytest.raises(gmid.GmidError):
        check(built, **changes)
