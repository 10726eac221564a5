# Switch quad layout

import math
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gismixsizer.design import Design, DesignError  # noqa: E402

CELL = "vband_switch_quad"

# Switches as (drain, gate, source)
SWITCHES = {
    1: ("RFP", "LOP", "IFP"),
    2: ("RFN", "LOP", "IFN"),
    3: ("RFP", "LON", "IFN"),
    4: ("RFN", "LON", "IFP"),
}
# Order of the switches in each half, outermost first
# A dummy finger stands at each end of the row and one at its centre. Switch 1 (LOP, IFP) faces
# an end dummy and switch 3 (LON, IFN) the centre dummy, so that each LO net and each IF net faces
# VSS once in each half.
ORDER = (1, 4, 2, 3)

# RF and IF bus pairs
# The two nets of a pair swap tracks at each swap point, so that each holds the near and the far
# track for about half the row. At a swap the net on the near track to its left crosses over on
# a bridge in the pair's bridge metal, and the other jogs in the bus metal. The RF pair swaps once
# on the axis. The IF pair swaps in the middle gap of each half, clear of the centre dummy's tie,
# so that each IF net has one bridge and one jog.
Pair = namedtuple("Pair", "first second metal bridge via")
PAIRS = {
    "rf": Pair("RFN", "RFP", "m2", "m3", "via2"),
    "if": Pair("IFP", "IFN", "m3", "m4", "via3"),
}
LO_BUSES = ("LOP", "LON")

# Kit rules in um
GRID = 0.005
CONT, CONT_SPACE, CONT_ENCLOSURE, CONT_TO_GATE = 0.16, 0.18, 0.07, 0.11
VIA, VIA_SPACE, VIA_END = 0.19, 0.22, 0.05
M1_AREA = 0.09
MIN_FINGER = 0.3

# Floorplan in um
DEVICE_SPACE = 0.3
STRIPE_M1, STRIPE_M2 = 0.21, 0.2
RF_SPACE, RF_WIDTH, IF_SPACE, IF_WIDTH = 0.3, 0.7, 0.6, 0.7
STRAP_SPACE, PAD_SPACE, LO_SPACE, LO_WIDTH = 0.1, 0.21, 0.22, 0.3
RING_SPACE, RING_WIDTH, RING_IMPLANT = 0.3, 0.4, 0.03
JOG, SWAP_SPACE, LAND, RF_LABEL = 0.3, 0.25, 1.5, 1.0

# Levels above and below the row, nearest first, as (name, space, width)
# Drains leave upwards to the RF buses and sources downwards to the IF buses. Both LO buses lie
# between the gate pad and the foot of every switch, so that each IF trunk crosses LOP and LON
# in the same surroundings.
# The RF tracks lie 1.5 um apart, because their coupling loads the RF input differentially.
ABOVE = (("rf_near", RF_SPACE, RF_WIDTH), ("rf_far", 5 * RF_SPACE, RF_WIDTH), ("top", 3 * RING_SPACE, RING_WIDTH))
BELOW = (("strap", STRAP_SPACE, STRIPE_M2), ("pad", PAD_SPACE, LO_WIDTH), ("LOP", LO_SPACE, LO_WIDTH),
         ("LON", LO_SPACE, LO_WIDTH), ("foot", LO_SPACE, LO_WIDTH), ("if_near", IF_SPACE, IF_WIDTH),
         ("if_far", 2 * IF_SPACE, IF_WIDTH), ("bottom", RING_SPACE, RING_WIDTH))

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m1pin": (8, 2), "m1text": (8, 25), "m2pin": (10, 2), "m2text": (10, 25), "m3pin": (30, 2), "m3text": (30, 25),
}

Device = namedtuple("Device", "name switch x finger fingers mirrored")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def switch_widths(design):
    """Return the total gate width of each switch in um."""
    return {switch: design.switch_width for switch in SWITCHES}


def pitch(design):
    return CONT + 2 * CONT_TO_GATE + design.length


def active_width(design, fingers):
    return fingers * pitch(design) + CONT + 2 * CONT_ENCLOSURE


def finger_width(design, name, width):
    finger = width / design.halves / design.fingers
    if finger < MIN_FINGER - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise DesignError(f"{design.sizing_path}: {name} finger width {finger:.4f} um must be a multiple "
                          f"of 10 nm and at least {MIN_FINGER} um, where the kit's PCell draws contacts")
    return round(finger, 3)


def row(design, widths=None):
    """Place the halves and dummies about x = 0, left to right."""
    widths = widths or switch_widths(design)
    if design.fingers < 2:
        raise DesignError(f"{design.sizing_path}: the quad floorplan needs at least 2 fingers per half, "
                          f"to fit the IF trunk between the gate hops")
    if sorted(widths) != sorted(SWITCHES):
        raise DesignError(f"switch widths must be given for switches {sorted(SWITCHES)}, not {sorted(widths)}")
    letters = [chr(ord("a") + index) for index in range(design.halves)]
    left = [(switch, letters[2 * pair]) for pair in range(design.halves // 2) for switch in ORDER]
    right = [(switch, letters[2 * pair + 1]) for pair in range(design.halves // 2) for switch in ORDER][::-1]

    finger_widths = {s: finger_width(design, f"switch {s}", widths[s]) for s in SWITCHES}
    dummy = finger_width(design, "dummy", design.switch_width)
    entries = [("XMDL", 0, dummy, 1, False)]
    entries += [(f"XM{s}{h}", s, finger_widths[s], design.fingers, False) for s, h in left]
    entries += [("XMDC", 0, dummy, 1, False)]
    entries += [(f"XM{s}{h}", s, finger_widths[s], design.fingers, True) for s, h in right]
    entries += [("XMDR", 0, dummy, 1, True)]

    total = sum(active_width(design, entry[3]) for entry in entries) + (len(entries) - 1) * DEVICE_SPACE
    x = snap(-total / 2)
    devices = []
    for name, switch, finger, fingers, mirrored in entries:
        devices.append(Device(name, switch, x, finger, fingers, mirrored))
        x = snap(x + active_width(design, fingers) + DEVICE_SPACE)
    return devices


def levels(devices):
    """Return the (bottom, top) of each level above and below the row."""
    edge = max(device.finger for device in devices) / 2
    spans = {}
    for stack, sign in ((ABOVE, 1), (BELOW, -1)):
        low = edge
        for name, space, width in stack:
            low += space
            spans[name] = tuple(sorted((snap(sign * low), snap(sign * (low + width)))))
            low += width
    return spans


def swap_points(design, devices):
    """Return the x of each pair's swaps, left to right."""
    left = [device for device in devices if device.switch and device.x < 0]
    outer, inner = left[len(left) // 2 - 1], left[len(left) // 2]
    middle = snap((outer.x + active_width(design, outer.fingers) + inner.x) / 2)
    return {"rf": [0.0], "if": [middle, -middle]}


def track(net, x, points):
    """Return the level of an RF or IF bus at x."""
    for name, pair in PAIRS.items():
        if net in (pair.first, pair.second):
            swaps = sum(1 for point in points[name] if x > point)
            return f"{name}_near" if (net == pair.first) == (swaps % 2 == 0) else f"{name}_far"
    raise DesignError(f"{net} is no RF or IF bus")


def bounding_box(design, widths=None):
    """Return (left, bottom, right, top) of the cell in um without drawing it."""
    devices = row(design, widths)
    spans = levels(devices)
    inner = devices[0].x - RING_SPACE
    outer_x = -inner + RING_WIDTH + RING_IMPLANT
    bottom, top = spans["bottom"][0] - RING_IMPLANT, spans["top"][1] + RING_IMPLANT
    return (snap(-outer_x), snap(bottom), snap(outer_x), snap(top))


def stripes(design, device):
    """Return (x, terminal) of each source and drain stripe, left to right."""
    width = active_width(design, device.fingers)
    found = []
    for k in range(device.fingers + 1):
        offset = CONT_ENCLOSURE + CONT / 2 + k * pitch(design)
        x = device.x + (width - offset if device.mirrored else offset)
        found.append((snap(x), "drain" if k % 2 else "source"))
    return sorted(found)


def gates(design, device):
    """Return the left edge of each gate finger."""
    width = active_width(design, device.fingers)
    found = []
    for j in range(device.fingers):
        offset = CONT_ENCLOSURE + CONT + CONT_TO_GATE + j * pitch(design)
        found.append(snap(device.x + (width - offset - design.length if device.mirrored else offset)))
    return sorted(found)


def draw(design, widths=None):
    # Import KLayout here so that an optimiser can call bounding_box() without it.
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def rect(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))

    def cuts(name, size, space, x0, y0, x1, y1):
        """Fill a box with as many centred cuts as fit."""
        box = db.DBox(x0, y0, x1, y1)
        columns = max(1, int((box.width() + space) / (size + space) + 1e-6))
        rows = max(1, int((box.height() + space) / (size + space) + 1e-6))
        left = snap(box.center().x - (columns * (size + space) - space) / 2)
        bottom = snap(box.center().y - (rows * (size + space) - space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                rect(name, x, y, x + size, y + size)

    devices = row(design, widths)
    spans = levels(devices)
    length = design.length
    points = swap_points(design, devices)

    for device in devices:
        # Kit PCell
        total = device.finger * device.fingers
        parameters = {"w": f"{total:g}u", "l": f"{length:g}u", "ng": str(device.fingers)}
        pcell = layout.create_cell("nmos", "SG13_dev", parameters)
        if pcell is None:
            raise DesignError("KLayout has no SG13_dev library (set KLAYOUT_PATH to the kit's klayout folder)")
        width = active_width(design, device.fingers)
        if device.mirrored:
            place = db.DCplxTrans(1, 180, True, device.x + width, -device.finger / 2)
        else:
            place = db.DCplxTrans(1, 0, False, device.x, -device.finger / 2)
        top.insert(db.DCellInstArray(pcell.cell_index(), place))

        # Gate strap and contacts, on the pad below a switch or the centre dummy, or beside an end dummy
        edge = device.finger / 2
        centre = device.name == "XMDC"
        low, high = spans["pad"] if device.switch or centre else spans["rf_near"]
        middle = (low + high) / 2
        sign = 1 if middle > 0 else -1
        fingers = gates(design, device)
        strap0 = min(fingers[0], snap((fingers[0] + fingers[-1] + length) / 2 - CONT / 2 - CONT_ENCLOSURE))
        strap1 = max(fingers[-1] + length, snap(strap0 + CONT + 2 * CONT_ENCLOSURE))
        for x in fingers:
            rect("poly", x, sign * edge, x + length, middle - sign * (CONT / 2 + CONT_ENCLOSURE))
        rect("poly", strap0, middle - CONT / 2 - CONT_ENCLOSURE, strap1, middle + CONT / 2 + CONT_ENCLOSURE)
        cuts("cont", CONT, CONT_SPACE, strap0 + CONT_ENCLOSURE, middle - CONT / 2,
             strap1 - CONT_ENCLOSURE, middle + CONT / 2)

        # Centre dummy's tie, from its pad down to the ring in Metal2 across the LO and IF buses
        if centre:
            columns = [x for x, _ in stripes(design, device)]
            for x in columns:
                rect("m1", x - CONT / 2, high, x + CONT / 2, -edge)
            rect("m1", min(columns[0] - CONT / 2, strap0), low, max(columns[-1] + CONT / 2, strap1), high)
            x = snap((columns[0] + columns[-1]) / 2)
            bottom = spans["bottom"]
            rect("m2", x - VIA / 2 - VIA_END, bottom[0], x + VIA / 2 + VIA_END, high)
            for y0, y1 in ((low, high), bottom):
                cuts("via1", VIA, VIA_SPACE, x - VIA / 2, y0 + VIA_END, x + VIA / 2, y1 - VIA_END)
            continue

        # End dummies' ties to the ring
        if not device.switch:
            columns = [x for x, _ in stripes(design, device)]
            for x in columns:
                rect("m1", x - CONT / 2, edge, x + CONT / 2, low)
            ring = devices[0].x - RING_SPACE - RING_WIDTH / 2
            if device.mirrored:
                rect("m1", columns[0] - CONT / 2, low, -ring, high)
            else:
                rect("m1", ring, low, columns[-1] + CONT / 2, high)
            continue

        # Drain stripes up to the switch's RF track in Metal1
        drain, gate, source = SWITCHES[device.switch]
        drains = [x for x, terminal in stripes(design, device) if terminal == "drain"]
        y0, y1 = spans[track(drain, device.x, points)]
        for x in drains:
            rect("m1", x - STRIPE_M1 / 2, edge, x + STRIPE_M1 / 2, y1)
            cuts("via1", VIA, VIA_SPACE, x - VIA / 2, y0 + VIA_END, x + VIA / 2, y1 - VIA_END)

        # Source stripes down to a Metal2 strap, and one trunk past both IF tracks
        # Run every trunk to the far track, so that IFP's trunks cross IFN as IFN's cross IFP.
        sources = [x for x, terminal in stripes(design, device) if terminal == "source"]
        strap = spans["strap"]
        far = max(0, VIA + 2 * VIA_END - edge)
        # Widen a short stripe to keep the Metal1 area rule (M1.d) on narrow fingers.
        half = max(STRIPE_M1, math.ceil(M1_AREA / (far + edge) / 0.01 - 1e-6) * 0.01) / 2
        for x in sources:
            rect("m1", x - half, -edge, x + half, far)
            cuts("via1", VIA, VIA_SPACE, x - VIA / 2, VIA_END - edge, x + VIA / 2, far - VIA_END)
            rect("m2", x - STRIPE_M2 / 2, strap[0], x + STRIPE_M2 / 2, far)
        rect("m2", sources[0] - STRIPE_M2 / 2, strap[0], sources[-1] + STRIPE_M2 / 2, strap[1])
        x = snap((sources[0] + sources[-1]) / 2)
        y0, y1 = spans[track(source, x, points)]
        rect("m2", x - STRIPE_M2 / 2, spans["if_far"][0], x + STRIPE_M2 / 2, strap[1])
        cuts("via2", VIA, VIA_SPACE, x - VIA / 2, y0 + VIA_END, x + VIA / 2, y1 - VIA_END)

        # Gate pad and foot, joined at each end by a Metal2 hop with a via to the switch's LO bus
        # Give every switch the same pad, hops and foot, whichever bus it uses, so that the two
        # LO phases load the IF trunks alike and reach their gates through the same vias.
        hops = (sources[0], sources[-1])
        foot = spans["foot"]
        for y0, y1 in ((low, high), foot):
            rect("m1", min(strap0, hops[0] - VIA / 2 - VIA_END), y0, max(strap1, hops[1] + VIA / 2 + VIA_END), y1)
        for x in hops:
            rect("m2", x - STRIPE_M2 / 2, foot[0], x + STRIPE_M2 / 2, high)
            for y0, y1 in ((low, high), spans[gate], foot):
                cuts("via1", VIA, VIA_SPACE, x - VIA / 2, y0 + VIA_END, x + VIA / 2, y1 - VIA_END)

    # LO buses with their pins, across every switch
    switches = [device for device in devices if device.switch]
    x0, x1 = switches[0].x, switches[-1].x + active_width(design, switches[-1].fingers)
    for net in LO_BUSES:
        y0, y1 = spans[net]
        rect("m1", x0, y0, x1, y1)
        rect("m1pin", x0, y0, x1, y1)
        top.shapes(layer["m1text"]).insert(db.DText(net, db.DTrans(0, snap((y0 + y1) / 2))))

    # RF and IF pairs with their swaps
    gap = JOG / 2 + SWAP_SPACE
    for name, pair in PAIRS.items():
        near, far = spans[f"{name}_near"], spans[f"{name}_far"]
        across = (min(near[0], far[0]), max(near[1], far[1]))
        start = {pair.first: x0, pair.second: x0}
        holder, other = pair.first, pair.second
        boxes = []
        for point in points[name]:
            # The near net bridges from near to far, the far net jogs from far to near
            boxes += [(holder, (start[holder], near[0], point - gap, near[1])),
                      (other, (start[other], far[0], point + JOG / 2, far[1])),
                      (other, (point - JOG / 2, across[0], point + JOG / 2, across[1]))]
            start[holder], start[other] = point + gap, point - JOG / 2

            # Land the bridge on a row of vias at each end, because one cut adds ohms to half the switches.
            rect(pair.bridge, point - gap - JOG, across[0], point - gap, across[1])
            rect(pair.bridge, point - gap - LAND, near[0], point - gap, near[1])
            rect(pair.bridge, point - gap - JOG, far[0], point + gap + LAND, far[1])
            for left, right, (y0, y1) in ((point - gap - LAND, point - gap, near),
                                          (point + gap, point + gap + LAND, far)):
                cuts(pair.via, VIA, VIA_SPACE, left + VIA_END, y0 + VIA_END, right - VIA_END, y1 - VIA_END)
            holder, other = other, holder
        boxes += [(holder, (start[holder], near[0], x1, near[1])), (other, (start[other], far[0], x1, far[1]))]
        for net, box in boxes:
            rect(pair.metal, *box)
            rect(pair.metal + "pin", *box)

        # Labels at mirrored points on the RF near track, and on the axis for the IF pair
        for net, x in ((pair.first, -RF_LABEL), (pair.second, RF_LABEL)) if name == "rf" else \
                ((pair.first, 0.0), (pair.second, 0.0)):
            y0, y1 = spans[track(net, x, points)]
            top.shapes(layer[pair.metal + "text"]).insert(db.DText(net, db.DTrans(x, snap((y0 + y1) / 2))))

    # Substrate tie ring on VSS
    left, bottom, right, upper = bounding_box(design, widths)
    outer = db.DBox(left, bottom, right, upper).enlarged(-RING_IMPLANT, -RING_IMPLANT)
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    dbu = layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    implant = db.Region(outer.enlarged(RING_IMPLANT, RING_IMPLANT).to_itype(dbu)) - \
        db.Region(inner.enlarged(-RING_IMPLANT, -RING_IMPLANT).to_itype(dbu))
    top.shapes(layer["activ"]).insert(ring)
    top.shapes(layer["m1"]).insert(ring)
    top.shapes(layer["psd"]).insert(implant)
    for y in (outer.bottom, inner.top):
        cuts("cont", CONT, CONT_SPACE, outer.left + CONT_ENCLOSURE, y + CONT_ENCLOSURE,
             outer.right - CONT_ENCLOSURE, y + RING_WIDTH - CONT_ENCLOSURE)
    for x in (outer.left, inner.right):
        cuts("cont", CONT, CONT_SPACE, x + CONT_ENCLOSURE, inner.bottom + CONT_SPACE,
             x + RING_WIDTH - CONT_ENCLOSURE, inner.top - CONT_SPACE)
    rect("m1pin", outer.left, outer.bottom, outer.right, inner.bottom)
    top.shapes(layer["m1text"]).insert(db.DText("VSS", db.DTrans(0, snap((outer.bottom + inner.bottom) / 2))))
    return layout


if __name__ == "__main__":
    sizing = Path(globals().get("sizing", ROOT / "sizing" / "vband.toml"))
    out = Path(globals().get("out", ROOT / "build" / "gds" / f"{CELL}.gds"))
    try:
        design = Design(sizing)
        layout = draw(design)
    except DesignError as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        sys.exit(2)

    expected = bounding_box(design)
    drawn = layout.top_cell().dbbox()
    box = (drawn.left, drawn.bottom, drawn.right, drawn.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(box, expected)):
        print(f"{CELL}: drawn box {box} differs from bounding_box() {expected}", file=sys.stderr)
        sys.exit(1)
    print(f"{CELL}: {len(row(design))} devices, {drawn.width():.3f} x {drawn.height():.3f} um")

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{CELL}: wrote {out}")
