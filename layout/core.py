# Controller core layout

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL5, TOP_METAL1 = (67, 0), (126, 0)
NWELL, PSD, THICK_OXIDE = (31, 0), (14, 0), (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def place(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def label(self, net, layer, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, y))

    def via(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def strip(self, x, y1, y2):
        self.rect(METAL1, x - 0.08, y1, x + 0.08, y2)

    def track(self, y, x1, x2):
        self.rect(METAL2, x1 - 0.145, y - 0.13, x2 + 0.145, y + 0.13)

    def bus(self, x, y1, y2):
        self.rect(METAL2, x - 0.13, y1 - 0.145, x + 0.13, y2 + 0.145)

    def gate_contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def write(self, path):
        self.layout.write(path)


class Mos:
    """One PCell transistor; x, y is the lower left corner of its active area."""

    def __init__(self, sheet, kind, x, y, w, l, ng=1):
        sheet.place({"n": "nmosHV", "p": "pmosHV"}[kind], x, y, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)

        # Keep the gate further from the contacts on a finger narrower than a contact, as the PCell does
        gap = 0.11 if w / ng >= 0.3 else 0.14
        pitch = l + 0.16 + 2 * gap
        self.right = x + 0.3 + ng * pitch
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [x + 0.23 + gap + l / 2 + i * pitch for i in range(ng)]


# Rows of the ring VCO, in um
TAP_Y = 0.0
VS_Y = 1.9
NMOS_TOP = 5.0
GATE_Y = 5.5
TRACKS = [6.1, 6.65, 7.2, 7.75]
PMOS_BOTTOM = 8.6
NTAP_Y = 12.6
COLUMN = 1.5


# Rows of the ring's VCTRL ceiling above the ring, from the bottom
CEILING_Y = NTAP_Y + 3.0
CEILING_ROWS = [
    ("n", ["XMCC", "XMRN", "XMRS", "XMYN", "XMCR", "XMSK", "XMSD"]),
    ("p", ["XMCD", "XMCM", "XMRE", "XMRH", "XMYP", "XMRP"]),
]


def column(sheet, x, nmos, pmos):
    """An NMOS below a PMOS on one gate, with the output strip and the gate contact between."""
    n = Mos(sheet, "n", x, NMOS_TOP - nmos[0], *nmos)
    p = Mos(sheet, "p", x, PMOS_BOTTOM, *pmos)
    gate = x + 0.34 + min(nmos[1], pmos[1]) / 2
    sheet.rect(GATPOLY, x + 0.34, NMOS_TOP, x + 0.34 + min(nmos[1], pmos[1]), PMOS_BOTTOM)
    sheet.gate_contact(gate, GATE_Y)
    return n, p, gate


def output(sheet, x):
    sheet.rect(METAL1, x + 0.85, NMOS_TOP - 0.3, x + 1.06, PMOS_BOTTOM + 0.3)
    return x + 0.955


def ring_vco():
    sheet = Sheet("ring_vco")
    tie_gnd = []

    # Place the calibration inverter
    xa = 0.0
    n, p, gate_a = column(sheet, xa, (0.3, 0.45), (0.3, 0.4))
    tie_gnd.append(n.strips[0])
    sheet.strip(p.strips[0], PMOS_BOTTOM, NTAP_Y + 0.5)
    out_a = output(sheet, xa)

    # Place the gate hold device under the high-side pass device
    xb = COLUMN
    n, p, gate_b = column(sheet, xb, (0.3, 0.45), (0.3, 0.4))
    tie_gnd.append(n.strips[0])
    sheet.strip(p.strips[0], TRACKS[0], PMOS_BOTTOM + 0.3)
    sheet.via(p.strips[0], TRACKS[0])
    out_b = output(sheet, xb)

    # Place the low-side pass device alone
    xc = 2 * COLUMN
    n = Mos(sheet, "n", xc, NMOS_TOP - 0.3, 0.3, 0.45)
    gate_c = n.gates[0]
    sheet.rect(GATPOLY, xc + 0.34, NMOS_TOP, xc + 0.79, GATE_Y + 0.15)
    sheet.gate_contact(gate_c, GATE_Y)
    sheet.strip(n.strips[0], NMOS_TOP - 0.3, TRACKS[0])
    sheet.via(n.strips[0], TRACKS[0])
    sheet.strip(n.strips[1], NMOS_TOP - 0.3, TRACKS[3])
    sheet.via(n.strips[1], TRACKS[3])
    pass_c = n.strips[1]

    # Join the calibration nets
    sheet.strip(gate_a, GATE_Y, TRACKS[1])
    sheet.strip(gate_b, GATE_Y, TRACKS[1])
    sheet.via(gate_a, TRACKS[1])
    sheet.via(gate_b, TRACKS[1])
    sheet.track(TRACKS[1], gate_a, gate_b)
    sheet.label("CAL_H", METAL2, (gate_a + gate_b) / 2, TRACKS[1])
    sheet.via(out_a, TRACKS[2])
    sheet.strip(gate_c, GATE_Y, TRACKS[2])
    sheet.via(gate_c, TRACKS[2])
    sheet.track(TRACKS[2], out_a, gate_c)
    sheet.track(TRACKS[0], xb + 0.15, xc + 0.15)
    sheet.label("VCTRL", METAL2, (xb + xc) / 2 + 0.15, TRACKS[0])
    sheet.via(out_b, TRACKS[3])
    sheet.track(TRACKS[3], out_b, pass_c)

    # Place MNC, its gate fed from the pass devices
    xm = 3 * COLUMN
    mnc = Mos(sheet, "n", xm, NMOS_TOP - 2.0, 2.0, 4.0)
    sheet.rect(GATPOLY, xm + 0.34, NMOS_TOP, xm + 4.34, GATE_Y + 0.15)
    sheet.gate_contact(mnc.gates[0], GATE_Y)
    sheet.rect(METAL1, pass_c - 0.08, GATE_Y - 0.1, mnc.gates[0], GATE_Y + 0.1)
    tie_gnd.append(mnc.strips[0])
    tie_vs = [mnc.strips[1]]
    tie_avin = []

    # Place the ring, the first-stage load after stage 1
    nets = ["N1", "N2", "N3", "CLK1R", "N5", "N6", "N7", "N8", "N9", "N10", "N11", "CLK2R", "N13", "N14", "N15"]
    x = xm + 4.68 + 0.6
    outputs, gates = [], []
    for stage, net in enumerate(nets):
        n, p, gate = column(sheet, x, (0.4, 0.45), (0.6, 0.4))
        tie_vs.append(n.strips[0])
        tie_avin.append(p.strips[0])
        gates.append(gate)
        outputs.append(output(sheet, x))
        if net.startswith("CLK"):
            sheet.label(net, METAL1, outputs[-1], TRACKS[2])
        x += COLUMN
        if stage == 0:
            n, p, gate = column(sheet, x, (2.0, 0.45), (3.0, 0.4))
            tie_vs += n.strips
            tie_avin += p.strips
            x += COLUMN
    width = x - COLUMN + 1.13

    # Chain each output to the next gate
    for out, gate in zip(outputs, gates[1:]):
        sheet.rect(METAL1, out - 0.1, GATE_Y - 0.1, gate + 0.08, GATE_Y + 0.1)
    sheet.strip(gates[0], GATE_Y, TRACKS[0])
    sheet.via(gates[0], TRACKS[0])
    sheet.via(outputs[-1], TRACKS[0])
    sheet.track(TRACKS[0], gates[0], outputs[-1])

    # Tie sources to the rails
    for strip in tie_gnd:
        sheet.strip(strip, TAP_Y + 0.4, NMOS_TOP - 0.2)
    for strip in tie_vs:
        sheet.strip(strip, VS_Y - 0.2, NMOS_TOP - 0.2)
        sheet.via(strip, VS_Y)
    for strip in tie_avin:
        sheet.strip(strip, PMOS_BOTTOM + 0.2, NTAP_Y + 0.5)
    sheet.rect(METAL2, tie_vs[0] - 0.145, VS_Y - 0.25, tie_vs[-1] + 0.145, VS_Y + 0.25)

    # Tie the substrate and the well
    sheet.place("ptap1", 0, TAP_Y, w=f"{width:.3f}u", l="0.78u")
    sheet.place("ntap1", 0, NTAP_Y, w=f"{width:.3f}u", l="1u")
    sheet.label("GND", METAL1, width / 2, TAP_Y + 0.39)
    sheet.label("AVIN", METAL1, width / 2, NTAP_Y + 0.5)
    sheet.rect(NWELL, -0.62, PMOS_BOTTOM - 0.62, width + 0.62, NTAP_Y + 1.62)
    sheet.rect(PSD, -0.18, PMOS_BOTTOM - 0.4, width + 0.18, PMOS_BOTTOM + 3.4)

    # Place the ceiling above the ring, with C_Y above its rows
    devices = subcircuit(os.path.join(os.path.dirname(__file__), "..", "circuits", "ring_vco.spice"), "ring_vco")
    channels, top, right = place_rows(sheet, CEILING_ROWS, devices, CEILING_Y)
    pins = mim(sheet, 8.0, top + 4.0, devices["XCY"]["w"], *devices["XCY"]["nets"][:2])

    # Bring the ceiling's nets down to the ring's on buses left of both
    gate_x = pass_c + 1.0
    for x, y in ((gate_x, GATE_Y), (0.3, TAP_Y + 0.39), (0.3, NTAP_Y + 0.5)):
        sheet.via(x, y)
    pins += [("GATE", gate_x, GATE_Y), ("GND", 0.3, TAP_Y + 0.39), ("AVIN", 0.3, NTAP_Y + 0.5),
             ("VCTRL", xb + 0.15, TRACKS[0]), ("CAL_H", gate_a, TRACKS[1])]
    buses = route(sheet, channels, pins, ())
    sheet.rect(THICK_OXIDE, min(buses.values()) - 1.0, TAP_Y - 0.6, max(width, right) + 0.9, top + 1.0)
    return sheet


# Rows of the trim array, in um
UNIT_L = 86.0
UNIT_W = 0.4
ROW = 0.7
ARRAY_Y = NTAP_Y + 1.8
LEFT_BUSES = {"AVIN": -0.7, "S0": -1.3, "S1": -1.9, "S2": -2.5, "S3": -3.1, "S4": -3.7}
RIGHT_BUSES = {"TRIMN": UNIT_L + 1.3, "TRIMP": UNIT_L + 1.9}


def trim_rows():
    """Unit order from the bottom: b0 in the centre, each half a mirror of the other, two dummies at each end."""
    counts = {"F": 8, "B4": 8, "B3": 4, "B2": 2, "B1": 1}
    half = sorted(((index + 0.5) / count, rank, name) for rank, (name, count) in enumerate(counts.items())
                  for index in range(count))
    half = [name for _, _, name in half]
    return ["D", "D"] + half[::-1] + ["B0"] + half + ["D", "D"]


def trim_dac():
    sheet = Sheet("trim_dac")
    rows = trim_rows()
    left = min(LEFT_BUSES.values()) - 0.7
    right = UNIT_L + 0.68

    # Place the bit inverters, switches and pull-downs
    tie_gnd, tie_avin = [], []
    for bit in range(5):
        x = 0.5 + 2 * bit * COLUMN
        n, p, gate = column(sheet, x, (0.3, 0.45), (0.6, 0.4))
        tie_gnd.append(n.strips[0])
        tie_avin.append(p.strips[0])
        out = output(sheet, x)
        sheet.strip(gate, GATE_Y, TRACKS[1])
        sheet.label(f"T{bit}_H", METAL1, gate, TRACKS[1])
        x += COLUMN
        pull_down, switch, gate = column(sheet, x, (0.3, 0.45), (0.6, 0.4))
        sheet.rect(METAL1, out - 0.1, GATE_Y - 0.1, gate + 0.08, GATE_Y + 0.1)
        output(sheet, x)
        tie_gnd.append(pull_down.strips[0])
        tie_avin.append(switch.strips[0])
        track = NTAP_Y - 0.8 - 0.55 * bit
        sheet.strip(switch.strips[1], PMOS_BOTTOM + 0.3, track)
        sheet.via(switch.strips[1], track)
        sheet.track(track, LEFT_BUSES[f"S{bit}"], switch.strips[1])
    width = x + 1.08
    for strip in tie_gnd:
        sheet.strip(strip, TAP_Y + 0.4, NMOS_TOP - 0.2)
    for strip in tie_avin:
        sheet.strip(strip, PMOS_BOTTOM + 0.2, NTAP_Y + 0.5)
    sheet.place("ptap1", 0, TAP_Y, w=f"{width + 0.5:.3f}u", l="0.78u")
    sheet.label("GND", METAL1, width / 2, TAP_Y + 0.39)
    sheet.rect(PSD, 0.32, PMOS_BOTTOM - 0.4, width + 0.18, PMOS_BOTTOM + 1.0)

    # Place the current units, one gate plate for all
    sources, drains, lowest = {}, {}, {}
    for row, name in enumerate(rows):
        y = ARRAY_Y + row * ROW
        unit = Mos(sheet, "p", 0, y, UNIT_W, UNIT_L)
        middle = y + UNIT_W / 2
        source = {"D": "AVIN", "F": "AVIN"}.get(name, "S" + name[1:])
        drain = {"D": "AVIN", "F": "TRIMN"}.get(name, "TRIMP")
        if name == "D":
            end = ARRAY_Y - 0.3 if row < 2 else ARRAY_Y + len(rows) * ROW - ROW + UNIT_W + 0.3
            sheet.strip(unit.strips[0], middle, end)
            sheet.strip(unit.strips[1], middle, end)
            continue
        sheet.rect(METAL1, LEFT_BUSES[source] - 0.1, middle - 0.1, unit.strips[0], middle + 0.1)
        sheet.via(LEFT_BUSES[source], middle)
        sheet.rect(METAL1, unit.strips[1], middle - 0.1, RIGHT_BUSES[drain] + 0.1, middle + 0.1)
        sheet.via(RIGHT_BUSES[drain], middle)
        sources[source] = max(sources.get(source, 0), middle)
        drains[drain] = max(drains.get(drain, 0), middle)
        lowest[drain] = min(lowest.get(drain, 1e9), middle)
    top = ARRAY_Y + len(rows) * ROW - ROW + UNIT_W
    sheet.rect(GATPOLY, 0.34, ARRAY_Y - 0.37, 0.34 + UNIT_L, top + 0.37)

    # Contact the gate plate along both edges
    # The dummies tie drain, source and gate to this line, so the compare drops them as shorted devices.
    for edge in (ARRAY_Y - 0.22, top + 0.22):
        sheet.rect(METAL1, 0.07, edge - 0.13, UNIT_L + 0.61, edge + 0.13)
        for index in range(int(UNIT_L) - 1):
            x = 1.0 + index
            sheet.rect(CONT, x - 0.08, edge - 0.08, x + 0.08, edge + 0.08)
    sheet.label("IREF_TRIM", METAL1, UNIT_L / 2, top + 0.22)

    # Run the buses
    for bit in range(5):
        sheet.bus(LEFT_BUSES[f"S{bit}"], NTAP_Y - 0.8 - 0.55 * bit, sources[f"S{bit}"])
    ntap_top = top + 0.9
    sheet.bus(LEFT_BUSES["AVIN"], NTAP_Y + 0.5, ntap_top + 0.5)
    sheet.via(LEFT_BUSES["AVIN"], NTAP_Y + 0.5)
    sheet.via(LEFT_BUSES["AVIN"], ntap_top + 0.5)
    for net, x in RIGHT_BUSES.items():
        sheet.bus(x, lowest[net], drains[net])
        sheet.label(net, METAL2, x, drains[net])

    # Tie the wells
    sheet.place("ntap1", left, NTAP_Y, w=f"{max(width, right) - left:.3f}u", l="1u")
    sheet.place("ntap1", left, ntap_top, w=f"{right - left:.3f}u", l="1u")
    sheet.label("AVIN", METAL1, width / 2, NTAP_Y + 0.5)
    sheet.rect(NWELL, left - 0.62, PMOS_BOTTOM - 0.62, max(width, right) + 0.62, ntap_top + 1.62)
    sheet.rect(THICK_OXIDE, left - 0.9, TAP_Y - 0.6, max(width, right) + 0.9, ntap_top + 2.0)
    return sheet


# Amplifier floor plan
# Each row lists its devices from the left. A plain name is the whole device, with m or ng as
# fingers; (name, share, fingers) is one piece of it; (DUMMY, kind, w, l, net) ties drain, gate
# and source to one net, so the compare drops it.
DUMMY = "dummy"
AMP_ROWS = [
    ("n", [(DUMMY, "n", 12.5, 1.0, "GND")]
     + [("XMN1", 8, 1), ("XMN2", 8, 1), ("XMN2", 8, 1), ("XMN1", 8, 1)] * 4
     + [(DUMMY, "n", 12.5, 1.0, "GND"), (DUMMY, "n", 8.0, 4.0, "GND"),
        ("XMN3", 2, 1), ("XMN4", 2, 1), ("XMN4", 2, 1), ("XMN3", 2, 1), (DUMMY, "n", 8.0, 4.0, "GND"),
        ("XZD", 1, 2), ("XRZ", 1, 2), ("XRB1", 1, 20), ("XRB2", 1, 15), "XRBR", "XRB3", "XRD"]),
    ("n", ["XMC1", "XMC2", "XMCA", "XMN9", ("XFR", 1, 2), ("XFQ", 1, 2), "XBR2", "XBR3", "XDSN", "XDSP",
           "XDDN", "XDDP", ("XSD", 1, 6), "XSN", "XSK2", "XSK3", "XLK3"]),
    ("n", ["XCI2", "XBI2", "XSI2", "XG9N", "XG9W", "XG9L", "XG9M", "XINN", "XICN", "XSSD1", "XSSD2", "XSSD3",
           "XWN1", "XWN2", "XRN1", "XRN2", "XRN3", "XRI2", "XSRS", "XCCS", "XCCW", "XBR5", "XDLN", "XDLP", "XPK1", "XPK4", "XFP", "XFD1",
           "XFD2", "XFB", "XLK1", "XLK2"]),
    ("p", ["XMPA", "XMPB", "XMPT", "XMPO1", "XMPO2", "XZP", "XMPW", "XMPK", "XCI1", "XBI1", "XSI1", "XG9P",
           "XINP", "XICP", "XWP1", "XWP2", "XRP1", "XRP2", "XRP3", "XRI1", "XSSU", "XSSR", "XCCP", "XFE1", "XFE2", "XFW2", "XBR6", "XPK3", "XBR0",
           "XSP", "XSC"]),
    ("p", ["XBR1", "XBR4", "XMC3", "XMC4", "XFS", "XFW1"]),
    ("p", [("XSU", 1, 8), "XDT", "XSL"]),
    ("p", [(DUMMY, "p", 10.0, 2.0, "TAIL"), ("XMPN", 2, 1), ("XMPR", 2, 1), ("XMPS", 2, 1),
           ("XMPS", 2, 1), ("XMPR", 2, 1), ("XMPN", 2, 1), (DUMMY, "p", 10.0, 2.0, "TAIL"),
           ("XDN", 1, 4), ("XDP", 1, 4), ("XDS", 1, 4), "XFI", "XMS1"]),
]
AMP_PORTS = ["AVIN", "GND", "VOUT", "VREF", "VCTRL", "BOOST_H", "CAL_H", "SOFT_H", "TRIMP", "TRIMN", "IREF_TRIM"]
# Nets that move while the boost fires. Side by side in name order, the firing diode DN took
# 24 fF from C_c's top plate and 32 fF from DP, so the moving plate lifted DN and the pull-up
# held on after the error had returned into the band.
MOVING = {"CCB", "CCT", "DN", "DP", "DTAIL", "FB", "FX", "PUG", "RBN", "VCTRL", "VN"}
# Nets held by a supply or a logic driver, the best neighbours of a moving net
HELD = ["GND", "AVIN", "BOOST_H", "BOOSTB", "CAL_H", "CALB", "SOFT_H", "VREF", "VOUT"]


def spread(nets):
    """Nets in track order, with each moving net between two that do not move where there are enough."""
    moving = sorted(net for net in nets if net in MOVING)
    still = sorted(net for net in nets if net not in MOVING)
    still.sort(key=lambda net: HELD.index(net) if net in HELD else len(HELD))
    order = []
    while moving or still:
        if still:
            order.append(still.pop(0))
        if moving:
            order.append(moving.pop(0))
    return order
PITCH = 0.6
RESISTOR_SEGMENTS = 20


def subcircuit(path, name):
    """Devices of one subcircuit by name: model, nets and sizes."""
    devices, inside = {}, False
    for line in open(path):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] and words[0].startswith(".ends"):
            break
        elif inside and words and words[0][0] in "Xx":
            sizes = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {"model": nets[-1], "nets": nets[:-1],
                                 **{key: float(value.rstrip("u")) for key, value in sizes.items() if key in "wlmng"}}
    return devices


class Channel:
    """Terminals of one row, each taken up by Metal1 to its net's Metal2 track."""

    def __init__(self):
        self.terminals = []

    def add(self, net, x, y):
        self.terminals.append((net, x, y))

    def nets(self):
        return sorted({net for net, _, _ in self.terminals})


def amp_device(sheet, channel, entry, devices, x, top):
    """Place one row entry with its top edge at top; return the x where the next may start."""
    if entry[0] == DUMMY:
        _, kind, w, l, net = entry
        nets, fingers, width = [net, net, net], 1, w
    else:
        name, share, fingers = (entry, 1, 0) if isinstance(entry, str) else entry
        device = devices[name]
        kind = "n" if "nmos" in device["model"] else "p"
        w, l = device["w"], device["l"]
        total = w * device.get("m", 1)
        fingers = fingers or int(device.get("m", 1) * device.get("ng", 1))
        width = total / share
        nets = device["nets"][:3]
    height = max(width / fingers, 0.3)
    mos = Mos(sheet, kind, x, top - height, width, l, fingers)
    right = mos.right
    drain, gate, source = nets

    # Take each strip and the gate, contacted past the last strip, up into the channel
    for index, strip in enumerate(mos.strips):
        channel.add(source if index % 2 == 0 else drain, strip, top - 0.2)
    for poly in mos.gates:
        sheet.rect(GATPOLY, poly - l / 2, top, poly + l / 2, top + 0.55)
    sheet.rect(GATPOLY, mos.gates[0] - l / 2, top + 0.25, right + 0.5, top + 0.55)
    sheet.rect(CONT, right + 0.27, top + 0.32, right + 0.43, top + 0.48)
    channel.add(gate, right + 0.35, top + 0.27)
    return right + 1.2


def amp_row(sheet, kind, entries, devices, bottom):
    """Place one row of devices above bottom, with its taps and channel; return its channel and top."""
    heights = []
    for entry in entries:
        if entry[0] == DUMMY:
            heights.append(entry[2])
        else:
            name, share, fingers = (entry, 1, 0) if isinstance(entry, str) else entry
            device = devices[name]
            fingers = fingers or int(device.get("m", 1) * device.get("ng", 1))
            heights.append(max(device["w"] * device.get("m", 1) / share / fingers, 0.3))
    tap_height = 1.0 if kind == "p" else 0.78
    tap_y = bottom + (0.62 if kind == "p" else 0.0)
    top = tap_y + tap_height + 1.0 + max(heights)
    channel = Channel()

    # Group the devices by body net, each group over its own tap
    groups, x = [], 0.0
    for entry in entries:
        body = entry[4] if entry[0] == DUMMY else devices[entry if isinstance(entry, str) else entry[0]]["nets"][3]
        if not groups or groups[-1][0] != body:
            if groups:
                x += 3.2
            groups.append([body, x, x])
        x = amp_device(sheet, channel, entry, devices, x, top)
        groups[-1][2] = x
    for body, left, right in groups:
        tie = right - 0.1
        sheet.place("ntap1" if kind == "p" else "ptap1", left, tap_y,
                    w=f"{tie + 0.4 - left:.3f}u", l=f"{tap_height}u")
        channel.add(body, tie, tap_y + tap_height / 2)
        if kind == "p":
            sheet.rect(NWELL, left - 0.62, tap_y - 0.62, tie + 1.02, top + 0.62)
    return channel, top, max(right for _, _, right in groups)


def fold_resistor(sheet, device, kind, left, bottom):
    """Draw one resistor as series segments above a substrate tap; return its pins."""
    end_a, end_b, ground = device["nets"][:3]
    length = device["l"] / RESISTOR_SEGMENTS
    for index in range(RESISTOR_SEGMENTS):
        x = left + 2.0 * index
        sheet.place(kind, x, bottom, w=f"{device['w']:.3f}u", l=f"{length:.3f}u", b=0, ps="0.18u")
        if index % 2 == 0 and index + 1 < RESISTOR_SEGMENTS:
            sheet.rect(METAL1, x + 0.02, bottom + length + 0.15, x + 2.48, bottom + length + 0.41)
        if index % 2 == 1 and index + 1 < RESISTOR_SEGMENTS:
            sheet.rect(METAL1, x + 0.02, bottom - 0.41, x + 2.48, bottom - 0.15)
    sheet.place("ptap1", left - 2.0, bottom - 4.0, w="44u", l="0.78u")
    pins = []
    for net, x, y in ((end_a, left + 0.25, bottom - 1.5), (end_b, left + 0.25 + 2.0 * (RESISTOR_SEGMENTS - 1), bottom - 2.5)):
        sheet.strip(x, y, bottom - 0.2)
        sheet.via(x, y)
        pins.append((net, x, y))
    pins.append((ground, left + 20.0, bottom - 3.6))
    sheet.via(left + 20.0, bottom - 3.6)
    return pins


def place_rows(sheet, rows, devices, bottom=0.0):
    """Place rows of devices upward from bottom, each with its channel of tracks; return channels, top and width."""
    channels, width = [], 0.0
    for kind, entries in rows:
        channel, top, right = amp_row(sheet, kind, entries, devices, bottom)
        count = len(channel.nets())
        tracks = {net: top + 1.2 + PITCH * index for index, net in enumerate(spread(channel.nets()))}
        channels.append((channel, tracks))
        bottom = top + 1.2 + PITCH * count + 1.0
        width = max(width, right)
    return channels, bottom, width


def mim(sheet, x, y, size, top_net, bottom_net):
    """One MIM square, its plates brought down to Metal2 pins left of it; return the pins."""
    sheet.place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    sheet.rect(TOP_METAL1, x + 0.48, y + size / 2 - 1.0, x - 4.0, y + size / 2 + 1.0)
    sheet.place("via_stack", x - 4.0, y + size / 2, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    sheet.rect(METAL5, x - 0.6, y - 4.0, x + 2.0, y - 0.6)
    sheet.place("via_stack", x + 1.0, y - 3.0, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    return [(top_net, x - 4.0, y + size / 2), (bottom_net, x + 1.0, y - 3.0)]


def route(sheet, channels, pins, ports):
    """Run each net's track, and a Metal3 bus left of the rows for each net that leaves its channel.

    Pins are further points of a net on Metal2, each reached by a track from the net's bus.
    Return the buses' x.
    """
    places = {}
    for channel, tracks in channels:
        for net in tracks:
            places[net] = places.get(net, 0) + 1
    for net, _, _ in pins:
        places[net] = places.get(net, 0) + 1
    shared = spread([net for net in places if places[net] > 1 or net in ports])
    buses = {net: -1.0 - 0.8 * index for index, net in enumerate(shared)}
    spans = {}
    for channel, tracks in channels:
        for net, x, y in channel.terminals:
            sheet.strip(x, y, tracks[net])
            sheet.via(x, tracks[net])
        for net, y in tracks.items():
            xs = [x for name, x, _ in channel.terminals if name == net]
            sheet.track(y, min(xs + [buses.get(net, min(xs))]), max(xs))
            if net in buses:
                sheet.via2(buses[net], y)
                spans.setdefault(net, []).append(y)
    for net, x, y in pins:
        sheet.track(y, buses[net], x)
        sheet.via2(buses[net], y)
        spans.setdefault(net, []).append(y)
    for net, x in buses.items():
        sheet.rect(METAL3, x - 0.13, min(spans[net]) - 0.145, x + 0.13, max(spans[net]) + 0.145)
        if net in ports:
            sheet.label(net, METAL3, x, max(spans[net]))
    return buses


def error_amp():
    sheet = Sheet("error_amp")
    devices = subcircuit(os.path.join(os.path.dirname(__file__), "..", "circuits", "error_amp.spice"), "error_amp")

    # Place the rows, each with its channel above
    channels, height, width = place_rows(sheet, AMP_ROWS, devices)

    # Place C_c as six units, bottom plates joined on Metal5 and top plates on TopMetal1
    pins = []
    units = [(6.0 + 80.0 * (index % 3), -170.0 + 80.0 * (index // 3)) for index in range(6)]
    for x, y in units:
        sheet.place("cmim", x, y, w="75u", l="75u")
    sheet.rect(METAL5, 4.0, -171.0, 6.0 + 160.0 + 76.0, -14.0)
    for y in (-170.0, -90.0):
        sheet.rect(TOP_METAL1, 2.0, y + 35.0, 6.0 + 160.0 + 74.0, y + 40.0)
    sheet.rect(TOP_METAL1, 6.0 + 35.0, -170.0 + 40.0, 6.0 + 40.0, -90.0 + 35.0)
    sheet.place("via_stack", 2.5, -170.0 + 37.5, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    sheet.rect(METAL5, 4.0, -14.0, 12.0, -10.0)
    sheet.place("via_stack", 8.0, -12.0, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    pins += [("CCT", 2.5, -170.0 + 37.5), ("CCB", 8.0, -12.0)]

    # Place the soft-start and kick capacitors below C_c
    for name, x, y, size in (("XCSS", 110.0, -225.0, 45.0), ("XSK1", 40.0, -220.0, 6.0)):
        pins += mim(sheet, x, y, size, *devices[name]["nets"][:2])

    # Fold the core and soft-start resistors into series segments
    # Each sits on its own tap, the second below the first, so that their tracks do not cross.
    for name, kind, left, bottom in (("XRC", "rhigh", 60.0, -240.0), ("XRSS", "rppd", 160.0, -250.0)):
        pins += fold_resistor(sheet, devices[name], kind, left, bottom)

    # Run each net's track, and a bus for nets that leave their channel
    buses = route(sheet, channels, pins, AMP_PORTS)

    sheet.rect(THICK_OXIDE, min(buses.values()) - 1.0, -256.0, width + 2.0, height + 1.0)
    return sheet


CELLS = {"ring_vco": ring_vco, "trim_dac": trim_dac, "error_amp": error_amp}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout_gds"
    os.makedirs(folder, exist_ok=True)
    for name in sys.argv[2:] or CELLS:
        print(f"drawing {name}")
        CELLS[name]().write(os.path.join(folder, f"{name}.gds"))
