import os

import pya

OUT = os.environ.get("MARXO_GDS", "build/gds/marxo_ana.gds")

# LAYERS
ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("marxo_ana")
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
L = {name: ly.layer(*spec) for name, spec in LAYER.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = [("v1", 0.19, 0.3), ("v2", 0.19, 0.3), ("v3", 0.19, 0.3), ("v4", 0.19, 0.3), ("tv1", 0.42, 1.64)]
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21}
routed = []  # (layer, box, net) of every wire and pad drawn with a net


# SHAPES
def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def box(layer, x1, y1, x2, y2, net=None):
    b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(b)
    if net and layer in SPACE:
        routed.append((layer, b, net))


def wire(layer, x1, y1, x2, y2, net=None, w=0.3):
    h = w / 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h, net)


def via(x, y, lo, hi, net=None, pad1=(0.3, 0.3)):
    """Vias from metal lo to metal hi (1 Metal1 to 6 TopMetal1) at (x, y), with their pads."""
    for m in range(lo, hi):
        name, size, pad = VIAS[m - 1]
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        # a pad between two vias of a stack stands alone, so it gets the metal's minimum area
        below = pad1 if m == 1 else (0.62, 0.62) if m == 5 else (0.3, 0.5) if m > lo else (pad, pad)
        box(METALS[m - 1], x - below[0] / 2, y - below[1] / 2, x + below[0] / 2, y + below[1] / 2, net)
        box(METALS[m], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, net)


def label(layer, x, y, text):
    """A port: pin shape and text on the metal's pin layer, in the top cell."""
    li = ly.layer(LAYER[layer][0], 2)
    top.shapes(li).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.shapes(li).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# KIT DEVICES
def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def pins(cell, x, y):
    """Metal1 pin centres of a PCell placed at (x, y), left to right."""
    it = cell.begin_shapes_rec(ly.find_layer(8, 2))
    found = set()
    while not it.at_end():
        c = it.shape().dbbox().transformed(it.dtrans()).center()
        found.add((round(x + c.x, 3), round(y + c.y, 3)))
        it.next()
    return sorted(found)


def ptap(x1, y1, x2, y2):
    pcell("ptap1", x1, y1, w=um(x2 - x1), l=um(y2 - y1))
    box("m1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def ring(x1, y1, x2, y2, t=0.5):
    """Substrate-tie ring of four ptap1 pieces inside the box given."""
    ptap(x1, y1, x2, y1 + t)
    ptap(x1, y2 - t, x2, y2)
    ptap(x1, y1 + t, x1 + t, y2 - t)
    ptap(x2 - t, y1 + t, x2, y2 - t)
    box("m1", x1 + 0.1, y1 + 0.1, x1 + t - 0.1, y2 - 0.1)
    box("m1", x2 - t + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


class Mos:
    """A kit nmos or pmos with its active's lower left at (x, y), fingers upright.
    Strips (source and drain Metal1) are numbered from the left; even ones are the source."""

    def __init__(self, kind, w, l, ng, x, y):
        self.l, self.ng, self.x, self.y = l, ng, x, y
        pcell(kind, x, y, w=um(w), l=um(l), ng=str(ng))
        self.wf = round(w / ng, 3)
        # a finger under 0.3 um comes as a dogbone: 0.3 um contact pads about the channel, gates 0.06 um further
        self.narrow = self.wf < 0.3
        self.pitch = l + (0.44 if self.narrow else 0.38)
        self.h = max(self.wf, 0.3)
        self.x2 = round(x + ng * self.pitch + 0.30, 3)
        self.y2 = round(y + self.h, 3)
        self.tap_x = round(self.x2 + 0.4, 3)
        self.bar = None

    def sx(self, i):
        return round(self.x + 0.15 + i * self.pitch, 3)

    def gx(self, j):
        return round(self.x + (0.37 if self.narrow else 0.34) + j * self.pitch + self.l / 2, 3)

    def strips(self, parity):
        return [i for i in range(self.ng + 1) if i % 2 == parity]

    def gate_bar(self, side, tap=True):
        """Poly bar joining the gates beyond the active ("top" or "bottom"), a contact a gate, Metal1 over
        it; with tap, the bar runs on to tap_x, right of the device, for the gate's via."""
        s = 1 if side == "top" else -1
        edge = self.y2 if side == "top" else self.y
        xs = [self.gx(j) for j in range(self.ng)] + ([self.tap_x] if tap else [])
        box("poly", min(xs) - 0.15, edge + s * 0.16, max(xs) + 0.15, edge + s * 0.46)
        if self.narrow:  # the dogbone's gates end 0.105 um beyond the pads, short of the bar
            for j in range(self.ng):
                box("poly", self.gx(j) - self.l / 2, edge, self.gx(j) + self.l / 2, edge + s * 0.2)
        for xc in xs:
            box("cont", xc - 0.08, edge + s * 0.23, xc + 0.08, edge + s * 0.39)
        box("m1", min(xs) - 0.13, edge + s * 0.18, max(xs) + 0.13, edge + s * 0.44)
        self.bar = (min(xs) - 0.13, max(xs) + 0.13, round(edge + s * 0.31, 3))
        return self.bar[2]

    def extend(self, strips, y_to):
        """Strips carried on in Metal1 to y_to: a rail, or the gate bar."""
        for i in strips:
            y_from = self.y2 if y_to > self.y2 else self.y
            if self.narrow:  # the dogbone's strips stop 0.02 um inside its pads
                y_from += -0.05 if y_to > self.y2 else 0.05
            box("m1", self.sx(i) - 0.08, y_from, self.sx(i) + 0.08, y_to)
            if self.bar and y_to == self.bar[2]:
                box("m1", min(self.sx(i) - 0.08, self.bar[0]), y_to - 0.13,
                    max(self.sx(i) + 0.08, self.bar[1]), y_to + 0.13)

    def strap(self, strips, y, net, w=0.3):
        """Via1 on each strip at height y, joined on Metal2."""
        for i in strips:
            via(self.sx(i), y, 1, 2, net, pad1=(0.21, 0.3))
        wire("m2", self.sx(strips[0]), y, self.sx(strips[-1]), y, net, w)


def mim(w, l, x, y, tab_y):
    """cmim with its MIM's lower left at (x, y). A TopMetal1 tab takes the top plate to a via stack
    down to Metal4, 1.9 um left of the MIM."""
    pcell("cmim", x, y, w=um(w), l=um(l))
    x_via = round(x - 1.9, 3)
    box("tm1", x_via - 0.82, tab_y - 1.0, x + 1.0, tab_y + 1.0)
    via(x_via, tab_y, 4, 6)


def resistor(spec, x, y):
    w, l, b = spec
    return pins(pcell("rhigh", x, y, w=um(w), l=um(l), b=str(b), ps="0.18u"), x, y)


# CHANNEL ROUTING
# Each net of the logic band has a Metal3 track. NMOS terminals climb to it on Metal2, PMOS terminals
# and the blocks above come down on Metal4, so the two rows never cross each other's wires.
tracks = {}


def drop(net, x, y, lo, side, pad1=(0.21, 0.3), band=None):
    """From a terminal on metal lo at (x, y) to its net's track, from the NMOS ("n") or PMOS ("p") side."""
    track_y, found = band or (TRACK_Y, tracks)
    layer, m = ("m2", 2) if side == "n" else ("m4", 4)
    if lo < m:
        via(x, y, lo, m, net, pad1)
    y_t = track_y[net]
    wire(layer, x, y, x, y_t, net)
    via(x, y_t, min(m, 3), max(m, 3), net)
    found.setdefault(net, []).append(x)


def draw_tracks(ends, band=None):
    track_y, found = band or (TRACK_Y, tracks)
    for net, xs in found.items():
        xs = xs + ends.get(net, [])
        wire("m3", min(xs), track_y[net], max(xs), track_y[net], net)


def check_shorts():
    """Stop on wires of two nets that touch or sit closer than the metal's space."""
    faults = []
    for k, (layer, a, net_a) in enumerate(routed):
        gap = SPACE[layer] - 1e-6
        near = a.enlarged(pya.DVector(gap, gap))
        faults += [f"{layer} {net_a} {a} and {net_b} {b}" for layer_b, b, net_b in routed[k + 1:]
                   if layer_b == layer and net_b != net_a and near.overlaps(b)]
    if faults:
        raise RuntimeError("wires too close:\n  " + "\n  ".join(faults))


# FLOOR PLAN (um)
Y_TOP = 84.5
X_VSS, X_VDD, X_IN = 25.25, 32.75, 78.75  # Metal4 verticals
X_ROWS, X_M4 = 34.0, 1.0
Y_RAIL_VSS, Y_NMOS = 0.55, 2.0
X_TAIL, Y_TAIL = 24.35, 28.0
X_T1, Y_T1 = 37.85, 71.0
X_C4, Y_C4, Y_C4_TAB = 29.6, 27.6, 50.0
X_CAC, Y_CAC = 74.9, 56.6
X_GATE, X_XG = round(X_C4 - 1.9, 3), round(X_CAC - 1.9, 3)  # Metal4 verticals from the top plates
X_RG, Y_RG = 14.0, 26.0
X_XS_DROP, X_DRAIN_DROP = 41.0, 42.0  # Metal4 down to the tail switch's tracks
X_RF, Y_RF = 78.5, 26.2


# LOGIC BAND
# name, w, l, ng, source, gate, drain; source on the even strips
NMOS_ROW = [
    ("Mne1", 0.5, 0.13, 1, "VSS", "EN", "enb"),
    ("Mne2", 0.5, 0.13, 1, "VSS", "enb", "eni"),
    ("Msw1", 10, 0.13, 2, "IBIAS", "eni", "ibmid"),
    ("Msw2", 10, 0.13, 2, "ibmid", "eni", "gate"),
    ("Mgnd_tail", 1, 0.13, 1, "VSS", "enb", "gate"),
    ("Mgnd_bias", 1, 0.13, 1, "VSS", "enb", "node1"),
    ("Mclamp", 20, 0.13, 4, "VSS", "clampgate", "XG"),
    ("Mn1", 0.5, 0.25, 1, "VSS", "IN", "o1"),
    ("Mn1s", 0.5, 0.13, 1, "VSS", "o1", "nx"),
    ("Mn2s", 0.5, 0.13, 1, "nx", "o1", "o2"),
    ("Mn3s", 0.5, 0.13, 1, "nx", "o2", "vddd"),
    ("Mn4", 1, 0.13, 1, "VSS", "o2", "CLKRAW"),
    ("Moff", 0.5, 0.13, 1, "VSS", "enb", "CLKRAW"),
    ("Mpd", 20, 0.13, 4, "drain", "eni", "XS"),
    ("Mwreset", 1, 0.13, 1, "VSS", "enb", "window"),
    ("Mreplica", 2, 0.13, 1, "VSS", "pumpgate", "pumpgate"),
    ("Mpumpoff", 0.5, 0.13, 1, "VSS", "window", "pumpgate"),
    ("Mpumpoffpd", 0.5, 0.13, 1, "VSS", "enb", "pumpgate"),
    ("Mpump", 40, 0.13, 8, "XG", "pumpgate", "pumptop"),
]
PMOS_ROW = [
    ("Mpe1", 1, 0.13, 1, "VDD", "EN", "enb"),
    ("Mpe2", 1, 0.13, 1, "VDD", "enb", "eni"),
    ("Mtop", 2, 0.3, 1, "VDD", "enb", "top"),
    ("M3", 4, 2, 1, "top", "node1", "node1"),
    ("Mha", 4, 0.13, 2, "VDD", "enb", "vdda"),
    ("Mp1", 2, 0.25, 1, "vdda", "IN", "o1"),
    ("Mhd", 8, 0.13, 4, "VDD", "enb", "vddd"),
    ("Mp1s", 1.5, 0.13, 1, "vddd", "o1", "px"),
    ("Mp2s", 1.5, 0.13, 1, "px", "o1", "o2"),
    ("Mp3s", 1.5, 0.13, 1, "px", "o2", "VSS"),
    ("Mp4", 2.5, 0.13, 1, "vddd", "o2", "CLKRAW"),
    ("Mset", 1, 0.13, 1, "VDD", "eni", "clampgate"),
    ("Mfeed", 1, 0.13, 1, "eni", "window", "feed"),
    ("Mpumpsw", 20, 0.3, 4, "VDD", "enb", "pumptop"),
    ("Mwcharge", 0.3, 20, 1, "VDD", "enb", "window"),
]
M4_OWN_WELL = ("M4", 0.5, 2, 1, "node1", "VSS", "VSS")  # its well is tied to its source
SERIES = {"Mbn"}  # rows of fingers in series, not in parallel

# tracks from the bottom; nets on one line share a track
TRACK_ORDER = [["EN", "ibmid", "vdda", "nx", "pumpgate"], ["IBIAS", "vddd", "pumptop"], ["gate", "CLKRAW"],
               ["node1", "o2"], ["px", "feed"], ["enb"], ["XG"], ["IN"], ["o1"], ["VSS"], ["eni"], ["clampgate"],
               ["window"], ["drain", "top"], ["XS"]]
TRACK_Y = {net: round(8.3 + 0.6 * k, 3) for k, nets in enumerate(TRACK_ORDER) for net in nets}
Y_PMOS = round(max(TRACK_Y.values()) + 6.2, 3)  # top of the PMOS actives
Y_RAIL_VDD = round(Y_PMOS + 1.3, 3)


def row_device(spec, x, kind, rail, rail_y, band=None, y_rows=(Y_NMOS, Y_PMOS)):
    """Rail strips run on to the rail, a strip on the gate's net to the gate bar, the rest to the tracks."""
    name, w, l, ng, source, gate, drain = spec
    y = y_rows[0] if kind == "nmos" else round(y_rows[1] - max(w / ng, 0.3), 3)
    m = Mos(kind, w, l, ng, x, y)
    side = "n" if kind == "nmos" else "p"
    bar_y = m.gate_bar("top" if kind == "nmos" else "bottom")
    y_mid = round(m.y + m.h / 2, 3)
    # with both ends on tracks, the source's strap sits below the drain's, and its drop climbs beside it
    routed_ends = [net for net in (source, drain) if net not in (rail, gate)]
    series = name in SERIES
    shift = round(m.wf / 4, 3) if len(routed_ends) == 2 and ng > 1 and not series else 0
    for net, parity, y_strap in ((source, 0, y_mid - shift), (drain, 1, y_mid + shift)):
        # fingers in series: only the end strips are terminals, the inner ones join the fingers alone
        strips = ([0] if parity == 0 else [ng]) if series else m.strips(parity)
        if net == rail:
            m.extend(strips, rail_y)
        elif net == gate:
            m.extend(strips, bar_y)
        elif len(strips) > 1:
            m.strap(strips, y_strap, net)
            drop(net, m.sx(strips[-1]), y_strap, 2, side, band=band)
        else:
            # a narrow strip alone is under Metal1's minimum area, so its pad is wider
            drop(net, m.sx(strips[0]), y_strap, 1, side, pad1=(0.32, 0.3) if m.wf < 0.5 else (0.21, 0.3),
                 band=band)
    if series:  # the inner strips' own Metal1 is under the minimum area (M1.d)
        for i in range(1, ng):
            box("m1", m.sx(i) - 0.1, m.y - 0.2 if side == "n" else m.y + 0.02,
                m.sx(i) + 0.1, m.y + 0.28 if side == "n" else m.y2 + 0.2)
    drop(gate, m.tap_x, bar_y, 1, side, pad1=(0.4, 0.26), band=band)
    return m


def logic_band():
    x = X_ROWS
    for spec in NMOS_ROW:
        x = round(row_device(spec, x, "nmos", "VSS", Y_RAIL_VSS).tap_x + 0.65, 3)
    ptap(0.5, Y_RAIL_VSS - 0.25, X_RIGHT - 0.5, Y_RAIL_VSS + 0.25)
    box("m1", 0.6, Y_RAIL_VSS - 0.35, X_RIGHT - 0.6, Y_RAIL_VSS + 0.35)

    x, y_low = X_ROWS, Y_PMOS
    for spec in PMOS_ROW:
        m = row_device(spec, x, "pmos", "VDD", Y_RAIL_VDD)
        x, y_low = round(m.tap_x + 0.65, 3), min(y_low, m.y)
    pcell("ntap1", X_ROWS, Y_RAIL_VDD - 0.5, w=um(x - X_ROWS), l="1u")
    box("nwell", X_ROWS - 0.5, y_low - 0.8, x + 0.24, Y_RAIL_VDD + 0.74)
    box("m1", X_VDD - 0.5, Y_RAIL_VDD - 0.4, x - 0.1, Y_RAIL_VDD + 0.4)

    m4 = row_device(M4_OWN_WELL, X_M4, "pmos", "node1", Y_RAIL_VDD)
    pcell("ntap1", m4.x, Y_RAIL_VDD - 0.5, w=um(m4.x2 - m4.x), l="1u")
    box("nwell", m4.x - 0.31, m4.y - 0.8, m4.x2 + 0.31, Y_RAIL_VDD + 0.74)
    box("m1", m4.x + 0.1, Y_RAIL_VDD - 0.4, m4.x2 - 0.1, Y_RAIL_VDD + 0.4)
    drop("node1", m4.sx(0), round(m4.y + m4.wf / 2, 3), 1, "p")


# LOGIC SUPPLY AND CLEAR
# A band below the analog blocks, drawn below y = 0 and moved up with the rest at the end. From the left: the
# four decoupling capacitors and Cs in one row with substrate ties between them, then two rows of small devices
# about their own tracks, as in the logic band, the header and the supply-loss detector's PMOS (in a well of
# their own on vh) ending the PMOS row and the charging stack above it. The pins face right, beside CLKRAW's.
# Below the band the two 1 Mohm pull-downs of CLK and CLKOK. Rows as above: name, w, l, ng, source, gate, drain.
PWR_NMOS = [
    ("Mdis", 2, 0.13, 1, "VSS", "enb", "slow"),
    ("Mbo", 1, 0.13, 1, "VSS", "bo", "slow"),
    ("Mn1", 0.5, 0.13, 1, "VSS", "slow", "nxl"),
    ("Mn2", 0.5, 0.13, 1, "nxl", "slow", "clr"),
    ("Mn3", 0.5, 0.13, 1, "nxl", "clr", "VDD"),
    ("Mqn", 0.15, 0.13, 1, "VSS", "bo", "bq"),
    ("Mbk", 0.15, 0.13, 1, "VSS", "bq", "bx"),
    ("Mr", 0.15, 0.13, 1, "VSS", "clr", "bx"),
    ("Mbn", 0.6, 0.13, 4, "bx", "VDD", "bo"),  # Mbn4 to Mbn1, one active
    ("Mnl1", 1, 0.13, 1, "VSS", "enb", "ENL"),
    ("Mnl2", 1, 0.13, 1, "VSS", "clr", "ENL"),
    ("Mclk", 0.5, 0.13, 1, "VSS", "clr", "CLK"),
    ("Mok", 0.5, 0.13, 1, "VSS", "clr", "CLKOK"),
    ("Moff", 1, 0.13, 1, "VSS", "enb", "VDDL"),
]
PWR_PMOS = [  # the first one's source is VDD: it also takes VDD down to Mn3's track
    ("Mkeep", 0.15, 1, 1, "VDD", "clr", "slow"),
    ("Mp1", 1, 0.13, 1, "VDD", "slow", "pxl"),
    ("Mp2", 1, 0.13, 1, "pxl", "slow", "clr"),
    ("Mp3", 1, 0.13, 1, "pxl", "clr", "VSS"),
    ("Mpl1", 2, 0.13, 1, "VDD", "enb", "enlp"),
    ("Mpl2", 2, 0.13, 1, "enlp", "clr", "ENL"),
]
VH_PMOS = [  # right of the header, their rail on vh
    ("Mph", 1, 0.13, 1, "VDD", "vh", "vh"),
    ("Mbp", 1, 0.13, 1, "vh", "VDD", "bo"),
    ("Mqp", 0.3, 0.13, 1, "vh", "bo", "bq"),
]
HEADER = (40, 0.3, 8)  # Mh: w, l, ng
DECAP = (14, 14, 1)  # Cd1 to Cd4
CSLOW = (18, 18, 1)  # Cs
STACK = (0.15, 7.5, 4)  # Ms1 to Ms4: w, l, devices in series
CH = (10, 10)  # cmim on vh, over the NMOS row
# Rclk and Rok, folded as Rg and Rf: 8 stripes and 7 bends give 340 um as LVS counts them
RPULL = (0.5, 41.47, 7)

# the clock pins' tracks lowest, the slow node's highest
PWR_TRACK_ORDER = [["CLKOK"], ["CLK"], ["ENL"], ["VDDL"], ["clr"], ["nxl"], ["VSS"], ["enb"], ["VDD"], ["enlp"],
                   ["pxl"], ["bx"], ["bq"], ["bo"], ["vh"], ["slow"]]
Y_PWR = -round(5.3 + 0.6 * (len(PWR_TRACK_ORDER) - 1) + 6.2 + 1.3 + 3.7, 3)  # the band's lower edge
PWR_TRACK_Y = {net: round(Y_PWR + 5.3 + 0.6 * k, 3) for k, nets in enumerate(PWR_TRACK_ORDER) for net in nets}
PWR_ROWS = (round(Y_PWR + 2.0, 3), round(max(PWR_TRACK_Y.values()) + 6.2, 3))  # NMOS bottom, PMOS top
PWR_RAIL_VSS, PWR_RAIL_VDD = round(Y_PWR + 0.55, 3), round(PWR_ROWS[1] + 1.3, 3)
Y_CAP_TOP = round(PWR_RAIL_VDD - 1.8, 3)  # upper edge of the capacitors' actives, their gate bars above it
Y_VDDL = (round(PWR_RAIL_VDD + 0.55, 3), round(PWR_RAIL_VDD + 2.75, 3))  # the VDDL strap on Metal3
Y_RES = round(Y_PWR - 6.2, 3)  # the pull-downs' lowest stripe, 1 um below the band's tie with their implants
pwr_tracks = {}
PWR_BAND = (PWR_TRACK_Y, pwr_tracks)


def mos_width(l, ng, w=1):
    return round(ng * (l + (0.44 if w / ng < 0.3 else 0.38)) + 0.3, 3)


def row_end(specs, x):
    for _, w, l, ng, *_ in specs:
        x = round(x + mos_width(l, ng, w) + 1.05, 3)
    return x


W_DECAP, W_CSLOW = mos_width(DECAP[1], DECAP[2]), mos_width(CSLOW[1], CSLOW[2])
W_STACK = round(STACK[1] + 0.74 if STACK[0] < 0.3 else STACK[1] + 0.68, 3)
X_CAPS = [round(1.45 + k * (W_DECAP + 1.4), 3) for k in range(5)]  # Cd1 to Cd4, Cs; ties in the gaps
X_CS2 = round(X_CAPS[4] + W_CSLOW, 3)
X_LINK = round(X_CS2 + 1.3, 3)  # Metal1 from Cs's gate bar up to the stack's end
X_STACK = round(X_LINK + 0.61, 3)
X_PN, X_PP = round(X_CS2 + 1.4, 3), round(X_LINK + 0.8, 3)  # first NMOS and PMOS of the band
X_HEADER = row_end(PWR_PMOS, X_PP)
X_WELL = round(max(X_HEADER + mos_width(HEADER[1], HEADER[2]) + 0.31, X_STACK + W_STACK + 0.31), 3)
X_CH_VIA = round(X_HEADER + mos_width(HEADER[1], HEADER[2]) + 1.6, 3)  # Metal4 from Ch's top plate
X_VH = round(X_WELL + 2.4, 3)  # NW.b1: 1.8 um between wells on different nets
X_VSS_PIN = round(max(row_end(PWR_NMOS, X_PN), row_end(VH_PMOS, X_VH)) + 1.2, 3)
X_RIGHT = round(X_VSS_PIN + 1.1, 1)


def frange(a, b, step):
    """a, a + step, ... up to b."""
    return [round(a + k * step, 3) for k in range(int((b - a) / step + 1e-6) + 1)]


def plate_bar(m, side):
    """Poly bar along the whole gate of a MOS capacitor, beyond its active, contacted every 0.5 um, with
    Metal1 over it."""
    s = 1 if side == "top" else -1
    edge = m.y2 if side == "top" else m.y
    g1, g2 = round(m.gx(0) - m.l / 2, 3), round(m.gx(m.ng - 1) + m.l / 2, 3)
    box("poly", g1, edge + s * 0.16, g2, edge + s * 0.46)
    for xc in frange(g1 + 0.3, g2 - 0.3, 0.5):
        box("cont", xc - 0.08, edge + s * 0.23, xc + 0.08, edge + s * 0.39)
    box("m1", g1 + 0.06, edge + s * 0.18, g2 - 0.06, edge + s * 0.44)
    return round(edge + s * 0.31, 3)


def decap(x, y, y_tie, net, side="top"):
    """A MOS capacitor: source and drain strips to the tie at y_tie, the gate's bar on the other side,
    on VDDL with Via1 along it for a Metal2 strap."""
    m = Mos("nmos", *(CSLOW if net == "slow" else DECAP), x, y)
    m.extend(range(m.ng + 1), y_tie)
    bar_y = plate_bar(m, side)
    if net == "VDDL":
        for xv in frange(m.gx(0) - m.l / 2 + 0.4, m.gx(m.ng - 1) + m.l / 2 - 0.4, 0.6):
            via(xv, bar_y, 1, 2, net, pad1=(0.4, 0.26))
    return m, bar_y


def stack(x, y, xc):
    """STACK's PMOS one above another, their ends joined in a zigzag, their gates one poly plate with a
    contact bar on top at xc. Returns the free ends (VDD, slow) and the gate contact, each as (x, y)."""
    w, l, n = STACK
    if n % 2:
        raise RuntimeError("the stack's zigzag needs an even count to end on the left, next to Cs")
    cells, ys = [], []
    for i in range(n):
        ys.append(round(y + i * ((0.3 if w < 0.3 else w) + 0.24), 3))
        cells.append(pcell("pmos", x, ys[-1], w=um(w), l=um(l), ng="1"))
    act, poly, met = (cells[0].dbbox_per_layer(L[k]) for k in ("activ", "poly", "m1"))
    if not x + poly.left + 1.0 <= xc <= x + poly.right - 1.0:
        raise RuntimeError(f"the stack's gate contact at {xc} lies off its poly")
    left, right = round(x + 0.15, 3), round(x + act.right - 0.15, 3)
    box("poly", x + poly.left, ys[0] + poly.bottom, x + poly.right, ys[-1] + poly.top)
    for i in range(n - 1):
        xs = right if i % 2 == 0 else left
        box("m1", xs - 0.08, ys[i] + met.bottom, xs + 0.08, ys[i + 1] + met.top)
    top_edge = ys[-1] + act.top
    box("poly", xc - 1.0, ys[-1] + poly.top - 0.05, xc + 1.0, top_edge + 0.46)
    for xk in (xc - 0.5, xc, xc + 0.5):
        box("cont", xk - 0.08, top_edge + 0.23, xk + 0.08, top_edge + 0.39)
    box("m1", xc - 0.75, top_edge + 0.18, xc + 0.75, top_edge + 0.44)
    mid = round((met.bottom + met.top) / 2, 3)
    return (left, ys[0] + mid), (left, round(ys[-1] + mid, 3)), (xc, round(top_edge + 0.31, 3)), met


def pwr_band():
    # ROWS
    x = X_PN
    for spec in PWR_NMOS:
        x = round(row_device(spec, x, "nmos", "VSS", PWR_RAIL_VSS, PWR_BAND, PWR_ROWS).tap_x + 0.65, 3)
    x, y_low, row = X_PP, PWR_ROWS[1], {}
    for spec in PWR_PMOS:
        row[spec[0]] = m = row_device(spec, x, "pmos", "VDD", PWR_RAIL_VDD, PWR_BAND, PWR_ROWS)
        x, y_low = round(m.tap_x + 0.65, 3), min(y_low, m.y)
    first = row[PWR_PMOS[0][0]]
    drop("VDD", first.sx(0), round(first.y + first.h / 2, 3), 1, "p", band=PWR_BAND)

    # SUPPLY-LOSS DETECTOR'S PMOS: their well and its tie on vh, which one of their strips takes to its track
    x = X_VH
    for spec in VH_PMOS:
        row[spec[0]] = m = row_device(spec, x, "pmos", "vh", PWR_RAIL_VDD, PWR_BAND, PWR_ROWS)
        x = round(m.tap_x + 0.65, 3)
    pcell("ntap1", X_VH, PWR_RAIL_VDD - 0.5, w=um(round(x - X_VH, 3)), l="1u")
    box("nwell", X_VH - 0.5, round(PWR_ROWS[1] - 1.0 - 0.8, 3), x + 0.24, PWR_RAIL_VDD + 0.74)
    box("m1", X_VH + 0.1, PWR_RAIL_VDD - 0.4, x - 0.1, PWR_RAIL_VDD + 0.4)
    mbp = row[VH_PMOS[1][0]]
    drop("vh", mbp.sx(0), round(mbp.y + mbp.h / 2, 3), 1, "p", band=PWR_BAND)

    # CH over the NMOS row, its top plate's tab right of it down to vh's track, its bottom plate on Metal5 to
    # the VSS pin's Metal4
    w, l = CH
    x_ch, y_ch, tab_y = round(X_CH_VIA - 1.9 - w, 3), round(Y_PWR + 1.5, 3), round(Y_PWR + 3.0, 3)
    pcell("cmim", x_ch, y_ch, w=um(w), l=um(l))
    box("tm1", x_ch + w - 1.0, tab_y - 1.0, X_CH_VIA + 0.82, tab_y + 1.0)
    via(X_CH_VIA, tab_y, 4, 6)
    drop("vh", X_CH_VIA, tab_y, 4, "p", band=PWR_BAND)
    box("m5", x_ch + w, y_ch + l - 3.0, X_VSS_PIN + 0.75, y_ch + l + 0.6)
    for xv in (X_VSS_PIN - 0.35, X_VSS_PIN + 0.35):
        via(xv, round(y_ch + l - 1.5, 3), 4, 5, "VSS")

    # HEADER, drains up on a Metal2 plate to the VDDL plate on Metal3, which runs to the pin
    w, l, ng = HEADER
    h = Mos("pmos", w, l, ng, X_HEADER, round(PWR_ROWS[1] - w / ng, 3))
    y_low = min(y_low, h.y)
    h.extend(h.strips(0), PWR_RAIL_VDD)
    bar_y = h.gate_bar("bottom")
    drop("enb", h.tap_x, bar_y, 1, "p", pad1=(0.4, 0.26), band=PWR_BAND)
    y_plate = round(bar_y + 0.6, 3)
    drains = h.strips(1)
    x1, x2 = round(h.sx(drains[0]) - 0.3, 3), round(h.sx(drains[-1]) + 0.3, 3)
    for i in drains:
        for yv in frange(h.y + 0.3, h.y2 - 0.3, 0.5):
            via(h.sx(i), yv, 1, 2, "VDDL", pad1=(0.21, 0.3))
    box("m2", x1, h.y, x2, Y_VDDL[1], "VDDL")
    box("m3", x1, y_plate, round(x2 + 0.3, 3), Y_VDDL[1], "VDDL")
    y_over = round(PWR_ROWS[1] + 0.45, 3)  # above the detector's PMOS and their Via3
    box("m3", x1, y_over, X_RIGHT, Y_VDDL[1], "VDDL")
    for xv in frange(x1 + 0.3, x2 - 0.3, 0.6):
        for yv in frange(y_plate + 0.3, Y_VDDL[1] - 0.3, 0.6):
            via(xv, yv, 2, 3, "VDDL")
    drop("VDDL", round((x1 + x2) / 2, 3), round(y_plate + 0.3, 3), 3, "p", band=PWR_BAND)  # to Moff
    label("m3", X_RIGHT - 0.15, round((y_over + Y_VDDL[1]) / 2, 3), "VDDL")

    # STACK above the PMOS row, in its well; its gate takes enb from the logic band's track on a Metal4
    # line that passes the PMOS row right of the keeper's gate
    x_enb = round(first.tap_x + 0.6, 3)
    (xv, yv), (xs, ys), (xg, yg), met = stack(X_STACK, round(PWR_RAIL_VDD + 1.1, 3), x_enb)
    box("m1", xv - 0.08, PWR_RAIL_VDD, xv + 0.08, yv)
    drop("enb", xg, yg, 1, "p", pad1=(0.4, 0.26), band=PWR_BAND)
    wire("m4", xg, yg, xg, TRACK_Y["enb"], "enb")
    via(xg, TRACK_Y["enb"], 3, 4, "enb")
    tracks["enb"].append(xg)
    x_well = max(h.x2 + 0.31, X_STACK + W_STACK + 0.31)
    box("nwell", X_PP - 0.5, y_low - 0.8, x_well, ys + 0.46)  # one rectangle: steps make notches in NBL
    pcell("ntap1", X_PP, PWR_RAIL_VDD - 0.5, w=um(round(x_well - 0.24 - X_PP, 3)), l="1u")
    box("m1", xv - 0.08, PWR_RAIL_VDD - 0.47, x_well - 0.3, PWR_RAIL_VDD + 0.47)  # over the ntap's own Metal1

    # VDD from the macro's VDD trunk, on Metal5 along the rail
    x_vdd = frange(round(x_enb + 0.7, 3), round(x_enb + 2.5, 3), 0.6)  # right of the stack's enb line
    for xv in x_vdd:
        via(xv, PWR_RAIL_VDD, 1, 5, "VDD")
    for xv in (X_VDD - 0.5, X_VDD, X_VDD + 0.5):
        via(xv, PWR_RAIL_VDD, 4, 5, "VDD")
    box("m5", X_VDD - 0.75, PWR_RAIL_VDD - 0.75, x_vdd[-1] + 0.31, PWR_RAIL_VDD + 0.75)

    # CAPACITORS: source and drain strips down to the band's VSS rail, gate bars on top
    caps = [decap(xc, round(Y_CAP_TOP - DECAP[0], 3), PWR_RAIL_VSS, "VDDL") for xc in X_CAPS[:4]]
    cs, cs_bar = decap(X_CAPS[4], round(Y_CAP_TOP - CSLOW[0], 3), PWR_RAIL_VSS, "slow")

    # SLOW NODE: Cs's gate, the stack's end, Mdis, Mbo, the keeper and the Schmitt trigger's inputs sit together
    # at the rows' left end. Its track is the highest, and the clock pins' tracks, the lowest, start right of its devices.
    box("m1", cs.gx(0) + cs.l / 2 - 0.5, cs_bar + 0.03, X_LINK + 0.08, cs_bar + 0.29)
    box("m1", X_LINK - 0.08, cs_bar + 0.03, X_LINK + 0.08, ys + 0.13)
    box("m1", X_LINK - 0.08, ys - 0.13, xs + 0.08, ys + 0.13)
    drop("slow", round(cs.gx(0) + cs.l / 2 - 1.0, 3), cs_bar, 1, "p", pad1=(0.4, 0.26), band=PWR_BAND)

    # VDDL: each decoupling capacitor's bar up on Metal2 to a Metal3 strap, to the header's plate; the strap
    # is wider over the capacitors than over the rows
    y_caps = round(PWR_RAIL_VDD - 0.9, 3)
    for m, bar in caps:
        box("m2", m.x + 0.3, bar - 0.4, m.x2 - 0.3, Y_VDDL[1], "VDDL")
        for xv in frange(m.x + 0.6, m.x2 - 0.6, 0.6):
            for yv in frange(y_caps + 0.3, Y_VDDL[1] - 0.3, 0.6):
                via(xv, yv, 2, 3, "VDDL")
    box("m3", X_CAPS[0] + 0.3, y_caps, X_LINK - 0.5, Y_VDDL[1], "VDDL")
    box("m3", X_CAPS[0] + 0.3, Y_VDDL[0], x1 + 0.3, Y_VDDL[1], "VDDL")

    # TIES: the band's VSS rail, with a Metal2 strap over it, and ties between the capacitors up to the logic
    # band's rail (the one right of Cs stops below the slow node's Metal1)
    ptap(0.5, PWR_RAIL_VSS - 0.25, X_RIGHT - 0.5, PWR_RAIL_VSS + 0.25)
    box("m1", 0.6, PWR_RAIL_VSS - 0.35, X_RIGHT - 0.6, PWR_RAIL_VSS + 0.35)
    box("m2", 0.6, PWR_RAIL_VSS - 0.45, X_VSS_PIN + 0.75, PWR_RAIL_VSS + 1.15, "VSS")
    for xv in frange(1.0, X_VSS_PIN - 1.0, 1.0):
        via(xv, PWR_RAIL_VSS, 1, 2, "VSS")
    for k, xc in enumerate(X_CAPS + [round(X_CS2 + 1.4, 3)]):
        y_end = round(Y_CAP_TOP - 0.5, 3) if k == 5 else Y_RAIL_VSS - 0.25
        ptap(xc - 0.95, PWR_RAIL_VSS + 0.25, xc - 0.45, y_end)
        box("m1", xc - 0.85, PWR_RAIL_VSS, xc - 0.55, min(y_end, Y_RAIL_VSS))

    # VSS's second pin, beside VDDL's: a Metal3 plate over the logic band's VSS rail, joined to the band's
    # rail by a Metal4 strap down the right edge
    x_plate = round(X_STACK + W_STACK + 0.6, 3)
    y_vss = (round(Y_VDDL[1] + 0.65, 3), round(Y_RAIL_VSS + 5.0, 3))  # up beside the logic band's NMOS row
    box("m3", x_plate, y_vss[0], X_RIGHT, y_vss[1], "VSS")
    for xv in frange(x_plate + 0.3, X_RIGHT - 0.9, 0.6):
        via(xv, Y_RAIL_VSS, 1, 3, "VSS")
    box("m4", X_VSS_PIN - 0.75, PWR_RAIL_VSS - 0.3, X_VSS_PIN + 0.75, y_vss[1], "VSS")
    for yv in (PWR_RAIL_VSS, round(y_vss[0] + 0.4, 3), round(y_vss[1] - 0.4, 3)):
        for xv in (X_VSS_PIN - 0.35, X_VSS_PIN + 0.35):
            via(xv, yv, 2 if yv == PWR_RAIL_VSS else 3, 4, "VSS")
    via(X_VSS_PIN, PWR_TRACK_Y["VSS"], 3, 4, "VSS")
    pwr_tracks["VSS"].append(X_VSS_PIN)
    label("m3", X_RIGHT - 0.15, round((y_vss[0] + y_vss[1]) / 2, 3), "VSS")

    # PULL-DOWNS below the band, turned so that both ends face right: the upper stripe's end up to the band's
    # VSS rail on Metal1, the lower one's up on Metal4 to its pin's track; CLKOK's runs right on Metal3 first
    w, l, b = RPULL
    cell = ly.create_cell("rhigh", "SG13_dev", {"w": um(w), "l": um(l), "b": str(b), "ps": "0.18u"})
    x_clk = round(X_VSS_PIN - 1.8, 3)
    x_ok = round(x_clk - cell.dbbox().height() - 1.0, 3)
    x_ok_up = round(X_VSS_PIN - 2.8, 3)
    for net, x_end in (("CLK", x_clk), ("CLKOK", x_ok)):
        turn = pya.DTrans(pya.DTrans.R90, pya.DVector(x_end, Y_RES))
        top.insert(pya.DCellInstArray(cell.cell_index(), turn))
        it = cell.begin_shapes_rec(ly.find_layer(8, 2))
        ends = []
        while not it.at_end():
            c = turn * it.shape().dbbox().transformed(it.dtrans()).center()
            ends.append((round(c.x, 3), round(c.y, 3)))
            it.next()
        (xl, yl), (xu, yu) = sorted(ends, key=lambda p: p[1])
        box("m1", xu - 0.13, yu, xu + 0.13, PWR_RAIL_VSS)
        if net == "CLK":
            via(xl, yl, 1, 4, net, pad1=(0.3, 0.26))
            x_up = xl
        else:
            via(xl, yl, 1, 3, net, pad1=(0.3, 0.26))
            wire("m3", xl, yl, x_ok_up, yl, net)
            via(x_ok_up, yl, 3, 4, net)
            x_up = x_ok_up
        wire("m4", x_up, yl, x_up, PWR_TRACK_Y[net], net)
        via(x_up, PWR_TRACK_Y[net], 3, 4, net)
        pwr_tracks[net].append(x_up)

    # tracks, the pins at the right edge
    pins = ["ENL", "CLK", "CLKOK"]
    draw_tracks({net: [X_RIGHT - 0.15] for net in pins}, PWR_BAND)
    for net in pins:
        label("m3", X_RIGHT - 0.15, PWR_TRACK_Y[net], net)


# TAIL MIRROR
# The reference in the middle, three output units each side, a dummy at each end, all one way round.
TAIL_ROW = ["dummy", "out", "out", "out", "ref", "out", "out", "out", "dummy"]
TAIL_UNIT = (10, 2, 2)  # w, l, ng
REF_UNIT = (12, 2, 2)  # 1.2 units: the tail sinks five times IBIAS


def tail():
    units, x = [], X_TAIL
    for role in TAIL_ROW:
        units.append((role, Mos("nmos", *(REF_UNIT if role == "ref" else TAIL_UNIT), x, Y_TAIL)))
        x = round(units[-1][1].x2 + 0.62, 3)
    first, last = units[0][1], units[-1][1]
    x_ring, y_ring_top = first.x - 1.75, round(first.y2 + 1.65, 3)
    ring(x_ring, Y_TAIL - 2.2, last.x2 + 1.75, first.y2 + 1.9)

    # sources to the ring, the reference's drain and the dummies' gates to their own strips
    for role, m in units:
        bar_y = m.gate_bar("bottom", tap=False)
        m.extend(m.strips(0), y_ring_top)
        if role == "dummy":
            m.extend(m.strips(1), y_ring_top)
            m.extend([0] if m is first else [m.ng], bar_y)
        elif role == "ref":
            m.extend(m.strips(1), bar_y)
    inner = [m for role, m in units if role != "dummy"]
    box("m1", inner[0].gx(0) - 0.13, bar_y - 0.13, inner[-1].gx(TAIL_UNIT[2] - 1) + 0.13, bar_y + 0.13)

    # drains to their strap, which the switch in the logic band joins to XS; gate line on Metal2 out to
    # the Metal4 of C4 and the switches
    y_xs = round(first.y2 - 1.3, 3)
    for role, m in units:
        if role == "out":
            for i in m.strips(1):
                via(m.sx(i), y_xs, 1, 2, "drain", pad1=(0.21, 0.3))
    wire("m2", inner[0].sx(1), y_xs, inner[-1].sx(1), y_xs, "drain", w=1.0)
    for m in inner:
        via(round((m.x + m.x2) / 2, 3), bar_y, 1, 2, "gate", pad1=(0.4, 0.26))
    wire("m2", X_GATE, bar_y, inner[-1].x2, bar_y, "gate")
    via(X_GATE, bar_y, 2, 4, "gate")

    # ring to the VSS trunk
    via(x_ring + 0.25, Y_TAIL + 3.0, 1, 2, "VSS")
    wire("m2", x_ring + 0.25, Y_TAIL + 3.0, X_VSS, Y_TAIL + 3.0, "VSS")
    via(X_VSS, Y_TAIL + 3.0, 2, 4, "VSS")
    return y_xs, bar_y


# SUSTAINING TRANSISTOR T1
T1 = (400, 0.2, 40)  # w, l, ng


def core():
    t1 = Mos("nmos", *T1, X_T1, Y_T1)
    bar_y = t1.gate_bar("top", tap=False)
    for j in sorted(set(range(0, T1[2], 4)) | {T1[2] - 1}):
        via(t1.gx(j), bar_y, 1, 2, "XG", pad1=(0.4, 0.26))
    wire("m2", t1.gx(0), bar_y, X_XG, bar_y, "XG")
    via(X_XG, bar_y, 2, 4, "XG")

    # source and drain straps of 1 um Metal2 for the 150 uA
    y_s, y_d = round(t1.y + 1.0, 3), round(t1.y2 - 1.5, 3)
    t1.strap(t1.strips(0), y_s, "XS", w=1.0)
    t1.strap(t1.strips(1), y_d, "VDD", w=1.0)
    wire("m2", X_VDD, y_d, t1.sx(1), y_d, "VDD", w=1.0)
    via(X_VDD, y_d, 2, 4, "VDD")
    return t1, bar_y, y_s


def core_ties(t1):
    """The substrate ties next to T1: a ring of its own and its strap to the VSS trunk."""
    x1, y1 = t1.x - 1.6, t1.y - 1.7
    ring(x1, y1, t1.x2 + 1.6, t1.y2 + 1.7)
    y = round(t1.y + 4.0, 3)
    via(x1 + 0.25, y, 1, 2, "VSS")
    wire("m2", X_VSS, y, x1 + 0.25, y, "VSS")
    via(X_VSS, y, 2, 4, "VSS")


# CAPACITORS AND RESISTORS
C4 = (40, 40)  # w, l: 2.4 pF
CAC = (9, 9)  # 123 fF
# Folded rhigh. LVS counts a bend as 2 w + ps of length, so l per stripe makes stripes and bends the
# schematic's straight length; the model counts a bend shorter and simulates the folded one 2% lower.
RG = (0.5, 19.85, 5)  # w, l, b: 125 um
RF = (0.5, 23.86, 27)  # 700 um
RREL = (0.5, 13.08, 11)  # 170 um
RFEED = (0.5, 7.615, 3)  # 34 um
CREL = (8, 32)  # 0.38 pF, the clamp's release
CWIN = (20, 20)  # 0.6 pF, the pump's window
X_CREL, Y_CREL, X_CWIN, Y_CWIN = 4.9, 24.0, 4.0, 63.5
X_RREL, Y_RREL, X_RFEED, Y_RFEED = 88.5, 69.0, 69.5, 72.0


def passives():
    mim(*C4, X_C4, Y_C4, Y_C4_TAB)
    box("m5", X_VSS - 0.75, Y_C4 + 12.0, X_C4 - 0.5, Y_C4 + 14.0)
    via(X_VSS, Y_C4 + 13.0, 4, 5)
    mim(*CAC, X_CAC, Y_CAC, Y_CAC + 4.5)
    box("m5", X_IN - 0.5, Y_CAC - 1.4, X_IN + 0.5, Y_CAC - 0.5)
    via(X_IN, Y_CAC - 1.0, 4, 5, "IN")

    # the release and window capacitors, bottom plates to the VSS trunk on Metal5
    for (w, l), x, y, net in ((CREL, X_CREL, Y_CREL, "clampgate"), (CWIN, X_CWIN, Y_CWIN, "window")):
        tab_y = round(y + l / 2, 3)
        mim(w, l, x, y, tab_y)
        drop(net, round(x - 1.9, 3), tab_y, 4, "p")
        box("m5", x + w - 0.5, y + 2.0, X_VSS + 0.75, y + 4.0)
        via(X_VSS, y + 3.0, 4, 5)

    for spec, x, y, nets in ((RG, X_RG, Y_RG, ("node1", "XG")), (RF, X_RF, Y_RF, ("IN", "o1")),
                             (RREL, X_RREL, Y_RREL, ("clampgate", "enb")),
                             (RFEED, X_RFEED, Y_RFEED, ("feed", "pumpgate"))):
        for net, (xp, yp) in zip(nets, resistor(spec, x, y)):
            via(xp, yp, 1, 4, net, pad1=(0.3, 0.26))
            drop(net, xp, yp, 4, "p")
    wire("m4", X_IN, Y_CAC - 1.0, X_IN, Y_RF - 0.28, "IN")


# TOP
def main():
    logic_band()
    pwr_band()
    y_xs, y_gate = tail()
    passives()
    wire("m4", X_GATE, Y_C4_TAB, X_GATE, y_gate, "gate")
    drop("gate", X_GATE, y_gate, 4, "p")
    t1, y_xg, y_t1_xs = core()
    core_ties(t1)

    # XS: T1's source strap up to the port, wide for the load's current, and down on Metal4 to the tail's
    # switch in the logic band, as is the tail's drain strap
    x_xs_port = round((t1.x + t1.x2) / 2, 3)
    x_xg_port = x_xs_port + 5.4
    sources = [t1.sx(i) for i in t1.strips(0)]
    wire("m2", min(sources + [x_xs_port, X_XS_DROP]), y_t1_xs, max(sources + [x_xs_port, X_XS_DROP]), y_t1_xs,
         "XS", w=1.0)
    via(x_xs_port, y_t1_xs, 2, 3, "XS")
    wire("m3", x_xs_port, y_t1_xs, x_xs_port, Y_TOP - 0.5, "XS", w=1.0)
    label("m3", x_xs_port, Y_TOP - 0.3, "XS")
    drop("XS", X_XS_DROP, y_t1_xs, 2, "p")
    drop("drain", X_DRAIN_DROP, y_xs, 2, "p")

    # XG: T1's gate line down to the clamp, Rg and C_ac, and up to the port
    drop("XG", X_XG, y_xg, 4, "p")
    via(x_xg_port, y_xg, 2, 3, "XG")
    wire("m3", x_xg_port, y_xg, x_xg_port, Y_TOP - 0.5, "XG", w=1.0)
    label("m3", x_xg_port, Y_TOP - 0.3, "XG")

    # supply trunks
    wire("m4", X_VSS, Y_RAIL_VSS, X_VSS, Y_TOP - 0.75, "VSS", w=1.5)
    via(X_VSS, Y_RAIL_VSS, 1, 4, "VSS")
    via(X_VSS, TRACK_Y["VSS"], 3, 4, "VSS")
    tracks["VSS"].append(X_VSS)
    wire("m4", X_VDD, PWR_RAIL_VDD, X_VDD, Y_TOP - 0.75, "VDD", w=1.5)
    via(X_VDD, Y_RAIL_VDD, 1, 4, "VDD")
    label("m4", X_VSS, Y_TOP - 0.3, "VSS")
    label("m4", X_VDD, Y_TOP - 0.3, "VDD")

    # tracks, with the logic band's ports at the edges
    draw_tracks({"EN": [0.15], "IBIAS": [0.15], "CLKRAW": [X_RIGHT - 0.15]})
    label("m3", 0.15, TRACK_Y["EN"], "EN")
    label("m3", 0.15, TRACK_Y["IBIAS"], "IBIAS")
    label("m3", X_RIGHT - 0.15, TRACK_Y["CLKRAW"], "CLKRAW")

    check_shorts()
    top.transform(pya.DTrans(pya.DVector(0, -round(Y_RES - 0.3, 3))))  # the pull-downs' lower edge to y = 0.1
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    ly.write(OUT)
    bb = top.dbbox()
    print(f"wrote {OUT}: {bb.width():.1f} x {bb.height():.1f} um")


main()
