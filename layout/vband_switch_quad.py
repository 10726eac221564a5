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
ORDER = (1, 3, 2, 4)

# Nets above the row (the others go below), nearest first
ABOVE = ("LOP", "RFP", "IFP")
BELOW = ("LON", "RFN", "IFN")

# Kit rules in um
GRID = 0.005
CONT, CONT_SPACE, CONT_ENCLOSURE, CONT_TO_GATE = 0.16, 0.18, 0.07, 0.11
VIA, VIA_SPACE, VIA_END = 0.19, 0.22, 0.05
M1_AREA = 0.09
MIN_FINGER = 0.3

# Floorplan in um
DEVICE_SPACE = 0.3
STRIPE_M1, STRIPE_M2 = 0.21, 0.2
LO_SPACE, LO_WIDTH = 0.22, 0.5
BUS_SPACE, BUS_WIDTH = 0.6, 0.6
RING_SPACE, RING_WIDTH, RING_IMPLANT = 0.3, 0.4, 0.03

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1pin": (8, 2), "m1text": (8, 25), "m3pin": (30, 2), "m3text": (30, 25),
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
    if sorted(widths) != sorted(SWITCHES):
        raise DesignError(f"switch widths must be given for switches {sorted(SWITCHES)}, not {sorted(widths)}")
    letters = [chr(ord("a") + index) for index in range(design.halves)]
    left = [(switch, letters[2 * pair]) for pair in range(design.halves // 2) for switch in ORDER]
    right = [(switch, letters[2 * pair + 1]) for pair in range(design.halves // 2) for switch in ORDER][::-1]

    finger_widths = {s: finger_width(design, f"switch {s}", widths[s]) for s in SWITCHES}
    dummy = finger_width(design, "dummy", design.switch_width)
    entries = [("XMDL", 0, dummy, 1, False)]
    entries += [(f"XM{s}{h}", s, finger_widths[s], design.fingers, False) for s, h in left]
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
    """Return the y span of each bus above the row; those below mirror them."""
    low = max(device.finger for device in devices) / 2
    spans = {}
    for key, space, width in (("lo", LO_SPACE, LO_WIDTH), ("rf", BUS_SPACE, BUS_WIDTH),
                              ("if", BUS_SPACE, BUS_WIDTH), ("ring", RING_SPACE, RING_WIDTH)):
        low += space
        spans[key] = (snap(low), snap(low + width))
        low += width
    return spans


def bounding_box(design, widths=None):
    """Return (left, bottom, right, top) of the cell in um without drawing it."""
    devices = row(design, widths)
    ring = levels(devices)["ring"]
    inner = devices[0].x - RING_SPACE
    outer_x = -inner + RING_WIDTH + RING_IMPLANT
    outer_y = ring[1] + RING_IMPLANT
    return (snap(-outer_x), snap(-outer_y), snap(outer_x), snap(outer_y))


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
    side = {net: 1 for net in ABOVE} | {net: -1 for net in BELOW}
    bus = {net: kind for kind, net in zip(("lo", "rf", "if"), ABOVE)} | \
          {net: kind for kind, net in zip(("lo", "rf", "if"), BELOW)}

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

        # Gate strap and contacts
        sign = side[SWITCHES[device.switch][1]] if device.switch else 1
        lo0, lo1 = spans["lo"]
        middle = (lo0 + lo1) / 2
        fingers = gates(design, device)
        strap0 = min(fingers[0], snap((fingers[0] + fingers[-1] + length) / 2 - CONT / 2 - CONT_ENCLOSURE))
        strap1 = max(fingers[-1] + length, snap(strap0 + CONT + 2 * CONT_ENCLOSURE))
        for x in fingers:
            rect("poly", x, sign * device.finger / 2, x + length, sign * (middle - CONT / 2 - CONT_ENCLOSURE))
        rect("poly", strap0, sign * (middle - CONT / 2 - CONT_ENCLOSURE),
             strap1, sign * (middle + CONT / 2 + CONT_ENCLOSURE))
        cuts("cont", CONT, CONT_SPACE, strap0 + CONT_ENCLOSURE, sign * (middle - CONT / 2),
             strap1 - CONT_ENCLOSURE, sign * (middle + CONT / 2))

        # Dummy ties to the ring
        if not device.switch:
            columns = [x for x, _ in stripes(design, device)]
            for x in columns:
                rect("m1", x - CONT / 2, device.finger / 2, x + CONT / 2, lo0)
            ring = devices[0].x - RING_SPACE - RING_WIDTH / 2
            if device.mirrored:
                rect("m1", columns[0] - CONT / 2, lo0, -ring, lo1)
            else:
                rect("m1", ring, lo0, columns[-1] + CONT / 2, lo1)
            continue

        # Drain and source stripes up or down to their buses
        # Land the vias on the bus side of each stripe only, so that RF and IF metal
        # do not run side by side over the whole finger.
        drain, _, source = SWITCHES[device.switch]
        for x, terminal in stripes(design, device):
            net = drain if terminal == "drain" else source
            sign = side[net]
            y0, y1 = spans[bus[net]]
            near = sign * device.finger / 2
            far = near - sign * max(device.finger / 2, VIA + 2 * VIA_END)
            # Widen a short stripe to keep the Metal1 area rule (M1.d) on narrow fingers.
            half = max(STRIPE_M1, math.ceil(M1_AREA / abs(near - far) / 0.01 - 1e-6) * 0.01) / 2
            rect("m1", x - half, far, x + half, near)
            cuts("via1", VIA, VIA_SPACE, x - VIA / 2, far + sign * VIA_END, x + VIA / 2, near - sign * VIA_END)
            rect("m2", x - STRIPE_M2 / 2, far, x + STRIPE_M2 / 2, sign * y1)
            cuts("via2", VIA, VIA_SPACE, x - VIA / 2, sign * (y0 + VIA_END), x + VIA / 2, sign * (y1 - VIA_END))

    # Buses of equal length, with their pins
    x0, x1 = devices[1].x, -devices[1].x
    for net, kind in bus.items():
        y0, y1 = (side[net] * y for y in spans[kind])
        metal = "m1" if kind == "lo" else "m3"
        rect(metal, x0, y0, x1, y1)
        rect(metal + "pin", x0, y0, x1, y1)
        top.shapes(layer[metal + "text"]).insert(db.DText(net, db.DTrans(0, snap((y0 + y1) / 2))))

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
