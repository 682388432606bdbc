import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"
TIE_REACH_UM = 20.0
DISC_POINTS = 256  # the polygon stays within 2 nm of the 20 um circle


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def dbu(self, um):
        return round(um / self.layout.dbu)

    def region(self, layer):
        index = self.layout.layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(index))


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"rules: no file {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            sys.exit(f"rules: {path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            sys.exit(f"rules: {path} has no cell {cell_name}")
        return Drawing(layout, cell)
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"rules: {path} has no top cell")
    if len(tops) > 1:
        sys.exit(f"rules: {path} has {len(tops)} top cells, so name one with --cell")
    return Drawing(layout, tops[0])


# LU.B
def lu_b_violations(drawing):
    chip = db.Region(drawing.cell.bbox())
    activ = drawing.region(ACTIV)
    pwell = (chip - (drawing.region(NWELL) | drawing.region(PWELL_BLOCK))) | drawing.region(PWELL)
    nsd = (chip - (drawing.region(PSD) | drawing.region(NSD_BLOCK))) | drawing.region(NSD)

    n_plus = activ & nsd & pwell
    ties = activ & drawing.region(PSD) & pwell

    # reach of the ties
    radius = drawing.dbu(TIE_REACH_UM)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISC_POINTS)
    far = n_plus - ties.minkowski_sum(disc)
    return n_plus.interacting(far).count()


# SPACE BESIDE A WIDE LINE
def wide_space_violations(drawing, metal, width, run, space):
    # parts wider than width
    half_width = drawing.dbu(width) // 2
    wide = metal.sized(-half_width).sized(half_width)

    # Shielding is off, because a wide line lies on its own metal outline and would hide a wide
    # neighbour. The run gets one more database unit, because the check keeps runs of at least its
    # limit and the rule starts above it. Markers are merged so that each gap counts once.
    pairs = metal.separation_check(
        wide, drawing.dbu(space), False, db.Metrics.Euclidian, None,
        drawing.dbu(run) + 1, None, False)
    return pairs.polygons(1).merged().count()


# PORT LABELS
def subcircuit_ports(path, name):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"rules: no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    sys.exit(f"rules: {path} has no subcircuit {name}")


def unlabelled_ports(drawing, ports):
    labels = set()
    for layer in drawing.layout.layer_indexes():
        for shape in drawing.cell.shapes(layer).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    return sum(1 for port in ports if port.lower() not in labels)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuit of the top cell names the ports (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()
    drawing = load(arguments.gds, arguments.cell)

    metal1 = drawing.region(METAL1)
    metal2_to_5 = [drawing.region(layer) for layer in METAL2_TO_5]
    topmetal2 = drawing.region(TOPMETAL2) - drawing.region(IND)  # not checked within IND

    # wide-line rules as width above, run above, space at least, in um
    figures = {
        "lu_b_violations": lu_b_violations(drawing),
        "metal1_wide_space_violations":
            wide_space_violations(drawing, metal1, 0.3, 1.0, 0.22),
        "metal2_5_wide_space_violations":
            sum(wide_space_violations(drawing, metal, 0.39, 1.0, 0.24) for metal in metal2_to_5),
        "wide_10um_space_violations":
            sum(wide_space_violations(drawing, metal, 10.0, 10.0, 0.6) for metal in [metal1, *metal2_to_5]),
        "topmetal2_wide_space_violations":
            wide_space_violations(drawing, topmetal2, 5.0, 50.0, 5.0),
    }
    if arguments.netlist:
        ports = subcircuit_ports(arguments.netlist, drawing.cell.name)
        figures["unlabelled_ports"] = unlabelled_ports(drawing, ports)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
