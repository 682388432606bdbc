import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURES = [
    "lu_b_violations",
    "metal1_wide_space_violations",
    "metal2_5_wide_space_violations",
    "wide_10um_space_violations",
    "topmetal2_wide_space_violations",
]


# LAYOUT HELPERS
def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(RULES), str(path), *options],
                          capture_output=True, text=True)


def figures(tmp_path, shapes):
    result = run(write_gds(tmp_path / "case.gds", {"TOP": shapes}))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    assert list(values) == FIGURES
    return values


def expect(values, **counts):
    assert values == {name: counts.get(name, 0) for name in FIGURES}


def line_pair(width, gap, length=2.0, neighbour_width=0.2, neighbour_length=None,
              offset=0.0, side="right"):
    neighbour_length = length if neighbour_length is None else neighbour_length
    if side in ("right", "above"):
        start = width + gap
    else:
        start = -gap - neighbour_width
    boxes = [(0, 0, width, length),
             (start, offset, start + neighbour_width, offset + neighbour_length)]
    if side in ("above", "below"):
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return boxes


# LU.B
TIE = [(0, 0, 1, 1)]
TIE_IMPLANT = [(-0.2, -0.2, 1.2, 1.2)]


def tie_with(n_plus, extra=None):
    return {ACTIV: TIE + n_plus, PSD: TIE_IMPLANT, **(extra or {})}


def n_plus_at(distance, side, width=0.5):
    near = 1 + distance
    if side == "right":
        return (near, 0, near + width, 1)
    if side == "left":
        return (-distance - width, 0, -distance, 1)
    if side == "above":
        return (0, near, 1, near + width)
    return (0, -distance - width, 1, -distance)


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("distance, count", [(19.0, 0), (21.0, 1)])
def test_lu_b_reach(tmp_path, side, distance, count):
    expect(figures(tmp_path, tie_with([n_plus_at(distance, side)])), lu_b_violations=count)


@pytest.mark.parametrize("near_side, far_side", [("left", "right"), ("right", "left"),
                                                 ("below", "above"), ("above", "below")])
def test_lu_b_unequal_sides(tmp_path, near_side, far_side):
    shapes = tie_with([n_plus_at(19.0, near_side), n_plus_at(21.0, far_side)])
    expect(figures(tmp_path, shapes), lu_b_violations=1)


def test_lu_b_far_part_of_near_area(tmp_path):
    shapes = tie_with([n_plus_at(19.0, "right", width=2.0)])
    expect(figures(tmp_path, shapes), lu_b_violations=1)


@pytest.mark.parametrize("offset, count", [(13.5, 0), (15.0, 1)])
def test_lu_b_diagonal(tmp_path, offset, count):
    corner = 1 + offset
    shapes = tie_with([(corner, corner, corner + 0.5, corner + 0.5)])
    expect(figures(tmp_path, shapes), lu_b_violations=count)


def test_lu_b_counts_two(tmp_path):
    shapes = tie_with([n_plus_at(21.0, "left"), n_plus_at(21.0, "right")])
    expect(figures(tmp_path, shapes), lu_b_violations=2)


@pytest.mark.parametrize("cover, count", [(None, 1), (NWELL, 0), (PWELL_BLOCK, 0), (NSD_BLOCK, 0)])
def test_lu_b_exempt_areas(tmp_path, cover, count):
    far = (26, 0, 27, 1)
    shapes = tie_with([far])
    if cover:
        shapes[cover] = [(24, -2, 29, 3)]
    expect(figures(tmp_path, shapes), lu_b_violations=count)


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie_with([n_plus_at(5.0, "right")], {NWELL: [(-1, -1, 2, 2)]})
    expect(figures(tmp_path, shapes), lu_b_violations=1)


def test_lu_b_without_tie(tmp_path):
    expect(figures(tmp_path, {ACTIV: [(0, 0, 2, 1)]}), lu_b_violations=1)


# METAL1 BESIDE A LINE WIDER THAN 0.3 UM
@pytest.mark.parametrize("width, gap, count", [(0.31, 0.21, 1), (0.31, 0.23, 0), (0.29, 0.21, 0)])
def test_metal1_width_and_space(tmp_path, width, gap, count):
    expect(figures(tmp_path, {METAL1: line_pair(width, gap)}), metal1_wide_space_violations=count)


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
def test_metal1_sides(tmp_path, side):
    shapes = {METAL1: line_pair(0.31, 0.21, side=side)}
    expect(figures(tmp_path, shapes), metal1_wide_space_violations=1)


@pytest.mark.parametrize("neighbour_length, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run_of_short_neighbour(tmp_path, neighbour_length, count):
    shapes = {METAL1: line_pair(0.31, 0.21, length=10.0, neighbour_length=neighbour_length, offset=3.0)}
    expect(figures(tmp_path, shapes), metal1_wide_space_violations=count)


@pytest.mark.parametrize("offset, count", [(1.1, 0), (0.9, 1), (-1.1, 0), (-0.9, 1)])
def test_metal1_run_of_staggered_lines(tmp_path, offset, count):
    shapes = {METAL1: line_pair(0.31, 0.21, offset=offset)}
    expect(figures(tmp_path, shapes), metal1_wide_space_violations=count)


def test_metal1_short_wide_line_beside_long_line(tmp_path):
    boxes = [(0, 3, 0.31, 3.9), (0.52, 0, 0.72, 10)]
    expect(figures(tmp_path, {METAL1: boxes}), metal1_wide_space_violations=0)


def test_metal1_two_wide_lines(tmp_path):
    shapes = {METAL1: line_pair(0.31, 0.21, neighbour_width=0.31)}
    expect(figures(tmp_path, shapes), metal1_wide_space_violations=1)


@pytest.mark.parametrize("near, far", [("left", "right"), ("right", "left")])
def test_metal1_unequal_sides(tmp_path, near, far):
    boxes = line_pair(0.31, 0.21, side=near) + line_pair(0.31, 0.23, side=far)[1:]
    expect(figures(tmp_path, {METAL1: boxes}), metal1_wide_space_violations=1)


def test_metal1_counts_two(tmp_path):
    boxes = line_pair(0.31, 0.21, side="left") + line_pair(0.31, 0.21, side="right")[1:]
    expect(figures(tmp_path, {METAL1: boxes}), metal1_wide_space_violations=2)


def test_metal1_through_hierarchy(tmp_path):
    wide, neighbour = line_pair(0.31, 0.21)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("WIDE")
    child.shapes(layout.layer(*METAL1)).insert(db.DBox(*wide))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(*neighbour))
    for x in (0, 20):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(20.52, 0, 20.72, 2))
    layout.write(str(tmp_path / "case.gds"))
    result = run(tmp_path / "case.gds")
    assert result.returncode == 0, result.stderr
    assert "metal1_wide_space_violations = 2" in result.stdout.splitlines()


# METAL2 TO METAL5 BESIDE A LINE WIDER THAN 0.39 UM
@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("width, gap, count", [(0.40, 0.23, 1), (0.40, 0.25, 0), (0.38, 0.23, 0),
                                               (0.35, 0.215, 0)])
def test_metal2_5_width_and_space(tmp_path, layer, width, gap, count):
    expect(figures(tmp_path, {layer: line_pair(width, gap)}), metal2_5_wide_space_violations=count)


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
def test_metal2_5_sides(tmp_path, side):
    shapes = {METAL3: line_pair(0.40, 0.23, side=side)}
    expect(figures(tmp_path, shapes), metal2_5_wide_space_violations=1)


@pytest.mark.parametrize("neighbour_length, count", [(0.9, 0), (1.1, 1)])
def test_metal2_5_run(tmp_path, neighbour_length, count):
    shapes = {METAL2: line_pair(0.40, 0.23, length=10.0, neighbour_length=neighbour_length, offset=3.0)}
    expect(figures(tmp_path, shapes), metal2_5_wide_space_violations=count)


def test_metal2_5_counts_two_layers(tmp_path):
    shapes = {METAL2: line_pair(0.40, 0.23), METAL5: line_pair(0.40, 0.23, side="below")}
    expect(figures(tmp_path, shapes), metal2_5_wide_space_violations=2)


def test_metal1_line_does_not_count_on_metal2(tmp_path):
    shapes = {METAL1: line_pair(0.40, 0.23)}
    expect(figures(tmp_path, shapes))


# METAL1 TO METAL5 WHERE WIDTH AND RUN PASS 10 UM
@pytest.mark.parametrize("layer", [METAL1, METAL2, METAL5])
@pytest.mark.parametrize("width, gap, neighbour_length, count", [
    (10.5, 0.5, 12.0, 1), (10.5, 0.61, 12.0, 0), (10.5, 0.5, 9.5, 0), (9.9, 0.5, 12.0, 0)])
def test_wide_10um(tmp_path, layer, width, gap, neighbour_length, count):
    shapes = {layer: line_pair(width, gap, length=12.0, neighbour_width=0.5,
                               neighbour_length=neighbour_length)}
    expect(figures(tmp_path, shapes), wide_10um_space_violations=count)


@pytest.mark.parametrize("near, far", [("left", "right"), ("right", "left"),
                                       ("below", "above"), ("above", "below")])
def test_wide_10um_unequal_sides(tmp_path, near, far):
    boxes = (line_pair(10.5, 0.5, length=12.0, neighbour_width=0.5, side=near)
             + line_pair(10.5, 0.61, length=12.0, neighbour_width=0.5, side=far)[1:])
    expect(figures(tmp_path, {METAL4: boxes}), wide_10um_space_violations=1)


# TOPMETAL2 BESIDE A LINE WIDER THAN 5 UM
@pytest.mark.parametrize("width, gap, neighbour_length, count", [
    (5.5, 4.9, 55.0, 1), (5.5, 5.1, 55.0, 0), (5.5, 4.9, 49.0, 0), (4.9, 4.9, 55.0, 0)])
def test_topmetal2(tmp_path, width, gap, neighbour_length, count):
    shapes = {TOPMETAL2: line_pair(width, gap, length=60.0, neighbour_width=2.0,
                                   neighbour_length=neighbour_length)}
    expect(figures(tmp_path, shapes), topmetal2_wide_space_violations=count)


@pytest.mark.parametrize("near, far", [("left", "right"), ("right", "left"),
                                       ("below", "above"), ("above", "below")])
def test_topmetal2_unequal_sides(tmp_path, near, far):
    boxes = (line_pair(5.5, 4.9, length=60.0, neighbour_width=2.0, side=near)
             + line_pair(5.5, 5.1, length=60.0, neighbour_width=2.0, side=far)[1:])
    expect(figures(tmp_path, {TOPMETAL2: boxes}), topmetal2_wide_space_violations=1)


def test_topmetal2_inside_inductor(tmp_path):
    shapes = {TOPMETAL2: line_pair(5.5, 4.9, length=60.0, neighbour_width=2.0),
              IND: [(-5, -5, 20, 65)]}
    expect(figures(tmp_path, shapes))


# INPUTS
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no file" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode != 0
    assert "not a GDS" in result.stderr
    assert result.stdout == ""


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", {"TOP": {METAL1: line_pair(0.31, 0.21)}})
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:60])
    result = run(cut)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_no_top_cell(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", {}))
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"FAILING": {METAL1: line_pair(0.31, 0.21)},
                                            "CLEAN": {METAL1: line_pair(0.31, 0.23)}})
    result = run(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr

    assert "metal1_wide_space_violations = 1" in run(path, "--cell", "FAILING").stdout.splitlines()
    assert "metal1_wide_space_violations = 0" in run(path, "--cell", "CLEAN").stdout.splitlines()

    result = run(path, "--cell", "ABSENT")
    assert result.returncode != 0
    assert "no cell ABSENT" in result.stderr


# PORT LABELS
def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota")
    metal = layout.layer(*METAL1)
    cell.shapes(metal).insert(db.DBox(0, 0, 10, 1))
    for index, label in enumerate(labels):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(label, index, 0.5))
    layout.write(str(path))
    return path


def netlist(path, text):
    path.write_text(text)
    return path


PORTS = ".subckt ota inp inn outp\n+ outn vdd\n.ends ota\n"


def port_figure(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return int(values["unlabelled_ports"])


def test_every_port_labelled(tmp_path):
    gds = labelled_gds(tmp_path / "ota.gds", ["inp", "inn", "outp", "outn", "vdd"])
    assert port_figure(run(gds, "--netlist", str(netlist(tmp_path / "ota.spice", PORTS)))) == 0


@pytest.mark.parametrize("missing", [["outn"], ["inp", "vdd"]])
def test_unlabelled_ports_counted(tmp_path, missing):
    labels = [port for port in ["inp", "inn", "outp", "outn", "vdd"] if port not in missing]
    gds = labelled_gds(tmp_path / "ota.gds", labels)
    result = run(gds, "--netlist", str(netlist(tmp_path / "ota.spice", PORTS)))
    assert port_figure(result) == len(missing)


def test_netlist_from_environment(tmp_path, monkeypatch):
    gds = labelled_gds(tmp_path / "ota.gds", ["inp", "inn", "outp"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path / "ota.spice", PORTS)))
    assert port_figure(run(gds)) == 2


def test_no_port_figure_without_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    gds = labelled_gds(tmp_path / "ota.gds", ["inp"])
    result = run(gds)
    assert result.returncode == 0 and "unlabelled_ports" not in result.stdout


def test_netlist_without_the_cell(tmp_path):
    gds = labelled_gds(tmp_path / "ota.gds", ["inp"])
    other = netlist(tmp_path / "other.spice", ".subckt comparator inp inn q\n.ends\n")
    result = run(gds, "--netlist", str(other))
    assert result.returncode != 0 and "no subcircuit ota" in result.stderr


def test_missing_netlist(tmp_path):
    gds = labelled_gds(tmp_path / "ota.gds", ["inp"])
    result = run(gds, "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0 and "no netlist" in result.stderr
