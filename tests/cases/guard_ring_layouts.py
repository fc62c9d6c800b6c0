# Guard-ring test layouts

# Writes a GDS of four branch devices shaped like those of cbcm_pair, each in
# its own guard ring, for tests/test_guard_ring.py. Run it in KLayout:
#   klayout -b -r guard_ring_layouts.py -rd out=pair.gds [-rd gaps=MND:0.29,MPR:0.58]
#       [-rd wrong=MPD] [-rd missing=MNR] [-rd drop=MPR] [-rd extra=1]
#       [-rd li_gaps=MND:0.17] [-rd bare=MNR:top] [-rd source=MPD:VSS]
# gaps cuts an opening of that many um into the ring's right side, wrong gives
# the ring the other tap implant, missing leaves the ring out, drop leaves the
# device out and extra adds that many more DUT branches on the axis. li_gaps
# cuts the li1 over the ring alone, bare leaves one side of the ring without
# contacts, and source names the device's source, and so its ring, otherwise.

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "li1_label": (67, 5), "met1_label": (68, 5),
}
CONTACT = 0.17
RING = 0.29
PITCH = 0.34
LENGTH = 0.5
BRANCH_X = 8.0
PMOS_Y = 5.0


def parse(text):
    return [item for item in text.split(",") if item]


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, size=CONTACT):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def frame(half_x, half_y, width):
    """Four boxes of a rectangular ring whose inner edge is at half_x, half_y."""
    outer_x, outer_y = half_x + width, half_y + width
    return [box(-outer_x, half_y, outer_x, outer_y), box(-outer_x, -outer_y, outer_x, -half_y),
            box(-outer_x, -half_y, -half_x, half_y), box(half_x, -half_y, outer_x, half_y)]


def device(nmos, width, ring_kind, gap, source_net, li_gap=0.0, bare=None):
    """Return the regions per layer and the labels of one device and its ring, centred on the channel."""
    shapes = {name: [] for name in LAYERS}
    labels = []
    half_width = width / 2
    sd_x = LENGTH / 2 + 0.145

    # Channel, source on the left, drain on the right
    diffusion = box(-sd_x - 0.145, -half_width, sd_x + 0.145, half_width)
    shapes["diff"].append(diffusion)
    shapes["poly"].append(box(-LENGTH / 2, -half_width - 0.2, LENGTH / 2, half_width + 0.2))
    shapes["nsdm" if nmos else "psdm"].append(diffusion.enlarged(0.125, 0.125))
    for x in (-sd_x, sd_x):
        shapes["licon"].append(square(x, 0))
        shapes["li1"].append(box(x - 0.085, -half_width, x + 0.085, half_width))
    labels.append(("li1_label", source_net, -sd_x, 0))

    # Drain up to met1
    shapes["mcon"].append(square(sd_x, 0))
    shapes["met1"].append(box(sd_x - 0.115, -0.145, sd_x + 0.115, 0.145))

    # Guard ring: tap, implant, li1 and contacts
    inner_x, inner_y = 0.92, half_width + 0.82
    if ring_kind:
        shapes["tap"] += frame(inner_x, inner_y, RING)
        implant = "psdm" if ring_kind == "p" else "nsdm"
        shapes[implant] += frame(inner_x - 0.125, inner_y - 0.125, RING + 0.25)
        shapes["li1"] += frame(inner_x + 0.06, inner_y + 0.06, CONTACT)
        middle_x, middle_y = inner_x + RING / 2, inner_y + RING / 2
        along_x = [PITCH * (k - 1.5) for k in range(4)]
        count_y = int((2 * inner_y - 0.4) / PITCH) + 1
        along_y = [PITCH * (k - (count_y - 1) / 2) for k in range(count_y)]
        sides = {"bottom": [square(x, -middle_y) for x in along_x], "top": [square(x, middle_y) for x in along_x],
                 "left": [square(-middle_x, y) for y in along_y], "right": [square(middle_x, y) for y in along_y]}
        for side, contacts in sides.items():
            if side != bare:
                shapes["licon"] += contacts

        # Tie the source to the ring
        shapes["li1"].append(box(-inner_x - 0.1, -0.085, -sd_x, 0.085))

    # Thick oxide over all, and the PMOS well
    outer = box(-inner_x - RING, -inner_y - RING, inner_x + RING, inner_y + RING)
    shapes["hvi"].append(outer.enlarged(0.185, 0.185))
    if not nmos:
        shapes["nwell"].append(outer.enlarged(0.33, 0.33))

    # Cut the opening across the ring's right side
    regions = {name: db.Region([item.to_itype(0.001) for item in boxes]) for name, boxes in shapes.items()}
    if gap > 0:
        cut = db.Region(box(inner_x - 0.01, -gap / 2, inner_x + RING + 0.01, gap / 2).to_itype(0.001))
        regions["tap"] -= cut
        regions["li1"] -= cut
        regions["licon"] = regions["licon"].not_interacting(cut)
    if li_gap > 0:
        regions["li1"] -= db.Region(box(inner_x - 0.01, -li_gap / 2, inner_x + RING + 0.01, li_gap / 2).to_itype(0.001))
    return regions, labels


def build(gaps, wrong, missing, dropped, extra, li_gaps, bare, sources):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cbcm_pair")
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    branches = [("D", BRANCH_X), ("R", -BRANCH_X)] + [("D", 0.0)] * extra

    # Place each branch, mirrored when it sits left of the axis
    for branch, place_x in branches:
        node, supply = ("DUT", "VDD_DUT") if branch == "D" else ("REF", "VDD_REF")
        trans = db.DTrans(db.DTrans.M90 if place_x < 0 else db.DTrans.R0, db.DVector(place_x, 0))
        for kind, width, y, source in (("N", 0.42, 0.0, "VSS"), ("P", 0.84, PMOS_Y, supply)):
            name = f"M{kind}{branch}"
            if name in dropped:
                continue
            right = "p" if kind == "N" else "n"
            ring = None if name in missing else ({"p": "n", "n": "p"}[right] if name in wrong else right)
            regions, labels = device(kind == "N", width, ring, gaps.get(name, 0.0), sources.get(name, source),
                                     li_gaps.get(name, 0.0), bare.get(name))
            place = trans * db.DTrans(0, y)
            for layer, region in regions.items():
                top.shapes(index[layer]).insert(region.transformed(place.to_itype(layout.dbu)))
            for layer, text, x, label_y in labels:
                spot = place * db.DPoint(x, label_y)
                top.shapes(index[layer]).insert(db.DText(text, spot.x, spot.y))

        # Drain link on met1 between the branch's NMOS and PMOS
        drain = trans * db.DPoint(LENGTH / 2 + 0.145, 0)
        top.shapes(index["met1"]).insert(box(drain.x - 0.115, 0, drain.x + 0.115, PMOS_Y))
        top.shapes(index["met1_label"]).insert(db.DText(node, drain.x, PMOS_Y / 2))
    return layout


def pairs(name):
    """Device-to-value pairs of an option such as gaps=MND:0.29,MPR:0.58."""
    return dict(item.split(":", 1) for item in parse(globals().get(name, "")))


gap_list = {device_name: float(gap) for device_name, gap in pairs("gaps").items()}
li_gap_list = {device_name: float(gap) for device_name, gap in pairs("li_gaps").items()}
options = [parse(globals().get(name, "")) for name in ("wrong", "missing", "drop")]
build(gap_list, *options, int(globals().get("extra", 0)), li_gap_list, pairs("bare"), pairs("source")).write(out)
print(f"guard-ring layouts: wrote {out}")
