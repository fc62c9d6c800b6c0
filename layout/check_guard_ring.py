# Branch guard-ring check

import sys
from pathlib import Path

import klayout.db as db

# GDS layers that Magic writes for sky130A
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
STACK = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
BRANCH_NODES = {"DUT": "D", "REF": "R"}
SUPPLY = {"D": "VDD_DUT", "R": "VDD_REF"}
EXPECTED = ["MND", "MNR", "MPD", "MPR"]

# Look for ring tap this far around a device's diffusion
SEARCH_UM = 2.0


class CheckError(Exception):
    pass


def say(text):
    print(f"guard-ring: {text}", flush=True)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not layout.has_cell(top_name):
        raise CheckError(f"{path} has no cell {top_name}")
    top = layout.cell(top_name)

    # Flatten the top cell, so that every device and net lands in one circuit
    top.flatten(True)
    return layout, top


def extract(layout, top):
    """Extract the thick-oxide MOS and their nets.

    Returns the extractor, the top circuit, the derived layers and flat copies of the drawn layers.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*pair), f"{name}_label") for name, pair in LABELS.items()}
    flat = {name: db.Region(top.shapes(layout.layer(*pair))) for name, pair in DRAWN.items()}

    # Derive device and tap layers from the implants
    gate = drawn["diff"] & drawn["poly"]
    sd = drawn["diff"] - drawn["poly"]
    derived = {
        "nsd": sd & drawn["nsdm"],
        "psd": sd & drawn["psdm"],
        "ptap": (drawn["tap"] & drawn["psdm"]) - drawn["nwell"],
        "ntap": drawn["tap"] & drawn["nsdm"] & drawn["nwell"],
        "ngate": (gate & drawn["nsdm"] & drawn["hvi"]) - drawn["nwell"],
        "pgate": gate & drawn["psdm"] & drawn["hvi"] & drawn["nwell"],
    }
    for name, region in derived.items():
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("N"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": drawn["poly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("P"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": drawn["poly"]})

    # Connect every conductor to itself first, or its touching shapes stay apart
    conductors = [derived[name] for name in ("nsd", "psd", "ptap", "ntap")] + [drawn["poly"]]
    for region in conductors + [drawn[name] for name in STACK]:
        l2n.connect(region)

    # Connect diffusion, taps and poly up to met3, with the labels
    for region in conductors:
        l2n.connect(region, drawn["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal, texts in labels.items():
        l2n.connect(drawn[metal], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    return l2n, circuit, derived, flat


def branch_devices(circuit):
    """Return the thick-oxide MOS with a source or drain on DUT or REF, named from their nets."""
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = [device.net_for_terminal(device.device_class().terminal_id(t)) for t in ("S", "D")]
        names = [net.expanded_name() if net else "(none)" for net in terminals]
        drains = [name for name in names if name in BRANCH_NODES]
        if not drains:
            continue
        drain = drains[0]
        source = names[1] if names[0] == drain else names[0]
        devices.append({
            "name": f"M{kind}{BRANCH_NODES[drain]}", "kind": kind, "drain": drain,
            "source": source, "centre": db.DPoint() + device.trans.disp,
        })
    return devices


def encloses(shapes, inside, window):
    """Tell whether shapes cut inside off from the edge of window."""
    free = db.Region(window) - shapes
    edge = db.Region(window) - db.Region(window.enlarged(-1, -1))
    return free.interacting(inside).interacting(edge).is_empty()


def largest_gap(shapes, inside):
    """Return the width of the widest opening in shapes around inside, in database units, and its centre."""
    window = (shapes.bbox() + inside.bbox()).enlarged(1000, 1000)
    if encloses(shapes, inside, window):
        return 0, None

    # Double the coordinates, so that growing by s closes a gap of exactly s
    double = db.ICplxTrans(2.0)
    shapes2, inside2, window2 = shapes.transformed(double), inside.transformed(double), window.transformed(double)
    low, high = 0, max(window.width(), window.height())
    while high - low > 1:
        middle = (low + high) // 2
        if encloses(shapes2.sized(middle), inside2, window2):
            high = middle
        else:
            low = middle

    # Locate the opening between two ends of the ring that lie that far apart
    ends = [pair for pair in shapes.space_check(high + 2).each() if abs(pair.distance() - high) <= 1]
    return high, ends[0].bbox().center() if ends else shapes.bbox().center()


def sides(contacts, ring):
    """Count contacts by the side of the ring's outline that each is nearest to."""
    outline = ring.bbox()
    count = {"left": 0, "right": 0, "bottom": 0, "top": 0}
    for polygon in contacts.each():
        centre = polygon.bbox().center()
        distance = {"left": centre.x - outline.left, "right": outline.right - centre.x,
                    "bottom": centre.y - outline.bottom, "top": outline.top - centre.y}
        count[min(distance, key=distance.get)] += 1
    return count


def inspect(device, l2n, derived, flat, dbu):
    """Measure the ring around one device and return its findings and failures."""
    um = lambda value: value * dbu
    at = lambda point: f"({um(point.x):.3f}, {um(point.y):.3f})"
    nmos = device["kind"] == "N"
    want, other = ("p-tap", "n-tap") if nmos else ("n-tap", "p-tap")
    centre = db.DBox(device["centre"], device["centre"]).to_itype(dbu).enlarged(1, 1)
    diffusion = flat["diff"].interacting(db.Region(centre))
    box = diffusion.bbox()
    search = db.Region(box.enlarged(round(SEARCH_UM / dbu), round(SEARCH_UM / dbu)))
    found = dict(device, position=at(box.center()), failures=[], gap=None)

    # Pick the ring tap of the right type near the device
    ptap = (flat["tap"] & flat["psdm"]) - flat["nwell"]
    ntap = flat["tap"] & flat["nsdm"] & flat["nwell"].interacting(diffusion)
    ring = (ptap if nmos else ntap).interacting(search)
    if ring.is_empty():
        wrong = (flat["tap"] & flat["nsdm" if nmos else "psdm"]).interacting(search)
        enclosed = not wrong.is_empty() and largest_gap(wrong, diffusion)[0] == 0
        found["ring"] = f"{other} (wrong type)" if enclosed else "none"
        detail = f"a closed {other} ring instead" if enclosed else f"no {want} within {SEARCH_UM} um"
        found["failures"].append(f"no {want} ring ({detail})")
        found["gap"] = float("inf")
        return found
    found["ring"] = want

    # Measure the closure of the tap and of the li1 over it
    gap, where = largest_gap(ring, diffusion)
    found["gap"] = um(gap)
    found["closure"] = "closed" if gap == 0 else f"gap {um(gap):.3f} um at {at(where)}"
    if gap:
        found["failures"].append(f"no closed {want} ring (largest gap {um(gap):.3f} um at {at(where)})")
    li = flat["li1"] & ring
    if li.is_empty():
        found["li"] = "none"
        found["failures"].append("no li1 over the ring")
    else:
        li_gap, li_where = largest_gap(li, diffusion)
        found["li"] = "closed" if li_gap == 0 else f"gap {um(li_gap):.3f} um at {at(li_where)}"
        if li_gap:
            found["failures"].append(f"li1 over the ring open (largest gap {um(li_gap):.3f} um at {at(li_where)})")

    # Count the contacts from the ring tap to its li1
    count = sides(flat["licon"] & li, ring)
    found["contacts"] = " ".join(f"{side} {number}" for side, number in count.items())
    for side, number in count.items():
        if number == 0:
            found["failures"].append(f"no ring contacts on the {side} side")

    # Probe the ring's net inside one of its tap boxes
    piece = next(ring.decompose_trapezoids_to_region().each())
    net = l2n.probe_net(derived["ptap" if nmos else "ntap"], piece.bbox().center())
    found["net"] = net.expanded_name() if net else "(none)"
    expected = "VSS" if nmos else SUPPLY[device["name"][-1]]
    if found["net"] != expected:
        found["failures"].append(f"ring on {found['net']}, not {expected}")
    return found


def report(found):
    parts = [f"{found['name']} {'nmos' if found['kind'] == 'N' else 'pmos'} at {found['position']} um",
             f"drain {found['drain']}, source {found['source']}", f"ring {found['ring']}"]
    if "closure" in found:
        parts += [found["closure"], f"li1 {found['li']}", f"contacts {found['contacts']}", f"ring net {found['net']}"]
    parts.append("fail" if found["failures"] else "pass")
    say(", ".join(parts))


def run(path, top_name):
    layout, top = load(path, top_name)
    l2n, circuit, derived, flat = extract(layout, top)
    if circuit is None:
        raise CheckError(f"no circuit extracted from {top_name}")
    devices = branch_devices(circuit)
    names = sorted(device["name"] for device in devices)
    if names != EXPECTED:
        raise CheckError(f"expected the branch devices {' '.join(EXPECTED)}, found {' '.join(names) or 'none'}")
    say(f"{path}, cell {top_name}: {len(devices)} branch devices")

    results = [inspect(device, l2n, derived, flat, layout.dbu) for device in sorted(devices, key=lambda d: d["name"])]
    for found in results:
        report(found)
    failed = [found for found in results if found["failures"]]
    for found in failed:
        for reason in found["failures"]:
            say(f"FAIL {found['name']}: {reason}")
    if not failed:
        say(f"PASS: all {len(results)} branch devices sit in closed, contacted rings on their own nets")
        return 0

    # Name the device with the widest opening
    worst = max(results, key=lambda found: found["gap"])
    summary = f"FAIL: {len(failed)} of {len(results)} branch devices ({' '.join(f['name'] for f in failed)})"
    if worst["gap"] == float("inf"):
        summary += f", worst {worst['name']} (no ring)"
    elif worst["gap"] > 0:
        summary += f", worst {worst['name']} (gap {worst['gap']:.3f} um)"
    say(summary)
    return 1


def main():
    # Take the GDS and top cell from klayout -rd, or from the command line
    arguments = sys.argv[1:]
    path = globals().get("gds") or (arguments[0] if arguments else "build/layout/cbcm_pair.gds")
    top_name = globals().get("top") or (arguments[1] if len(arguments) > 1 else "cbcm_pair")
    try:
        return run(path, top_name)
    except CheckError as error:
        say(f"FAIL: check could not run: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
