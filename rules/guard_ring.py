"""Guard ring rule: every matched array lies in a closed, tied ring of tap.

    $PYTHON_EXE rules/guard_ring.py --kit KIT GDS TOP ARRAYS

For every array of the array file, on the flattened top cell:
  device    each unit names one transistor of the array's kind at its place
  closed    a ring of tap, a hole in the merged tap with no gap, surrounds the array
  inside    every unit's gate lies wholly inside that ring
  tap       the ring is p+ tap outside the n-well around NMOS, n+ tap in the n-well around PMOS
  contacts  every cut of the kit's chain (contacts) runs along each of the ring's four sides
  metal     metal 1 covers the ring's tap on each side, and all of it is one net
  supply    that net carries the label of the array's supply
  foreign   no transistor inside the ring belongs to no unit of the array
Each failure is printed with its array, its check and a place in um. The last line is RING PASS
or RING FAIL; a missing or garbled input, an unknown kit and any exception end in RING FAIL with
a non-zero exit.

The array file, written by the layout build, holds lines
    array NAME nmos|pmos SUPPLY
    unit DEVICE X1 Y1 X2 Y2        a box in um that holds the unit's one gate; DEVICE may be dummy
"""

import pathlib
import sys
import tomllib

import klayout.db as db

LAYERS = pathlib.Path(__file__).with_name("layers.toml")
REACH_UM = 1.0


class Broken(Exception):
    """An input that the rule cannot read."""


def kit_layers(kit):
    try:
        table = tomllib.loads(LAYERS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Broken(f"cannot read the layer table {LAYERS}: {error}")
    if kit not in table:
        raise Broken(f"unknown kit '{kit}' (the layer table has {', '.join(sorted(table))})")
    return table[kit]


def read_arrays(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Broken(f"cannot read the array file {path}: {error}")
    arrays = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path} line {number}"
        if words[0] == "array":
            if len(words) != 4 or words[2] not in ("nmos", "pmos"):
                raise Broken(f"{where}: expected 'array NAME nmos|pmos SUPPLY', not '{line}'")
            arrays.append({"name": words[1], "kind": words[2], "supply": words[3], "units": []})
        elif words[0] == "unit":
            if not arrays:
                raise Broken(f"{where}: a unit before any array")
            if len(words) != 6:
                raise Broken(f"{where}: expected 'unit DEVICE X1 Y1 X2 Y2', not '{line}'")
            try:
                box = [float(word) for word in words[2:]]
            except ValueError:
                raise Broken(f"{where}: the box of {words[1]} is not four numbers")
            if box[0] >= box[2] or box[1] >= box[3]:
                raise Broken(f"{where}: the box of {words[1]} is empty")
            arrays[-1]["units"].append((words[1], box))
        else:
            raise Broken(f"{where}: unknown line '{line}'")
    if not arrays:
        raise Broken(f"{path} names no array")
    for array in arrays:
        if not array["units"]:
            raise Broken(f"{path}: array {array['name']} has no unit")
    return arrays


def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Broken(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise Broken(f"{path} has no cell {top_name}")
    top.flatten(True)
    return layout, top


class Drawing:
    """The flattened cell's regions and its metal 1 nets."""

    def __init__(self, layout, top, layers):
        self.layout = layout
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def region(name, specs):
            result = self.l2n.make_polygon_layer(layout.layer(), name)
            for index, (layer, datatype) in enumerate(specs):
                result = result + self.l2n.make_polygon_layer(layout.layer(layer, datatype), f"{name}{index}")
            return result

        self.nwell = region("nwell", layers["nwell"])
        poly = region("poly", layers["poly"]) - region("resistor_poly", layers["resistor_poly"])
        self.gates = (region("diffusion", layers["diffusion"]) & poly).merged()
        # Where taps and transistors share one diffusion layer, a tap is a piece that no gate crosses.
        self.taps = region("tap", layers["tap"]).merged()
        if layers["tap"] == layers["diffusion"]:
            self.taps = self.taps.not_interacting(self.gates)
        self.p_implant = region("p_implant", layers["p_implant"])
        self.chain = [region(f"chain{index}", specs) for index, specs in enumerate(layers["chain"])]
        self.cuts = self.chain[0::2]
        self.metal1 = self.chain[-1]

        # Connectivity: tap, cuts and conductors up to metal 1, and the labels on metal 1
        self.l2n.register(self.taps, "ring_tap")
        for index, layer in enumerate(self.chain):
            self.l2n.register(layer, f"link{index}")
            self.l2n.connect(layer)
        self.l2n.connect(self.taps)
        self.l2n.connect(self.taps, self.chain[0])
        for lower, upper in zip(self.chain, self.chain[1:]):
            self.l2n.connect(lower, upper)
        for index, (layer, datatype) in enumerate(layers["labels"]):
            texts = self.l2n.make_text_layer(layout.layer(layer, datatype), f"labels{index}")
            self.l2n.connect(self.metal1, texts)
        self.l2n.extract_netlist()

    def box(self, box_um):
        x1, y1, x2, y2 = (round(value / self.dbu) for value in box_um)
        return db.Box(x1, y1, x2, y2)

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def net(self, layer, polygon):
        """The net of a polygon of a registered layer, probed at a point inside it."""
        point = inner_point(polygon)
        return self.l2n.probe_net(layer, point) if point is not None else None


def inner_point(polygon):
    """A point inside a polygon: a corner of the polygon shrunk by one database unit."""
    for shrunk in db.Region(polygon).sized(-1).each():
        return next(shrunk.each_point_hull())
    return None


def net_names(net):
    if net is None or not net.name:
        return set()
    return set(net.name.split(","))


# RINGS
# Every hole of the merged tap, with its polygon
def holes(drawing):
    found = []
    for polygon in drawing.taps.each():
        for index in range(polygon.holes()):
            found.append((db.Polygon(list(polygon.each_point_hole(index))), polygon))
    return found


def check_array(drawing, array, rings):
    name = array["name"]
    failures = []

    def fail(check, message, point):
        failures.append(f"FAIL {name} {check}: {message} at {drawing.um(point)}")

    # Units
    unit_gates = db.Region()
    everything = db.Box()
    for device, box_um in array["units"]:
        box = drawing.box(box_um)
        everything += box
        found = [gate for gate in drawing.gates.each() if box.contains(gate.bbox().center())]
        if len(found) != 1:
            fail("device", f"unit {device} holds {len(found)} transistors, not one", box.p1)
            continue
        gate = found[0]
        kind = "pmos" if not (db.Region(gate) & drawing.nwell).is_empty() else "nmos"
        if kind != array["kind"]:
            fail("device", f"unit {device} is {kind.upper()} in an {array['kind'].upper()} array", box.p1)
        unit_gates.insert(gate)
    if unit_gates.is_empty():
        return failures

    # The ring: the hole that holds the most of the array's gates
    best = None
    for hole, polygon in rings:
        count = sum(1 for gate in unit_gates.each() if hole.inside(gate.bbox().center()))
        if count and (best is None or count > best[0]):
            best = (count, hole, polygon)
    if best is None:
        fail("closed", "no closed ring of tap surrounds the array", everything.p1)
        return failures
    count, hole, polygon = best
    hole_region = db.Region(hole)
    for gate in unit_gates.each():
        if not (db.Region(gate) - hole_region).is_empty():
            fail("inside", "a unit's gate lies partly or wholly outside the ring", gate.bbox().p1)

    # Tap type
    inside = hole.bbox()
    reach = round(REACH_UM / drawing.dbu)
    around = inside.enlarged(reach, reach)
    band = db.Region(polygon) & db.Region(around)
    if array["kind"] == "nmos":
        wrong = (band - drawing.p_implant) | (band & drawing.nwell)
        wanted = "p+ tap outside the n-well"
    else:
        wrong = (band & drawing.p_implant) | (band - drawing.nwell)
        wanted = "n+ tap in the n-well"
    if not wrong.is_empty():
        fail("tap", f"the ring is not all {wanted}", wrong.bbox().p1)

    # Sides: cuts along each, metal 1 over all of its tap, one net
    sides = (
        ("left", db.Box(around.left, around.bottom, inside.left, around.top)),
        ("right", db.Box(inside.right, around.bottom, around.right, around.top)),
        ("lower", db.Box(inside.left, around.bottom, inside.right, inside.bottom)),
        ("upper", db.Box(inside.left, inside.top, inside.right, around.top)),
    )
    ring_net = drawing.net(drawing.taps, next(iter(band.each())))
    for side_name, box in sides:
        side = band & db.Region(box)
        if side.is_empty():
            fail("closed", f"the ring has no {side_name} side", box.p1)
            continue
        for index, cut in enumerate(drawing.cuts):
            if (cut & side).is_empty():
                fail("contacts", f"the {side_name} side carries no cut of chain layer {2 * index}", side.bbox().p1)
        bare = side - drawing.metal1
        if not bare.is_empty():
            fail("metal", f"metal 1 leaves the {side_name} side's tap bare", bare.bbox().p1)
        for piece in (side & drawing.metal1).each():
            net = drawing.net(drawing.metal1, piece)
            if net is None or ring_net is None or net.cluster_id != ring_net.cluster_id:
                fail("metal", f"the {side_name} side's metal 1 is not on the ring's net", piece.bbox().p1)
                break

    # Supply
    names = net_names(ring_net)
    if array["supply"] not in names:
        on = ", ".join(sorted(names)) or "an unlabelled net"
        fail("supply", f"the ring is on {on}, not {array['supply']}", inside.p1)

    # Foreign transistors
    for gate in drawing.gates.interacting(hole_region).each():
        if unit_gates.interacting(db.Region(gate)).is_empty():
            fail("foreign", "a transistor inside the ring is in no unit of the array", gate.bbox().p1)
    return failures


def run(argv):
    if len(argv) != 6 or argv[1] != "--kit":
        raise Broken("usage: guard_ring.py --kit KIT GDS TOP ARRAYS")
    kit, gds, top_name, array_path = argv[2:6]
    layers = kit_layers(kit)
    arrays = read_arrays(array_path)
    layout, top = read_layout(gds, top_name)
    drawing = Drawing(layout, top, layers)
    rings = holes(drawing)
    failures = []
    for array in arrays:
        failures += check_array(drawing, array, rings)
    return arrays, failures


def main(argv):
    try:
        arrays, failures = run(argv)
    except Broken as error:
        print(f"FAIL input: {error}")
        print("RING FAIL")
        return 1
    except Exception as error:
        print(f"FAIL rule: {type(error).__name__}: {error}")
        print("RING FAIL")
        return 1
    for line in failures:
        print(line)
    print(f"{len(arrays)} arrays, {len(failures)} failures")
    print("RING FAIL" if failures else "RING PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
