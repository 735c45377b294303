import math
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
    return x0, y0, x1, y1


def cuts(low, high, size, pitch):
    """Centres of as many cuts of one size as fit in [low, high] at one pitch, centred."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    if count < 1:
        raise ValueError(f"no room for a cut in {low}..{high}")
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [snap(start + i * pitch) for i in range(count)]


def array(cell, layer, x0, y0, x1, y1, size, pitch):
    for x in cuts(x0, x1, size, pitch):
        for y in cuts(y0, y1, size, pitch):
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Router:
    """Horizontal met2 pins joined by one vertical met3 track per net."""

    def __init__(self, cell, tracks):
        self.cell, self.tracks, self.pins, self.reach = cell, tracks, [], {}

    def pin(self, net, x0, y0, x1, y1, via1=False):
        if via1:
            array(self.cell, "via1", x0 + 0.055, y0 + 0.055, x1 - 0.055, y1 - 0.055, 0.15, 0.32)
        self.pins.append([net, x0, y0, x1, y1])

    def extend(self, net, *ys):
        self.reach.setdefault(net, []).extend(ys)

    def finish(self):
        spans = {}
        for pin in list(self.pins):
            net, x0, y0, x1, y1 = pin
            x = min(self.tracks[net], key=lambda t: abs(t - (x0 + x1) / 2))
            if x - 0.3 < x0 or x + 0.3 > x1:
                # a tall pin reaches its track through a narrow neck, which keeps its coupling to the
                # tracks and strips that it crosses small
                middle = (y0 + y1) / 2
                y0, y1 = max(y0, middle - 0.44), min(y1, middle + 0.44)
                self.pins.append([net, min(x0, x - 0.3), y0, max(x1, x + 0.3), y1])
            ys = cuts(y0 + 0.04, y1 - 0.04, 0.2, 0.4)
            for y in ys:
                box(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            spans.setdefault((net, x), []).extend((ys[0] - 0.17, ys[-1] + 0.17))
        for net, ys in self.reach.items():
            for x in self.tracks[net]:
                spans.setdefault((net, x), []).extend(ys)
        for pin in self.pins:
            box(self.cell, "m2", *pin[1:])
        for key, ys in spans.items():
            middle = (min(ys) + max(ys)) / 2
            spans[key] = [min(min(ys), middle - 0.35), max(max(ys), middle + 0.35)]
            box(self.cell, "m3", key[1] - 0.2, spans[key][0], key[1] + 0.2, spans[key][1])
        self.check(spans)

    def check(self, spans):
        def apart(a, b, space):
            space -= 1e-6
            return a[2] + space <= b[0] or b[2] + space <= a[0] or a[3] + space <= b[1] or b[3] + space <= a[1]

        metal2 = [(pin[0], pin[1:]) for pin in self.pins]
        metal3 = [(net, (x - 0.2, min(ys), x + 0.2, max(ys))) for (net, x), ys in spans.items()]
        for shapes, space in ((metal2, 0.14), (metal3, 0.3)):
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a != net_b and not apart(a, b, space):
                        sys.exit(f"{self.cell.name}: {net_a} and {net_b} collide at {a} {b}")


def mos(router, x0, y0, w, l, nf, nets, dummy_to=None):
    """Fingers of w by l from x0, diffusion bottom at y0, gates joined by a poly bar below.

    nets is (drain, gate, source); strips alternate source, drain from the left. A dummy has no
    nets and ties its strips and gate on li to x = dummy_to, the edge of its tap ring.
    """
    cell = router.cell
    gates = [x0 + 0.3 + k * (l + 0.3) for k in range(nf)]
    width = gates[-1] + l + 0.3 - x0
    box(cell, "diff", x0, y0, x0 + width, y0 + w)
    for g in gates:
        box(cell, "poly", g, y0 - 0.465, g + l, y0 + w + 0.13)
    box(cell, "poly", gates[0] - 0.1, y0 - 0.465, gates[-1] + l + 0.1, y0 - 0.195)
    centres = [g + l / 2 for g in gates]
    for c in centres:
        box(cell, "licon", c - 0.085, y0 - 0.415, c + 0.085, y0 - 0.245)
    box(cell, "npc", centres[0] - 0.185, y0 - 0.515, centres[-1] + 0.185, y0 - 0.145)

    strips = [g - 0.15 for g in gates] + [gates[-1] + l + 0.15]
    licons = cuts(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    for x in strips:
        for y in licons:
            box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    if dummy_to is not None:
        for x in strips:
            box(cell, "li", x - 0.085, y0 - 0.415, x + 0.085, li_high)
        reach = [strips[0] - 0.085, strips[-1] + 0.085, dummy_to]
        box(cell, "li", min(reach), y0 - 0.415, max(reach), y0 - 0.245)
        return width

    box(cell, "li", centres[0] - 0.165, y0 - 0.415, centres[-1] + 0.165, y0 - 0.245)
    for c in centres:
        box(cell, "mcon", c - 0.085, y0 - 0.415, c + 0.085, y0 - 0.245)
        box(cell, "via1", c - 0.075, y0 - 0.405, c + 0.075, y0 - 0.255)
    box(cell, "m1", centres[0] - 0.16, y0 - 0.46, centres[-1] + 0.16, y0 - 0.2)

    mcons = cuts(max(y0 + 0.1, li_low), min(y0 + w - 0.1, li_high), 0.17, 0.36)
    m1_low, m1_high = y0 + 0.04, y0 + w - 0.04
    middle = y0 + w / 2
    gap = 0.15 if w > 6.5 else 0.07
    bands = [(y0 + 0.1, middle - gap), (middle + gap, m1_high)]
    vias = [cuts(y0 + 0.155, middle - gap - 0.055, 0.15, 0.32), cuts(middle + gap + 0.055, m1_high - 0.085, 0.15, 0.32)]
    for k, x in enumerate(strips):
        box(cell, "li", x - 0.085, li_low, x + 0.085, li_high)
        for y in mcons:
            box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, "m1", x - 0.13, m1_low, x + 0.13, m1_high)
        for y in vias[k % 2]:
            box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drain, gate, source = nets
    router.pin(gate, x0 - 0.1, y0 - 0.48, x0 + width + 0.1, y0 - 0.18)
    router.pin(source, x0 - 0.1, bands[0][0], x0 + width + 0.1, bands[0][1])
    router.pin(drain, x0 - 0.1, bands[1][0], x0 + width + 0.1, bands[1][1])
    return width


def ring(cell, x0, y0, x1, y1, well):
    """Tap ring 0.41 wide with its outer edge on the box; well "p" taps the substrate, "n" an n-well."""
    t = 0.41
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0 + t, x0 + t, y1 - t), (x1 - t, y0 + t, x1, y1 - t)]
    for k, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "m1"):
            box(cell, layer, a, b, c, d)
        spans = (a + 0.12, b, c - 0.12, d) if k < 2 else (a, b + 0.1, c, d - 0.1)
        array(cell, "licon", *spans, 0.17, 0.51)
        array(cell, "mcon", *spans, 0.17, 0.51)
    implant = "psdm" if well == "p" else "nsdm"
    g = 0.125
    for a, b, c, d in [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]:
        box(cell, implant, a - g, b - g, c + g, d + g)
    if well == "n":
        box(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def resistor(cell, x, y, w, l):
    """res_high_po with the bottom of its poly at y, drawn as the kit's generator draws it.
    Returns the met1 of the bottom and top terminals."""
    top = y + 4.16 + l
    box(cell, "poly", x - w / 2, y, x + w / 2, top)
    box(cell, "polyres", x - w / 2, y + 2.08, x + w / 2, y + 2.08 + l)
    box(cell, "npc", x - w / 2 - 0.095, y - 0.095, x + w / 2 + 0.095, top + 0.095)
    terminals = []
    for base in (y, y + 2.08 + l):
        for c in cuts(x - w / 2 + 0.08, x + w / 2 - 0.08, 0.19, 0.71):
            box(cell, "licon", c - 0.095, base + 0.08 if base == y else base, c + 0.095,
                base + 2.08 if base == y else base + 2.0)
        low = base if base == y else base - 0.08
        box(cell, "li", x - w / 2, low, x + w / 2, low + 2.16)
        metal = box(cell, "m1", x - w / 2 + 0.05, low + 0.03 if base == y else low + 0.025,
                    x + w / 2 - 0.05, low + 2.135 if base == y else low + 2.13)
        array(cell, "mcon", metal[0] + 0.03, metal[1] + 0.03, metal[2] - 0.03, metal[3] - 0.03, 0.17, 0.36)
        terminals.append(metal)
    return terminals


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 with its top plate on met4; the met3 bottom plate is left to the caller."""
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    array(cell, "via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.4)
    xs, ys = cuts(x0 + 0.2, x0 + w - 0.2, 0.2, 0.4), cuts(y0 + 0.2, y0 + l - 0.2, 0.2, 0.4)
    return box(cell, "m4", xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)


def stack(cell, x, y, top="m3"):
    """Via stack from met2 up to met3 or met4, centred on (x, y)."""
    x, y = snap(x), snap(y)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - 0.26, y - 0.26, x + 0.26, y + 0.26)
    if top == "m4":
        box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, "m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos_group(router, x0, x1, y, rows, well, lvt):
    """Rows of devices (w, l, nf, nets) centred between x0 and x1, with a tap ring around them
    and, where dummy is set, a shorted dummy finger at each end. Returns the ring top and the
    y of each row's diffusion."""
    cell = router.cell
    inner = y + 0.41
    y0 = inner + 0.8 + 0.515
    bottoms = []
    for w, l, nf, nets, dummy in rows:
        width = 0.3 + nf * (l + 0.3)
        side = 0.3 + l + 0.3 if dummy else 0.0
        total = width + 2 * (side + 0.3 if dummy else 0.0)
        left = (x0 + x1) / 2 - total / 2
        if dummy:
            mos(router, left, y0, w, l, 1, None, dummy_to=x0 + 0.2)
            mos(router, left + total - side, y0, w, l, 1, None, dummy_to=x1 - 0.2)
            left += side + 0.3
        mos(router, left, y0, w, l, nf, nets)
        bottoms.append(y0)
        y0 += w + 1.0
    top = y0 - 1.0 + 0.13 + 0.8
    ring(cell, x0, y, x1, top + 0.41, "p" if well == "n" else "n")
    implant = "nsdm" if well == "n" else "psdm"
    box(cell, implant, x0 + 0.6, inner + 0.19, x1 - 0.6, top - 0.19)
    if lvt:
        box(cell, "lvtn", x0 + 0.75, inner + 0.3, x1 - 0.75, top - 0.3)
    return top + 0.41, bottoms


def via1_on(cell, metal):
    array(cell, "via1", metal[0] + 0.085, metal[1] + 0.085, metal[2] - 0.085, metal[3] - 0.085, 0.15, 0.32)


def tap_pads(router, net, xs, y):
    for x in xs:
        router.pin(net, x - 0.35, y, x + 0.35, y + 0.41, via1=True)


# each TIA's devices as in ip/clevo_tia.spice, mos (w, l, nf) and res_high_po (w, l)
# every device is drawn as two equal halves, one in each of its TIA's two columns
SIZES = {
    "gain": (120, 0.15, 12), "cascode": (48, 0.15, 8), "clamp": (10, 0.15, 1),
    "bleed": (24, 0.35, 4), "load": (16, 0.35, 2), "shunt": (64, 0.15, 8),
    "rf_switch_n": (20, 0.15, 2), "rf_switch_p": (20, 0.35, 2),
    "rg_switch_n": (5, 0.15, 1), "rg_switch_p": (5, 0.35, 1),
}
STRIPS = {"rfb": (1, 5), "rfa": (1, 2.4), "rga": (1, 6), "rgb": (1, 15), "degen": (2, 1)}
# replica filter capacitor, sides of its part on vss and of its part switched between vdd and vss
FILTER_CAPS = {"vss": 13.75, "supply": 10}

WIDTH = 15.6
STRIP = 1.48
BUSES = {"lo": (-1.3, -0.7), "lo_b": (-2.3, -1.7), "vcas": (-3.3, -2.7), "vbleed": (-4.3, -3.7),
         "vdd": (-5.7, -4.7), "vss": (-7.2, -6.2), "gc": (-8.2, -7.6)}
STRAPPED = ("in", "cas", "out", "fb", "fmid", "gmid", "gate", "src")
FILTER_Y = 28.0


def halved(name):
    """Finger width, length and finger count of one half of a device."""
    w, l, nf = SIZES[name]
    if nf % 2:
        return snap(w / (2 * nf)), l, nf
    return snap(w / nf), l, nf // 2


def row(name, nets):
    w, l, nf = halved(name)
    return w, l, nf, nets, True


def strap_heights(router):
    """Height of the met4 strap that joins the two columns of each TIA on each of its own nets.

    Straps of every net and both TIAs cross the same middle columns, so each gets a height of its
    own, as near the net's pins as the others allow; the replica's output strap goes on to the
    filter and is kept at FILTER_Y.
    """
    taken, found = [], {}
    for net in STRAPPED:
        ys = [y for pin in router.pins if pin[0] == net for y in (pin[2], pin[4])]
        for tia in ("replica", "signal"):
            want = FILTER_Y if (tia, net) == ("replica", "out") else (min(ys) + max(ys)) / 2
            for k in range(400):
                y = snap(want + (k + 1) // 2 * 0.8 * (1 if k % 2 else -1))
                if all(abs(y - t) > 0.8 - 1e-6 for t in taken):
                    break
            else:
                sys.exit(f"no height left for the {tia} strap of {net}")
            taken.append(y)
            found[tia, net] = y
            router.extend(net, y - 0.3, y + 0.3)
    return found


def column(lib, tia):
    """One column of a TIA: half of each of its devices, with a met3 track for each net."""
    cell = lib.new_cell(f"clevo_{tia}_half")
    c = [2.11 + STRIP * k for k in range(7)]
    c.append(c[6] + 1.98)
    half = [x + STRIP / 2 for x in c]
    tracks = {"gc": [c[0] - 1.48], "lo": [c[0] - 0.74], "vss": [c[0], c[6]], "fb": [c[1]], "fmid": [c[2]],
              "in": [half[2]], "out": [c[3]], "cas": [half[3]], "gmid": [c[4]], "vcas": [half[4]],
              "gate": [c[5]], "vbleed": [half[5]], "vdd": [c[7] - 0.5], "src": [c[7] + 0.5], "lo_b": [c[7] + 1.24]}
    router = Router(cell, tracks)

    def group(rows, base, well):
        top, _ = mos_group(router, 0, WIDTH, base, rows, well, True)
        net = "vss" if well == "n" else "vdd"
        tap_pads(router, net, tracks[net], base)
        tap_pads(router, net, tracks[net], top - 0.41)
        return top

    # gain device, cascode and clamp, then the bleed source and the active-inductor load
    top = group([row("gain", ("cas", "in", "vss")),
                 row("cascode", ("out", "vcas", "cas")),
                 row("clamp", ("fb", "fb", "out"))], 0, "n")
    top = group([row("bleed", ("out", "vbleed", "vdd")),
                 row("load", ("out", "gate", "src"))], top + 1.18, "p")

    # feedback bank, rg string and degeneration, one row with a dummy strip at each end
    # each strip is half the schematic width, and the rg string's two strips are in series
    base = top + 1.18
    bottom = base + 0.41 + 1.2
    rgb = (STRIPS["rgb"][0] / 2, STRIPS["rgb"][1] / 2)
    strips = [(0.5, 5), STRIPS["rfb"], STRIPS["rfa"], STRIPS["rga"], rgb, rgb, (0.5, 5), STRIPS["degen"]]
    strips = [(w / 2, l) if k in (1, 2, 3, 7) else (w, l) for k, (w, l) in enumerate(strips)]
    ends = [resistor(cell, x, bottom, w, l) for x, (w, l) in zip(c, strips)]
    for k, (low, high) in enumerate(ends):
        if k not in (4, 5):
            via1_on(cell, low)
        via1_on(cell, high)
    high = max(end[1][3] for end in ends) + 0.03
    box(cell, "rpm", c[0] - 0.7, bottom - 0.2, c[7] + 1.2, high + 0.2)
    box(cell, "psdm", c[0] - 0.61, bottom - 0.11, c[7] + 1.11, high + 0.11)

    def span(net, *metals):
        router.pin(net, min(m[0] for m in metals), min(m[1] for m in metals),
                   max(m[2] for m in metals), max(m[3] for m in metals))

    for k in (0, 6):
        span("vss", ends[k][0])
        span("vss", ends[k][1])
    span("fb", ends[1][0])
    span("fmid", ends[1][1], ends[2][1])
    span("out", ends[2][0], ends[3][0])
    span("gmid", ends[3][1], ends[4][1])
    box(cell, "m1", ends[4][0][0], ends[4][0][1], ends[5][0][2], ends[5][0][3])
    span("gate", ends[5][1])
    span("vdd", ends[7][1])
    span("src", ends[7][0])
    top = high + 0.2 + 1.0 + 0.41
    ring(cell, 0, base, WIDTH, top, "p")
    tap_pads(router, "vss", tracks["vss"], base)
    tap_pads(router, "vss", tracks["vss"], top - 0.41)

    # gain-control shunt beside the feedback bank, then the range switches, nmos halves below pmos
    shunt = ("fb", "gc", "out")
    top = group([row("shunt", shunt),
                 row("rf_switch_n", ("fmid", "lo", "fb")),
                 row("rg_switch_n", ("gmid", "lo", "gate"))], top + 1.18, "n")
    top = group([row("rf_switch_p", ("fmid", "lo_b", "fb")),
                 row("rg_switch_p", ("gmid", "lo_b", "gate"))], top + 1.18, "p")

    for net in ("lo", "lo_b", "gc", "vcas", "vbleed", "vdd", "vss"):
        router.extend(net, *BUSES[net])
    heights = strap_heights(router)
    router.finish()
    return cell, tracks, heights


def decode(top_cell, x0, supply_y):
    """Range decode and the filter's supply switch; the switch's output track reaches up to supply_y."""
    tracks = {"vss": [x0 + 1.2], "range_hi": [x0 + 1.94], "lo": [x0 + 2.68], "lo_b": [x0 + 3.42],
              "vdd": [x0 + 4.16], "fsup": [x0 + 4.9]}
    router = Router(top_cell, tracks)
    x1 = x0 + 5.36
    nmos = [(1, 0.15, 1, ("lo", "range_hi", "vss"), False), (1, 0.15, 1, ("lo_b", "lo", "vss"), False),
            (5, 0.15, 1, ("fsup", "lo", "vss"), False)]
    top, rows = mos_group(router, x0, x1, 0, nmos, "n", False)
    tap_pads(router, "vss", tracks["vss"], 0)
    tap_pads(router, "vss", tracks["vss"], top - 0.41)
    pmos = [(2, 0.15, 1, ("lo", "range_hi", "vdd"), False), (2, 0.15, 1, ("lo_b", "lo", "vdd"), False),
            (10, 0.15, 2, ("fsup", "lo", "vdd"), False)]
    base = top + 1.5
    top, _ = mos_group(router, x0, x1, base, pmos, "p", False)
    tap_pads(router, "vdd", tracks["vdd"], base)
    tap_pads(router, "vdd", tracks["vdd"], top - 0.41)
    for net in ("lo", "lo_b", "vdd", "vss"):
        router.extend(net, *BUSES[net])
    if supply_y < top + 0.7:
        sys.exit("the filter's supply plate is too low to pass over the decode")
    router.extend("fsup", supply_y - 0.3, supply_y + 0.3)
    router.finish()
    label(top_cell, "m3", "range_hi", tracks["range_hi"][0], rows[0] - 0.33)
    return x1, tracks


def main(path):
    lib = gdstk.Library("clevo_front")
    top = lib.new_cell("clevo_front")
    cells = {tia: column(lib, tia) for tia in ("signal", "replica")}
    _, tracks, heights = cells["signal"]

    # columns from the left: replica, signal, signal mirrored, replica mirrored, so each device is ABBA
    columns = [("replica", 0.0, 1), ("signal", WIDTH, 1), ("signal", 3 * WIDTH, -1), ("replica", 4 * WIDTH, -1)]
    for tia, origin, sense in columns:
        if sense > 0:
            top.add(gdstk.Reference(cells[tia][0], (origin, 0)))
        else:
            top.add(gdstk.Reference(cells[tia][0], (origin, 0), rotation=math.pi, x_reflection=True))
    right = 4 * WIDTH

    def at(tia, net):
        return sorted(origin + sense * t for name, origin, sense in columns if name == tia for t in tracks[net])

    # replica filter: two strips in series, level with the replica's output strap
    rx0, ry0 = right + 1.0, heights["replica", "out"] - 2.69
    centres = [rx0 + 0.41 + 1.2 + 0.5, rx0 + 0.41 + 1.2 + 0.5 + STRIP]
    bottom = ry0 + 0.41 + 1.2
    ends = [resistor(top, x, bottom, 1, 7) for x in centres]
    high = ends[0][1][3] + 0.03
    box(top, "rpm", centres[0] - 0.7, bottom - 0.2, centres[1] + 0.7, high + 0.2)
    box(top, "psdm", centres[0] - 0.61, bottom - 0.11, centres[1] + 0.61, high + 0.11)
    box(top, "m1", ends[0][1][0], ends[0][1][1], ends[1][1][2], ends[1][1][3])
    rx1, ry1 = centres[1] + 0.5 + 1.2 + 0.41, high + 0.2 + 1.2 + 0.41
    ring(top, rx0, ry0, rx1, ry1, "p")
    pads = [heights["replica", "out"], snap((ends[1][0][1] + ends[1][0][3]) / 2)]
    for (low, _), x, y in zip(ends, centres, pads):
        via1_on(top, low)
        box(top, "m2", low[0], low[1], low[2], low[3])
        stack(top, x, y, "m4")

    # input dummy and the filter capacitor's vss part, bottom plates on one met3 plate down to the vss bus
    mx = rx1 + 2.0
    dummy = mim(top, mx, 0.3, 17.32, 17.32)
    filt_y = 0.3 + 17.32 + 2.0
    filt = mim(top, mx, filt_y, FILTER_CAPS["vss"], FILTER_CAPS["vss"])
    plate = box(top, "m3", mx - 0.2, BUSES["vss"][0], mx + 17.32 + 0.2, filt_y + FILTER_CAPS["vss"] + 0.2)

    # the filter capacitor's supply part above it, its own bottom plate taken to the supply switch
    side = FILTER_CAPS["supply"]
    base = plate[3] + 1.5
    supply = mim(top, mx, base, side, side)
    supply_plate = box(top, "m3", mx - 0.2, base - 0.2, mx + side + 0.2, base + side + 0.2)
    box(top, "m4", mx + 1.0, filt[3] - 0.5, mx + side - 1.0, supply[1] + 0.5)
    supply_y = snap(base + side / 2)
    box(top, "m4", centres[1] - 0.2, pads[1] - 0.2, filt[0] + 1.0, pads[1] + 0.2)
    label(top, "m4", "ref_in", (dummy[0] + dummy[2]) / 2, (dummy[1] + dummy[3]) / 2)
    label(top, "m4", "ref_out", (filt[0] + filt[2]) / 2, (filt[1] + filt[3]) / 2)
    if not (dummy[1] < heights["replica", "in"] - 0.2 and filt[1] < pads[1] - 0.2 < pads[1] + 0.2 < filt[3]):
        sys.exit("the replica's input or filter strap misses its capacitor")

    # straps joining each TIA's two columns; the replica's input runs on to the dummy, its output to the filter
    for (tia, net), y in heights.items():
        xs = at(tia, net)
        for x in xs:
            box(top, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        reach = {("replica", "in"): dummy[0] + 1.0, ("replica", "out"): centres[0] + 0.2}.get((tia, net), xs[-1] + 0.2)
        box(top, "m4", xs[0] - 0.2, y - 0.2, reach, y + 0.2)

    # range decode, away from the gain nodes
    right, decode_tracks = decode(top, plate[2] + 1.5, supply_y)
    box(top, "m3", supply_plate[2] - 0.5, supply_y - 0.3, decode_tracks["fsup"][0] + 0.2, supply_y + 0.3)

    # buses under everything
    for net, (y0, y1) in BUSES.items():
        box(top, "m2", 0, y0, right, y1)
        xs = at("signal", net) + at("replica", net) + decode_tracks.get(net, [])
        if net == "vss":
            xs += cuts(plate[0] + 0.3, plate[2] - 0.3, 0.2, 0.6)
        for x in xs:
            for y in cuts(y0 + 0.04, y1 - 0.04, 0.2, 0.4):
                box(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if net in ("vbleed", "vcas", "vdd", "vss", "gc"):
            label(top, "m2", net, 0.5, (y0 + y1) / 2)

    for tia, net, name in (("signal", "in", "in"), ("signal", "fb", "fb"), ("signal", "out", "tia_out"),
                           ("replica", "fb", "ref_fb")):
        label(top, "m3", name, at(tia, net)[0], heights[tia, net])
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/clevo_front.gds")
