import sys

import klayout.db as db

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)


def fail(message):
    print(f"matched_arrays: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    # Flat, so that each device's nets are the top cell's, as the wells and the substrate are.
    tops[0].flatten(True)
    return layout, tops[0]


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    nwell = layer(NWELL, "nwell")
    diff = layer(DIFF, "diff")
    tap = layer(TAP, "tap")
    poly = layer(POLY, "poly") - layer(POLY_RESISTOR, "poly_resistor")
    licon = layer(LICON, "licon")
    li = layer(LI, "li")
    mcon = layer(MCON, "mcon")
    met1 = layer(MET1, "met1")
    via = layer(VIA, "via")
    met2 = layer(MET2, "met2")
    via2 = layer(VIA2, "via2")
    met3 = layer(MET3, "met3")
    labels = l2n.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")

    # Devices
    # The substrate is the cell's box outside the n-well, so that every p tap ties the NMOS bodies.
    substrate = db.Region(top.bbox().enlarged(1000)) - nwell
    l2n.register(substrate, "substrate")
    gate = diff & poly
    pgate = gate & nwell
    ngate = gate - nwell
    psd = (diff & nwell) - gate
    nsd = (diff - nwell) - gate
    ntap = tap & nwell
    ptap = tap - nwell
    for name, layers in (("pmos", (psd, pgate, nwell)), ("nmos", (nsd, ngate, substrate))):
        source_drain, gates, body = layers
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(name),
                            {"SD": source_drain, "G": gates, "P": poly, "W": body})

    # Connectivity
    for name, region in (("pgate", pgate), ("ngate", ngate), ("psd", psd), ("nsd", nsd),
                         ("ntap", ntap), ("ptap", ptap)):
        l2n.register(region, name)
    for region in (poly, psd, nsd, ntap, ptap):
        l2n.connect(region, licon)
    chain = (licon, li, mcon, met1, via, met2, via2, met3)
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly)
    l2n.connect(nwell)
    l2n.connect(substrate)
    l2n.connect(ntap, nwell)
    l2n.connect(ptap, substrate)
    l2n.connect(met1, labels)
    l2n.extract_netlist()
    return l2n, {"tap": tap, "ntap": ntap, "ptap": ptap, "nwell": nwell, "licon": licon, "mcon": mcon,
                 "met1": met1}


# RINGS
# A ring is a hole in the merged tap diffusion, with the tap within 1 um of the hole as its sides.
# Each side must carry contacts and metal 1 over its whole tap.
def rings(l2n, layers, dbu):
    found = []
    reach = round(1.0 / dbu)
    for polygon in layers["tap"].merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            inside = hole.bbox()
            around = inside.enlarged(reach, reach)
            ring = db.Region(polygon) & db.Region(around)
            strips = (
                db.Box(around.left, around.bottom, inside.left, around.top),
                db.Box(inside.right, around.bottom, around.right, around.top),
                db.Box(inside.left, around.bottom, inside.right, inside.bottom),
                db.Box(inside.left, inside.top, inside.right, around.top),
            )
            sides = 0
            for box in strips:
                side = ring & db.Region(box)
                if side.is_empty() or not (side - layers["met1"]).is_empty():
                    continue
                if (layers["licon"] & side).is_empty() or (layers["mcon"] & side).is_empty():
                    continue
                sides += 1
            well = "n" if (ring - layers["nwell"]).is_empty() else "p"
            net = l2n.probe_net(layers[well + "tap"], db.Point(inside.left - 1, inside.center().y))
            name = net.name if net is not None and net.name else "unnamed"
            found.append((well, inside.left, name, sides, hole))
    return sorted(found, key=lambda item: (item[0], item[1]))


# DEVICES IN A RING
# A dummy has every terminal on one net. The working devices are grouped by their terminal nets,
# so that the fingers of one device count together.
def count(netlist, hole, dbu):
    dummies = 0
    groups = {}
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            place = device.trans.disp
            if not hole.inside(db.Point(round(place.x / dbu), round(place.y / dbu))):
                continue
            nets = {}
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets[terminal.name] = net.expanded_name() if net is not None else None
            if None not in nets.values() and len(set(nets.values())) == 1:
                dummies += 1
                continue
            key = (device.device_class().name, nets["G"], tuple(sorted((nets["S"], nets["D"]))))
            groups[key] = groups.get(key, 0) + 1
    return dummies, sorted(groups.values())


if len(sys.argv) != 2:
    fail("usage: matched_arrays.py GDS")
layout, top = read(sys.argv[1])
l2n, layers = extract(layout, top)
found = rings(l2n, layers, layout.dbu)
if not found:
    fail(f"{sys.argv[1]} has no closed tap ring")
for well, left, net, sides, hole in found:
    dummies, groups = count(l2n.netlist(), hole, layout.dbu)
    print(f"ring {well} net {net} sides {sides} dummies {dummies} working {','.join(map(str, groups)) or 0}")
