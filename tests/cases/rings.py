"""Cases for the guard ring rule, drawn on SKY130 layers.

    $PYTHON_EXE tests/cases/rings.py FOLDER

Writes CASE.gds (top cell 'ring') and CASE.arrays for each case below into FOLDER. Every case is
the array A B, two NMOS transistors on the substrate, in a ring of p+ tap with contacts, local
interconnect and metal 1 on each side, labelled vss, except for what its name says:

    closed      as described; passes
    strip       the ring's metal 1 as one unbroken strip, a single polygon; passes
    gap         a gap of one contact pitch (0.34 um) in the tap of the right side, metal intact
    wrong_tap   n+ implant over the ring in place of p+
    wrong_net   the ring's metal labelled vdd
    broken      a gap of one contact pitch in the metal 1 of the right side, tap intact
    outside     B moved right until the ring's right side crosses its gate
    missing     no ring
    foreign     a third transistor inside the ring, which the array file does not name
    unknown     the array file names a unit C where the layout has no transistor

sg13g2_closed and sg13g2_gap draw closed and gap on SG13G2 layers, where taps and transistors
share the diffusion layer and there is no local interconnect: the ring's cuts are contacts only.
"""

import pathlib
import sys

import klayout.db as db

# Layers of each kit; None where the kit has no such layer. On SG13G2 taps and transistors share
# one diffusion layer, and a tap without the p+ implant is n+.
KITS = {
    "sky130": {"DIFF": (65, 20), "TAP": (65, 44), "POLY": (66, 20), "LICON": (66, 44),
               "LI": (67, 20), "MCON": (67, 44), "MET1": (68, 20), "MET1_LABEL": (68, 5),
               "NSDM": (93, 44), "PSDM": (94, 20)},
    "ihp-sg13g2": {"DIFF": (1, 0), "TAP": (1, 0), "POLY": (5, 0), "LICON": (6, 0), "LI": None,
                   "MCON": None, "MET1": (8, 0), "MET1_LABEL": (8, 25), "NSDM": None, "PSDM": (14, 0)},
}

PITCH = 0.34
BAR = 0.29


class Case:
    def __init__(self, kit="sky130"):
        self.layers = KITS[kit]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring")

    def box(self, layer, x1, y1, x2, y2):
        if layer is None:
            return
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, polygon):
        if layer is None:
            return
        self.top.shapes(self.layout.layer(*layer)).insert(polygon)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*self.layers["MET1_LABEL"])).insert(db.DText(text, x, y))

    # An NMOS of 1 um width and 0.5 um length with its gate's lower left corner at x, y.
    # Returns the box that holds its gate alone.
    def nmos(self, x, y):
        self.box(self.layers["DIFF"], x - 0.5, y, x + 1.0, y + 1.0)
        self.box(self.layers["POLY"], x, y - 0.13, x + 0.5, y + 1.13)
        self.box(self.layers["NSDM"], x - 0.625, y - 0.125, x + 1.125, y + 1.125)
        return (x - 0.2, y, x + 0.7, y + 1.0)

    # A ring of tap whose hole is x1, y1, x2, y2; cut lists (layer, box) pieces to leave out.
    def ring(self, x1, y1, x2, y2, implant, strip=False, cut=()):
        outer = db.DBox(x1 - BAR, y1 - BAR, x2 + BAR, y2 + BAR)
        inner = db.DBox(x1, y1, x2, y2)
        frame = db.Region(outer.to_itype(self.layout.dbu)) - \
            db.Region(inner.to_itype(self.layout.dbu))

        def less(layer, region):
            for cut_layer, box in cut:
                if cut_layer == layer:
                    region = region - db.Region(db.DBox(*box).to_itype(self.layout.dbu))
            return region

        self.polygon(self.layers["TAP"], less(self.layers["TAP"], frame).merged())
        self.polygon(implant, db.Region(outer.enlarged(0.125, 0.125).to_itype(self.layout.dbu))
                     - db.Region(inner.enlarged(-0.125, -0.125).to_itype(self.layout.dbu)))
        self.polygon(self.layers["LI"], less(self.layers["LI"], frame).merged())
        if strip:
            self.polygon(self.layers["MET1"], less(self.layers["MET1"], frame).merged())
        else:
            for side in (db.DBox(outer.left, outer.bottom, outer.right, y1),
                         db.DBox(outer.left, y2, outer.right, outer.top),
                         db.DBox(outer.left, outer.bottom, x1, outer.top),
                         db.DBox(x2, outer.bottom, outer.right, outer.top)):
                self.polygon(self.layers["MET1"], less(self.layers["MET1"], db.Region(side.to_itype(self.layout.dbu))))
        # Contacts along each side, clear of the corners and of any cut
        middle = BAR / 2
        cuts = [db.DBox(*box) for _, box in cut]

        def square(layer, x, y):
            piece = db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            if not any(piece.overlaps(box) for box in cuts):
                self.box(layer, piece.left, piece.bottom, piece.right, piece.top)

        for layer in [layer for layer in (self.layers["LICON"], self.layers["MCON"]) if layer is not None]:
            x = x1 + 0.3
            while x < x2 - 0.3:
                square(layer, x, y1 - middle)
                square(layer, x, y2 + middle)
                x += PITCH
            y = y1 + 0.3
            while y < y2 - 0.3:
                square(layer, x1 - middle, y)
                square(layer, x2 + middle, y)
                y += PITCH
        return outer


def write(folder, name, case, units, supply="vss"):
    case.layout.write(str(folder / f"{name}.gds"))
    lines = [f"# case {name}", f"array pair nmos {supply}"]
    for device, box in units:
        lines.append("unit {} {:.3f} {:.3f} {:.3f} {:.3f}".format(device, *box))
    (folder / f"{name}.arrays").write_text("\n".join(lines) + "\n")


def draw(folder, name):
    kit = "ihp-sg13g2" if name.startswith("sg13g2_") else "sky130"
    case = Case(kit)
    name_drawn = name
    name = name.removeprefix("sg13g2_")
    a = case.nmos(0.0, 0.0)
    b_x = 3.2 if name == "outside" else 2.0
    b = case.nmos(b_x, 0.0)
    units = [("A", a), ("B", b)]
    hole = (-1.5, -1.2, 3.5, 3.0)
    cut = ()
    gap = (hole[2] - 0.1, 0.5, hole[2] + BAR + 0.1, 0.5 + PITCH)
    if name == "gap":
        cut = ((case.layers["TAP"], gap),)
    elif name == "broken":
        cut = ((case.layers["MET1"], gap),)
    if name == "foreign":
        case.nmos(1.0, 1.5)
    if name != "missing":
        case.ring(*hole, implant=case.layers["NSDM"] if name == "wrong_tap" else case.layers["PSDM"], strip=name == "strip", cut=cut)
    label = "vdd" if name == "wrong_net" else "vss"
    case.label(label, hole[0] + 1.0, hole[1] - BAR / 2)
    if name == "unknown":
        units.append(("C", (5.0, 5.0, 5.9, 6.0)))
    write(folder, name_drawn, case, units)


CASES = ("closed", "strip", "gap", "wrong_tap", "wrong_net", "broken", "outside", "missing",
         "foreign", "unknown", "sg13g2_closed", "sg13g2_gap")

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rings.py FOLDER")
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        draw(folder, name)
