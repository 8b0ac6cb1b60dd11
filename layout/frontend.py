# Sampling front end of both channels, drawn from the kit's PCells

import os
from collections import defaultdict

import pya

OUTPUT = os.path.join("build", "layout", "frontend.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
L = {name: ly.layer(*number) for name, number in LAYERS.items()}

# Channel tracks, one net each. Metal2 rises to them from the device row below, Metal4
# drops to them from the capacitors and resistors above. Nets of the phase generator and
# of a switch share a track, because they never meet in x. The switch's output track is
# the lowest, so its risers stay short. Each femtofarad from vin to a held top plate reads
# as about 4 ps of skew in the front end's ramp bench.
TRACKS = [
    (("vhold", "vout"), 0.2),
    (("vinn",), 0.2),
    (("vinp",), 0.2),
    (("vssa",), 1.0),
    (("vdda",), 1.0),
    (("clock",), 0.2),
    (("trk",), 0.2),
    (("trkb",), 0.2),
    (("hold",), 0.2),
    (("sel", "clk"), 0.2),
    (("win", "clock_bar"), 0.2),
    (("gated", "top"), 0.2),
    (("vselect", "bottom"), 0.2),
    (("vwindow",), 0.2),
    (("delay1", "gate"), 0.2),
    (("delay2", "mid"), 0.2),
    (("delay3", "pgate"), 0.2),
    (("delay4", "local"), 0.2),
    (("n.release",), 0.2),
    (("p.release",), 0.2),
]
TRACK_GAP = 0.3
TRACK_Y = {}
TRACK_W = {}
y = 1.0
for names, width in TRACKS:
    for name in names:
        TRACK_Y[name] = y + width / 2
        TRACK_W[name] = width
    y += width + TRACK_GAP
CHANNEL_TOP = y

# nets that cross the mirror axis
SHARED = ("vssa", "vdda", "vinp", "vinn", "clock")


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(L[layer])).merged()
    return sorted((polygon.bbox().to_dtype(ly.dbu) for polygon in region.each()), key=lambda box: box.left)


def track_of(net):
    return net if net in TRACK_Y else net.split(".")[-1]


class Sheet:
    """One cell's devices and the risers and drops that join them to its tracks."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.taps = defaultdict(list)
        self.risers = []

    def place(self, child, x, y, rotation=pya.DTrans.R0):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))

    def rise(self, x, y, net):
        """Metal2 from a Via1 at (x, y) below the channel up to the net's track."""
        top = TRACK_Y[track_of(net)]
        rect(self.cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, top + 0.145)
        square(self.cell, "Via2", x, top, 0.19)
        self.taps[net].append(x)
        self.risers.append(("Metal2", x, y, top))

    def drop(self, x, y, net):
        """Metal4 from a Via3 or Via4 at (x, y) above the channel down to the net's track."""
        bottom = TRACK_Y[track_of(net)]
        rect(self.cell, "Metal4", x - 0.1, bottom - 0.145, x + 0.1, y + 0.145)
        square(self.cell, "Via3", x, bottom, 0.19)
        self.taps[net].append(x)
        self.risers.append(("Metal4", x, bottom, y))

    def tracks(self, reach=None):
        """Each net's track from its first tap to its last (and to x = reach for shared nets)."""
        spans = defaultdict(list)
        for net, xs in self.taps.items():
            left, right = min(xs) - 0.3, max(xs) + 0.3
            if reach is not None and net in SHARED:
                left = min(left, reach)
            width = TRACK_W[track_of(net)]
            center = TRACK_Y[track_of(net)]
            rect(self.cell, "Metal3", left, center - width / 2, right, center + width / 2)
            spans[center].append((left, right, net))
        self.check(spans)

    def check(self, spans):
        # Two nets on one track, or two risers on one column, would be a short.
        for key, runs in spans.items():
            runs.sort()
            for (l0, r0, n0), (l1, r1, n1) in zip(runs, runs[1:]):
                assert l1 > r0 + 0.3, f"tracks of {n0} and {n1} overlap"
        for i, (layer, x, y0, y1) in enumerate(self.risers):
            for other, x2, y2, y3 in self.risers[i + 1:]:
                if layer == other and abs(x - x2) < 0.45 and min(y1, y3) > max(y0, y2) - 0.3:
                    raise AssertionError(f"{layer} risers at x = {x:.3f} and {x2:.3f} collide")


def mos(sheet, x, kind, w, l, d, g, s, ng=1, strap=False):
    """Transistor with its active top on y = 0 and left edge at x; returns the next free x
    and the lowest y it uses."""
    if strap:
        x += 0.45
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    sheet.place(device, x, -finger)
    stripes = [box.center().x for box in boxes(device, "Metal1")]
    gates = [(box.left, box.right) for box in boxes(device, "GatPoly")]
    active = device.dbbox_per_layer(L["Activ"])

    # source and drain
    for index, center in enumerate(stripes):
        column = x + center
        if strap and index % 2 == 0:
            rect(sheet.cell, "Metal1", column - 0.08, -finger - 1.0, column + 0.08, -finger)
            continue
        rect(sheet.cell, "Metal1", column - 0.105, -0.05, column + 0.105, 0.29)
        square(sheet.cell, "Via1", column, 0.145, 0.19)
        sheet.rise(column, 0.145, s if index % 2 == 0 else d)

    # A strapped source is joined below the device and rises on its left, so that its
    # risers do not run beside the drain's.
    if strap:
        rect(sheet.cell, "Metal1", x - 0.46, -finger - 1.16, x + stripes[-1] + 0.08, -finger - 0.84)
        square(sheet.cell, "Via1", x - 0.3, -finger - 1.0, 0.19)
        sheet.rise(x - 0.3, -finger - 1.0, s)

    # The PCell leaves the gate open: a poly bar below the active joins the fingers and
    # carries the contact out to a column of its own beside the device.
    column = x + active.right + 0.35
    level = -finger - 0.40
    for left, right in gates:
        rect(sheet.cell, "GatPoly", x + left, -finger - 0.55, x + right, -finger)
    rect(sheet.cell, "GatPoly", x + gates[0][0], -finger - 0.55, column + 0.15, -finger - 0.25)
    square(sheet.cell, "Cont", column, level, 0.16)
    square(sheet.cell, "Metal1", column, level, 0.32)
    square(sheet.cell, "Via1", column, level, 0.19)
    sheet.rise(column, level, g)
    return column + 0.55, -finger - (1.16 if strap else 0.56)


def row(sheet, x, kind, devices, tap, dummy=None):
    """A row of one device type over its own tap strip, with dummies at both ends."""
    if dummy is not None:
        devices = [(1.0, 0.13, dummy, dummy, dummy)] + list(devices) + [(1.0, 0.13, dummy, dummy, dummy)]
    start = x
    x += 0.8
    bottom = 0.0
    for device in devices:
        x, low = mos(sheet, x, kind, *device)
        bottom = min(bottom, low)
    end = x - 0.2

    # The ntap's buried layer keeps 1 um from the p+ active above it.
    strip = bottom - (1.3 if kind == "pmos" else 0.5) - 1.0
    length = end - start
    sheet.place(pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=f"{length:.3f}u"),
                end, strip, pya.DTrans.R90)
    square(sheet.cell, "Via1", start + 0.3, strip + 0.5, 0.19)
    sheet.rise(start + 0.3, strip + 0.5, tap)
    if kind == "pmos":
        rect(sheet.cell, "NWell", start - 0.5, strip - 0.5, end + 0.5, 0.5)
    return end + 2.5


def via_stack(cell, x, y):
    """Metal1 to Metal4 at one point."""
    square(cell, "Via1", x, y, 0.19)
    for layer in ("Metal2", "Metal3", "Metal4"):
        square(cell, layer, x, y, 0.4)
    square(cell, "Via2", x, y, 0.19)
    square(cell, "Via3", x, y, 0.19)


def cap(sheet, x, y, w, l, top, bottom):
    """cap_cmim with its MIM's lower left corner at (x, y), both plates dropped to the channel."""
    sheet.place(pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    plate, lead = x + 0.3, x + max(1.8, w / 2)

    # bottom plate: a Metal5 tab
    rect(sheet.cell, "Metal5", plate - 0.3, y - 2.3, plate + 0.3, y - 0.6)
    square(sheet.cell, "Via4", plate, y - 1.95, 0.19)
    square(sheet.cell, "Metal4", plate, y - 1.95, 0.4)
    sheet.drop(plate, y - 1.95, bottom)

    # top plate: TopMetal1 out past the Metal5 plate, down to a Metal5 island
    rect(sheet.cell, "TopMetal1", lead - 0.82, y - 1.83, lead + 0.82, y + 1.5)
    square(sheet.cell, "TopVia1", lead, y - 1.2, 0.42)
    rect(sheet.cell, "Metal5", lead - 0.41, y - 2.3, lead + 0.41, y - 0.89)
    square(sheet.cell, "Via4", lead, y - 1.95, 0.19)
    square(sheet.cell, "Metal4", lead, y - 1.95, 0.4)
    sheet.drop(lead, y - 1.95, top)


def resistor(sheet, x, y, w, l, left, right):
    """rppd lying along x from x to x + l, its body's top edge on y."""
    sheet.place(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), x, y, pya.DTrans.R270)
    for end, net in ((x - 0.28, left), (x + l + 0.28, right)):
        via_stack(sheet.cell, end, y - 0.25)
        sheet.drop(end, y - 0.25, net)


# rows above the channel
RESISTOR_Y = (CHANNEL_TOP + 1.5, CHANNEL_TOP + 3.5)
CAP_Y = CHANNEL_TOP + 7.0


def phase_half(sheet, x):
    """Channel A's part of the phase generator (the receiver is in the middle)."""
    x = row(sheet, x, "pmos", [
        (2.0, 0.5, "gated", "clock", "vdda"),  # xp1a
        (2.0, 0.13, "gated", "sel", "vdda"),  # xp2a
        (12.0, 0.13, "trkb", "gated", "vdda"),  # xp3a
        (1.0, 0.13, "trkb", "win", "vdda"),  # xp4a
        (1.0, 0.13, "trkb", "trk", "vdda"),  # xk1a
        (3.0, 0.13, "trk", "trkb", "vdda"),  # xp5a
        (2.0, 0.3, "delay1", "trk", "vdda"),  # xp6a
        (2.0, 0.3, "delay2", "delay1", "vdda"),  # xp7a
        (2.0, 0.3, "delay3", "delay2", "vdda"),  # xp8a
        (2.0, 0.3, "delay4", "delay3", "vdda"),  # xp9a
        (2.0, 0.13, "vhold", "trk", "vdda"),  # xp10a
        (2.0, 0.13, "hold", "delay4", "vhold"),  # xp11a
    ], tap="vdda", dummy="vdda")
    x = row(sheet, x, "nmos", [
        (7.7, 0.13, "gated", "clock", "vselect"),  # xn1a
        (7.7, 0.13, "vselect", "sel", "vssa"),  # xn2a
        (4.0, 0.26, "vwindow", "gated", "vssa"),  # xn3a
        (2.0, 0.13, "trkb", "win", "vwindow"),  # xn4a
        (2.0, 0.13, "trk", "trkb", "vssa"),  # xn5a
        (2.0, 0.3, "delay1", "trk", "vssa"),  # xn6a
        (2.0, 0.3, "delay2", "delay1", "vssa"),  # xn7a
        (2.0, 0.3, "delay3", "delay2", "vssa"),  # xn8a
        (2.0, 0.3, "delay4", "delay3", "vssa"),  # xn9a
        (1.0, 0.13, "hold", "trk", "vssa"),  # xn10a
        (1.0, 0.13, "hold", "delay4", "vssa"),  # xn11a
    ], tap="vssa", dummy="vssa")
    cap(sheet, x - 12.0, CAP_Y, 6.0, 6.0, "trk", "vssa")
    return x


def switch(sheet, x, side, vin):
    """One bootstrapped switch; its own nets are named side.net."""
    def n(net):
        return {"vin": vin, "trk": "trk", "trkb": "trkb", "vdda": "vdda", "vssa": "vssa"}.get(net, f"{side}.{net}")

    start = x
    x = row(sheet, x, "nmos", [
        (12.0, 0.13, n("vout"), n("gate"), n("vin"), 4, True),  # xm1
        (3.0, 0.34, n("bottom"), n("trkb"), n("vssa")),  # xm3
        (4.0, 0.13, n("bottom"), n("release"), n("vssa")),  # xm12
        (2.0, 0.13, n("vdda"), n("mid"), n("gate")),  # xm13
        (12.0, 0.13, n("local"), n("trkb"), n("vssa")),  # xm15
        (0.5, 0.13, n("pgate"), n("local"), n("bottom")),  # xm5
        (1.0, 0.13, n("pgate"), n("gate"), n("bottom")),  # xm6
        (0.3, 0.5, n("bottom"), n("gate"), n("vin")),  # xm8
        (8.0, 0.25, n("gate"), n("pgate"), n("bottom")),  # xm14
        (8.0, 0.13, n("gate"), n("vdda"), n("mid")),  # xm9
        (2.0, 0.5, n("mid"), n("trkb"), n("vssa")),  # xm10
    ], tap="vssa", dummy="vssa")
    x = row(sheet, x, "pmos", [
        (8.0, 0.13, n("local"), n("trkb"), n("vdda")),  # xm16
        (8.0, 0.13, n("pgate"), n("local"), n("vdda")),  # xm7
        (2.0, 0.13, n("mid"), n("trkb"), n("vdda")),  # xm11
    ], tap="vdda", dummy="vdda")

    # The boost devices sit in their own well on the boot capacitor's top plate.
    x = row(sheet, x + 1.0, "pmos", [
        (8.0, 0.13, n("top"), n("gate"), n("vdda")),  # xm2
        (2.0, 0.13, n("gate"), n("pgate"), n("top")),  # xm4
    ], tap=n("top"))

    cap(sheet, start + 1.0, CAP_Y, 28.0, 28.0, n("top"), n("bottom"))
    cap(sheet, start + 32.0, CAP_Y, 3.0, 3.0, n("release"), "vssa")
    cap(sheet, start + 38.0, CAP_Y, 6.0, 6.0, n("mid"), "vssa")

    return max(x, start + 46.0)


def channel(name):
    """One channel's half of the cell, x growing away from the axis."""
    sheet = Sheet(name)
    x = phase_half(sheet, 0.5)
    x = switch(sheet, x, "n", "vinn")
    x = switch(sheet, x, "p", "vinp")

    # The 120 um release resistors are longer than a switch, so both run back over the
    # phase generator, each on a row of its own.
    resistor(sheet, x - 127.5, RESISTOR_Y[0], 0.5, 120.0, "trkb", "n.release")
    resistor(sheet, x - 121.0, RESISTOR_Y[1], 0.5, 120.0, "trkb", "p.release")
    sheet.tracks(reach=-0.3)
    return sheet


# Channel B is the same cell as channel A, so its routes are A's mirrored.
half_a = channel("frontend_channel")
half_b = half_a

# clock receiver between the halves
top = Sheet("frontend")
x = row(top, -12.0, "nmos", [
    (7.7, 0.13, "clock_bar", "clk", "vssa"),  # xn0
    (7.7, 0.13, "clock", "clock_bar", "vssa"),  # xn00
], tap="vssa", dummy="vssa")
x = row(top, x, "pmos", [
    (7.7, 0.13, "clock_bar", "clk", "vdda"),  # xp0
    (7.7, 0.13, "clock", "clock_bar", "vdda"),  # xp00
], tap="vdda", dummy="vdda")
gap = max(x, 12.0) + 0.5
top.tracks()
for net in SHARED:
    width, center = TRACK_W[net], TRACK_Y[net]
    rect(top.cell, "Metal3", -gap - 0.3, center - width / 2, gap + 0.3, center + width / 2)

# channel A to the left, mirrored; channel B to the right
channel_a = pya.DTrans(pya.DTrans.M90, pya.DVector(-gap, 0))
channel_b = pya.DTrans(pya.DVector(gap, 0))
top.cell.insert(pya.DCellInstArray(half_a.cell.cell_index(), channel_a))
top.cell.insert(pya.DCellInstArray(half_b.cell.cell_index(), channel_b))


def label(name, x, net):
    center = TRACK_Y[track_of(net)]
    rect(top.cell, "Metal3.pin", x - 0.1, center - 0.1, x + 0.1, center + 0.1)
    top.cell.shapes(L["Metal3.text"]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, center))))


# ports
for name in ("vinp", "vinn", "vdda", "vssa"):
    label(name, 0.0, name)
label("clk", top.taps["clk"][0], "clk")
for suffix, half, place in (("a", half_a, channel_a), ("b", half_b, channel_b)):
    for name, net in (("sel_", "sel"), ("win_", "win"), ("hold_", "hold"),
                      ("top_p", "p.vout"), ("top_n", "n.vout")):
        x = place * pya.DPoint(half.taps[net][0], 0.0)
        label(name + suffix, x.x, net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.cell.dbbox().width():.1f} x {top.cell.dbbox().height():.1f} um")
