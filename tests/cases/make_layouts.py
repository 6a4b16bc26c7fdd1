"""Generator of the test layouts for layout/rules.py."""

import shutil
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
CELL = "synapse_array"

# GDS layers of the PDK
ACTIV = (1, 0)
ACTIV_PIN = (1, 2)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
TOPMETAL2 = (134, 0)


def say(text):
    print(f"make_layouts: {text}", flush=True)


class Drawing:
    """One test layout with its top cell and an optional child cell."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.child = None

    def cell(self, nested):
        if not nested:
            return self.top
        if self.child is None:
            self.child = self.layout.create_cell("synapse")
            self.top.insert(db.CellInstArray(self.child.cell_index(),
                                             db.Trans()))
        return self.child

    def box(self, layer, x1, y1, x2, y2, nested=False):
        index = self.layout.layer(*layer)
        self.cell(nested).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, nested=False):
        index = self.layout.layer(*layer)
        self.cell(nested).shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def tie(self, x, y, contact=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contact:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def ports(self, skip=()):
        for name, layer, x, y in (("VDDS", METAL1_PIN, -50, 60),
                                  ("VSS", METAL2_TEXT, -50, 62),
                                  ("IOUT0", TOPMETAL2, -50, 64)):
            if name not in skip:
                self.label(layer, name, x, y)

    def write(self, folder, name):
        path = folder / f"{name}.gds"
        self.layout.write(str(path))
        return path


# Latch-up layouts

def nplus_beside(drawing, far, nested=False):
    # Draw N+ 2 um long, level with the tie at the origin, ending far um away
    drawing.box(ACTIV, 1 + far - 2, 0, 1 + far, 1, nested)


def nplus_diagonal(drawing, offset):
    # Draw an N+ square whose far corner is offset um from the tie corner
    drawing.box(ACTIV, 1 + offset - 1, 1 + offset - 1, 1 + offset, 1 + offset)


def lub_case(far=None, offset=None):
    drawing = Drawing()
    drawing.ports()
    drawing.tie(0, 0)
    if far is not None:
        nplus_beside(drawing, far)
    if offset is not None:
        nplus_diagonal(drawing, offset)
    return drawing


def lub_bad_ties():
    # Neither an uncontacted p+ area nor a p+ area in an n-well is a tie
    drawing = Drawing()
    drawing.ports()
    drawing.tie(0, 0, contact=False)
    drawing.box(NWELL, 0, 4, 4, 8)
    drawing.tie(1.5, 5.5)
    nplus_beside(drawing, 5)
    return drawing


# Metal layouts

def wide_line(drawing, layer, width, space, run, length=3.0, side=0.16,
              start=1.0):
    drawing.ports()
    drawing.box(layer, 0, 0, width, length)
    drawing.box(layer, width + space, start, width + space + side,
                start + run)
    return drawing


def clean_case():
    drawing = Drawing()
    drawing.ports()

    # Add N+ reaching exactly 20 um, N+ in an n-well and a subcell tie
    drawing.tie(0, 0)
    nplus_beside(drawing, 20.0)
    drawing.box(NWELL, 40, -2, 46, 4)
    drawing.box(ACTIV, 42, 0, 44, 2)
    drawing.tie(0, -30, contact=True)
    drawing.box(ACTIV, 3, -30, 5, -29, nested=True)

    # Place lines exactly at every spacing limit
    drawing.box(METAL1, 0, 10, 0.31, 13)
    drawing.box(METAL1, 0.53, 11, 0.69, 12.1)
    drawing.box(METAL2, 0, 10, 0.40, 13)
    drawing.box(METAL2, 0.64, 11, 0.84, 12.1, nested=True)
    drawing.box(METAL1, 0, 20, 10.5, 30.5)
    drawing.box(METAL1, 11.1, 20, 11.6, 30.5)
    drawing.box(TOPMETAL2, 0, 40, 5.5, 95)
    drawing.box(TOPMETAL2, 10.5, 40, 12.5, 95)

    # Add labels that are not ports of the cell
    drawing.label(METAL1_TEXT, "INTERNAL", 0.1, 10.5, nested=True)
    drawing.label(ACTIV_PIN, "BULK", 0.5, 0.5)
    return drawing


def two_violations(reverse):
    # Two LU.b and two Metal3 violations of unequal size, one of each in the
    # subcell, drawn in either order
    drawing = Drawing()
    steps = [
        lambda: drawing.tie(0, 0),
        lambda: nplus_beside(drawing, 20.5),
        lambda: drawing.tie(0, 50),
        lambda: drawing.box(ACTIV, 1 + 21 - 2, 50, 1 + 21, 51, nested=True),
        lambda: drawing.box(METAL3, 0, 10, 0.40, 13),
        lambda: drawing.box(METAL3, 0.62, 11, 0.82, 12.5),
        lambda: drawing.box(METAL3, -0.43, 11, -0.23, 12.5, nested=True),
        lambda: drawing.ports(),
    ]
    for step in reversed(steps) if reverse else steps:
        step()
    return drawing


def garbled(folder, source):
    # Keep the GDS header, then cut the stream inside a record
    data = (folder / source).read_bytes()
    return data[:120] + bytes(range(7, 47))


def other_cell():
    drawing = Drawing()
    drawing.top.name = "other"
    drawing.box(METAL1, 0, 0, 1, 1)
    return drawing


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "generated"
    folder = output / "layouts"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    cases = {
        "clean": clean_case(),
        "lub_19p9": lub_case(far=19.9),
        "lub_20p1": lub_case(far=20.1),
        "lub_diagonal_19p9": lub_case(offset=14.07),
        "lub_diagonal_20p1": lub_case(offset=14.215),
        "lub_bad_ties": lub_bad_ties(),
        "m1_0p21": wide_line(Drawing(), METAL1, 0.31, 0.21, 1.1),
        "m1_0p23": wide_line(Drawing(), METAL1, 0.31, 0.23, 1.1),
        "m1_narrow_0p21": wide_line(Drawing(), METAL1, 0.29, 0.21, 1.1),
        "m1_run_0p9": wide_line(Drawing(), METAL1, 0.31, 0.21, 0.9),
        "m2_0p23": wide_line(Drawing(), METAL2, 0.40, 0.23, 1.1, side=0.2),
        "m2_0p25": wide_line(Drawing(), METAL2, 0.40, 0.25, 1.1, side=0.2),
        "m1_big_0p59": wide_line(Drawing(), METAL1, 10.5, 0.59, 10.5,
                                 length=10.5, side=0.5, start=0),
        "m1_big_0p61": wide_line(Drawing(), METAL1, 10.5, 0.61, 10.5,
                                 length=10.5, side=0.5, start=0),
        "tm2_4p9": wide_line(Drawing(), TOPMETAL2, 5.5, 4.9, 55, length=55,
                             side=2.0, start=0),
        "tm2_5p1": wide_line(Drawing(), TOPMETAL2, 5.5, 5.1, 55, length=55,
                             side=2.0, start=0),
        "two_forward": two_violations(reverse=False),
        "two_reverse": two_violations(reverse=True),
        "nocell": other_cell(),
    }
    labels_missing = Drawing()
    labels_missing.ports(skip=("IOUT0",))
    labels_missing.box(METAL1, 0, 0, 1, 1)
    cases["labels_missing"] = labels_missing
    labels_extra = Drawing()
    labels_extra.ports()
    labels_extra.box(METAL3, 0, 0, 1, 1)
    labels_extra.label(METAL3_PIN, "SPARE", 0.5, 0.5)
    cases["labels_extra"] = labels_extra

    # Write every layout
    for name, drawing in cases.items():
        drawing.write(folder, name)
        say(f"wrote {name}.gds")

    # Write the unreadable files
    (folder / "garbled.gds").write_bytes(garbled(folder, "clean.gds"))
    (folder / "empty.gds").write_bytes(b"")
    say("wrote garbled.gds and empty.gds")
    say(f"{len(cases) + 2} layouts in {folder}")


if __name__ == "__main__":
    main()
