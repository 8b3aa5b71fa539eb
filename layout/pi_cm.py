"""Layout of the current-mode phase interpolator (spice/pi_cm.sp), written to build/gds/pi_cm.gds.

Work in progress beside the product interpolator: its extracted netlist does not
yet hold the interpolator rows (design notes, "The current-mode interpolator
drawn"), so no lane bench reads it.
"""

import sys
from pathlib import Path

import klayout.db as db

# device sizes, as in spice/pi_cm.sp (um); a device of width W with nf fingers
# is drawn as nf gates of W / nf
LENGTH = 0.15
INV_WN, INV_WP = 0.42, 1.0
NOR_WN, NOR_WP = 0.42, 1.0
UNIT_WIDTHS = [5.73, 4.92, 4.86, 5.15, 5.81, 6.45, 7.09, 8.01]
UNIT_L, UNIT_NF = 1.0, 2
SWITCH_W = 1.0
DIODE_W, DIODE_L, DIODE_NF = 4.0, 0.5, 2
DECAP_W, DECAP_L, DECAP_NF = 16.0, 4.0, 4
PAIR_W = 4.0
LOAD_W, LOAD_L = 4.0, 0.8
PRE_W, PRE_L, PRE_NF = 12.0, 0.5, 4
PRE_TAIL_W, PRE_TAIL_NF = 32.0, 8
CONV_W, CONV_L, CONV_NF = 4.0, 0.3, 2
CONV_TAIL_W, CONV_TAIL_NF = 32.0, 16
MIRROR_P_W, MIRROR_P_NF = 6.0, 2
MIRROR_N_W = 2.0
IDLE_W = 1.0

# res_high_po: body (l, w) and the length of poly beyond the body at each end
SUM_LOAD = (49.6, 5.73)
PRE_LOAD = (8.75, 1.41)
HEAD = 2.2

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET2_PIN = (69, 16)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

# row geometry (um)
CONTACT = 0.17
SD_MIN = 0.65             # diffusion between two gates
HALF_PITCH_MIN = 0.4      # keeps pins of neighbouring gates and drains apart
DIFF_END = 0.145          # outer edge of the diffusion from the last contact's centre
COLUMN_GAP = 0.6          # between the last and first contact of neighbouring columns
RAIL = 0.48
BAND = 0.65               # between the three rows of gate contacts
BAND_TO_DIFF = 0.335
TRACK_PITCH = 0.46
TRACK = 0.14
BUS_PITCH = 0.6
BUS = 0.2
STRAP = 1.2
SUPPLY_LINE = 1.0

VDD, VSS = "vddc", "vss"


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layers = {}
        self.layout = layout

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, x0, y0, x1, y1):
        self.shapes(layer).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, horizontal=False, count=1):
        for index in range(count):
            offset = 0.32 * (index - (count - 1) / 2)
            self.square(VIA1, x + offset if horizontal else x, y if horizontal else y + offset, 0.15)
        wide, narrow = 0.32 * count, 0.26
        if horizontal:
            self.rect(MET1, x, y, wide, narrow)
            self.rect(MET2, x, y, wide, narrow)
        else:
            self.rect(MET1, x, y, narrow, wide)
            self.rect(MET2, x, y, narrow, wide)

    def stack(self, x, y):
        self.rect(MET2, x, y, 0.28, 0.37)
        self.square(VIA2, x, y, 0.2)
        self.rect(MET3, x, y, 0.5, 0.5)

    def label(self, net, x, y, width, height):
        self.rect(MET2_PIN, x, y, width, height)
        self.shapes(MET2_LABEL).insert(db.Text(net, db.Trans(um(x), um(y))))


# device columns
# A column is a P strip over an N strip. Each strip lists its gates and the nets
# between them, left to right. Gates at the same place share one poly line when
# their nets agree.

def strip(gates, nets, width, length):
    """A strip's width is one number, or one for each gate where neighbouring
    devices of different widths share a source or drain."""
    widths = list(width) if isinstance(width, (list, tuple)) else [width] * len(gates)
    assert len(widths) == len(gates)
    return {"gates": list(gates), "nets": list(nets), "width": max(widths), "widths": widths, "length": length}


def diffusion_widths(s):
    """Width at each source or drain: the narrower of the two gates beside it."""
    widths = s["widths"]
    return [widths[0]] + [min(a, b) for a, b in zip(widths, widths[1:])] + [widths[-1]]


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def inverter(a, y, wn=INV_WN, wp=INV_WP, length=LENGTH, fingers=1):
    return {"p": strip([a] * fingers, alternate(VDD, y, fingers), wp / fingers, length),
            "n": strip([a] * fingers, alternate(VSS, y, fingers), wn / fingers, length)}


def pmos(drain, gate, source, width, length=LENGTH, fingers=1):
    return {"p": strip([gate] * fingers, alternate(source, drain, fingers), width / fingers, length), "n": None}


def nmos(drain, gate, source, width, length=LENGTH, fingers=1):
    return {"p": None, "n": strip([gate] * fingers, alternate(source, drain, fingers), width / fingers, length)}


class Row:
    """One row of columns on shared rails, with its wiring channel above."""

    def __init__(self, name, columns, ports, track_order=(), inner=(), right=(), axis=0,
                 wide=(), heights=(0.42, 0.42)):
        self.name = name
        # the column whose centre lines up with the cell's axis, or two columns
        # whose outer edges it halves
        self.axis = axis if isinstance(axis, tuple) else (axis, axis)
        # nets whose current needs two vias at each pin
        self.wide = set(wide)
        # least N and P heights, so that rows side by side share their rails
        self.heights = heights
        self.columns = columns
        self.ports = set(ports)
        self.track_order = list(track_order)
        # ports reached from above at one of their pins, not from the left edge
        self.inner = set(inner)
        # ports reached from the right edge
        self.right = set(right)

    def build(self, layout):
        cell = layout.create_cell(self.name)
        draw = Drawing(layout, cell)
        height_n = max([s["width"] for column in self.columns if (s := column["n"])] + [self.heights[0]])
        height_p = max([s["width"] for column in self.columns if (s := column["p"])] + [self.heights[1]])

        # vertical plan
        y_vss = RAIL / 2
        y_n_top = 0.8 + height_n
        y_lower = y_n_top + BAND_TO_DIFF
        y_middle = y_lower + BAND
        y_upper = y_middle + BAND
        y_p_bottom = y_upper + BAND_TO_DIFF
        y_p_top = y_p_bottom + height_p
        y_vdd = y_p_top + 0.505
        self.y_vss, self.y_vdd = y_vss, y_vdd

        # horizontal plan
        cursor = 0.8
        placed = []
        for column in self.columns:
            length = max(s["length"] for s in (column["p"], column["n"]) if s)
            count = max(len(s["gates"]) for s in (column["p"], column["n"]) if s)
            for s in (column["p"], column["n"]):
                if s:
                    assert s["length"] == length and len(s["gates"]) == count, column
            half = max(HALF_PITCH_MIN, (length + SD_MIN) / 2)
            half = round(half * 200) / 200
            sd_x = [cursor + 2 * half * index for index in range(count + 1)]
            gate_x = [x + half for x in sd_x[:-1]]
            placed.append((column, sd_x, gate_x, half, length))
            cursor = sd_x[-1] + COLUMN_GAP
        x_left, x_right = 0.0, cursor + 0.2
        first_sd, last_sd = placed[self.axis[0]][1], placed[self.axis[1]][1]
        self.axis_x = snap((first_sd[0] + last_sd[-1]) / 2)
        self.width = x_right

        # pins: (net, x, y); wiring of each pin to the channel is added below
        pins = []
        terminal_count = {}

        def count(net):
            terminal_count[net] = terminal_count.get(net, 0) + 1

        for column, sd_x, gate_x, half, length in placed:
            for s in (column["p"], column["n"]):
                if s:
                    for net in s["nets"]:
                        count(net)
                    for net in s["gates"]:
                        count(net)
                        count(net)

        def needs_pin(net):
            return net in self.ports or terminal_count.get(net, 0) > 1

        for column, sd_x, gate_x, half, length in placed:
            p, n = column["p"], column["n"]
            used_x = set()

            # diffusion, contacts and source straps
            for s, kind in ((p, "p"), (n, "n")):
                if not s:
                    continue
                def extent(width):
                    if kind == "p":
                        return y_p_bottom, y_p_bottom + width
                    return y_n_top - width, y_n_top

                # one box for each run of gates of one width
                start = 0
                for index, width in enumerate(s["widths"]):
                    if index + 1 == len(s["widths"]) or s["widths"][index + 1] != width:
                        draw.box(DIFF, sd_x[start] - DIFF_END, extent(width)[0],
                                 sd_x[index + 1] + DIFF_END, extent(width)[1])
                        start = index + 1

                for x, net, width in zip(sd_x, s["nets"], diffusion_widths(s)):
                    y0, y1 = extent(width)
                    contacts = max(1, int((width - 0.12 + CONTACT) / 0.34 + 1e-9))
                    y_mid = snap((y0 + y1) / 2)
                    contact_y = [y_mid + 0.34 * (k - (contacts - 1) / 2) for k in range(contacts)]
                    li_low = min(contact_y) - 0.165
                    li_high = max(contact_y) + 0.165
                    if li_high - li_low < 0.41:
                        li_low, li_high = y_mid - 0.205, y_mid + 0.205
                    for y in contact_y:
                        draw.square(LICON, x, y, CONTACT)
                    rail = VDD if kind == "p" else VSS
                    if net == rail:
                        if kind == "p":
                            draw.box(LI, x - 0.085, li_low, x + 0.085, y_vdd)
                        else:
                            draw.box(LI, x - 0.085, y_vss, x + 0.085, li_high)
                        continue
                    assert net not in (VDD, VSS), (self.name, net)
                    draw.box(LI, x - 0.085, li_low, x + 0.085, li_high)
                    if not needs_pin(net):
                        continue
                    mcons = max(1, int((li_high - li_low - 0.2 - CONTACT) / 0.36 + 1e-9) + 1)
                    mcon_y = [snap(y_mid + 0.36 * (k - (mcons - 1) / 2)) for k in range(mcons)]
                    for y in mcon_y:
                        draw.square(MCON, x, y, CONTACT)
                    m1_low = min(mcon_y) - 0.145
                    m1_high = max(mcon_y) + 0.145
                    if m1_high - m1_low < 0.37:
                        m1_low, m1_high = y_mid - 0.185, y_mid + 0.185
                    draw.box(MET1, x - 0.115, m1_low, x + 0.115, m1_high)

            # A node that only joins fingers of this column, with sources alone
            # between them, is a bar of metal 1 and needs no pin.
            p_y = [snap(y_p_bottom + width / 2) for width in diffusion_widths(p)] if p else [None] * len(sd_x)
            n_y = [snap(y_n_top - width / 2) for width in diffusion_widths(n)] if n else [None] * len(sd_x)
            local = set()
            for s, rail, ys in ((p, VDD, p_y), (n, VSS, n_y)):
                if not s:
                    continue
                for net in set(s["nets"]) - {VDD, VSS}:
                    places = [index for index, name in enumerate(s["nets"]) if name == net]
                    between = set(s["nets"][places[0]:places[-1] + 1]) - {net}
                    if (len(places) > 1 and net not in self.ports and terminal_count[net] == len(places)
                            and between <= {rail}):
                        local.add(net)
                        y = ys[places[0]]
                        assert all(ys[index] == y for index in places), (self.name, net)
                        draw.box(MET1, sd_x[places[0]], y - 0.13, sd_x[places[-1]], y + 0.13)

            # drains shared by P and N: one strip, one pin
            column_pins = []
            for index, x in enumerate(sd_x):
                p_net = p["nets"][index] if p else None
                n_net = n["nets"][index] if n else None
                p_pin = p_net is not None and p_net != VDD and needs_pin(p_net) and p_net not in local
                n_pin = n_net is not None and n_net != VSS and needs_pin(n_net) and n_net not in local
                y_p, y_n = p_y[index], n_y[index]
                if p_pin and n_pin:
                    assert p_net == n_net, (self.name, index, p_net, n_net)
                    draw.box(MET1, x - 0.115, y_n, x + 0.115, y_p)
                    column_pins.append((p_net, x, y_n, "both"))
                elif p_pin:
                    column_pins.append((p_net, x, y_p, "p"))
                elif n_pin:
                    column_pins.append((n_net, x, y_n, "n"))

            # Drains of one net in one column share a single pin, joined by a bar
            # of metal 1 where only source straps lie between them.
            for net in dict.fromkeys(pin[0] for pin in column_pins):
                own = [pin for pin in column_pins if pin[0] == net]
                ys = {pin[2] for pin in own}
                if len(own) > 1 and len(ys) == 1:
                    y = ys.pop()
                    low, high = own[0][1], own[-1][1]
                    side = "p" if p and y == p_y[sd_x.index(own[0][1])] else "n"
                    blocked = [pin for pin in column_pins if pin[0] != net and low < pin[1] < high
                               and pin[3] in (side, "both")]
                    blocked += [x for x, p_net, n_net in zip(sd_x, p["nets"] if p else [None] * len(sd_x),
                                                           n["nets"] if n else [None] * len(sd_x))
                                if low < x < high and (p_net in local or n_net in local)]
                    if not blocked:
                        draw.box(MET1, low, y - 0.13, high, y + 0.13)
                        own = [own[len(own) // 2]]
                for pin in own:
                    pins.append(pin[:3])
                    used_x.add(round(pin[1], 3))

            # gates; neighbouring fingers of one net share a poly bar and one contact
            keys = [(p["gates"][index] if p else None, n["gates"][index] if n else None)
                    for index in range(len(gate_x))]
            skipped = set()
            start = 0
            while start < len(keys):
                end = start
                while end + 1 < len(keys) and keys[end + 1] == keys[start]:
                    end += 1
                p_gate, n_gate = keys[start]
                if end > start and (p_gate == n_gate or p_gate is None or n_gate is None):
                    band = y_middle if p_gate == n_gate else (y_upper if n_gate is None else y_lower)
                    pad = max(0.27, length)
                    draw.box(POLY, gate_x[start] - pad / 2, band - 0.165, gate_x[end] + pad / 2, band + 0.165)
                    # a mirrored column rounds the other way, so it stays a mirror image
                    middle = (start + end) // 2 if column.get("mirrored") else (start + end + 1) // 2
                    skipped |= set(range(start, end + 1)) - {middle}
                start = end + 1
            for index, x in enumerate(gate_x):
                p_gate = p["gates"][index] if p else None
                n_gate = n["gates"][index] if n else None
                bottom = y_n_top - n["widths"][index] - 0.13 if n else None
                top = y_p_bottom + p["widths"][index] + 0.13 if p else None
                contacts = []
                if p_gate is not None and p_gate == n_gate:
                    draw.box(POLY, x - length / 2, bottom, x + length / 2, top)
                    contacts.append((p_gate, y_middle))
                else:
                    if p_gate is not None:
                        draw.box(POLY, x - length / 2, y_upper - 0.165, x + length / 2, top)
                        contacts.append((p_gate, y_upper))
                    if n_gate is not None:
                        draw.box(POLY, x - length / 2, bottom, x + length / 2, y_lower + 0.165)
                        contacts.append((n_gate, y_lower))
                if index in skipped:
                    continue
                for net, y in contacts:
                    draw.rect(POLY, x, y, max(0.27, length), 0.33)
                    draw.square(LICON, x, y, CONTACT)
                    draw.rect(LI, x, y, 0.17, 0.41)
                    draw.square(MCON, x, y, CONTACT)
                    draw.rect(MET1, x, y, 0.26, 0.36)
                if len(contacts) == 2:
                    # P and N gates of two nets at one place: the P gate's pin moves
                    # to a free neighbouring drain position in the upper band
                    for shifted in (x + half, x - half) if column.get("mirrored") else (x - half, x + half):
                        if round(shifted, 3) not in used_x:
                            break
                    else:
                        raise ValueError(f"{self.name}: no room for the gate pin at {x:.3f}")
                    draw.box(MET1, min(x, shifted) - 0.13, y_upper - 0.13, max(x, shifted) + 0.13, y_upper + 0.13)
                    pins.append((contacts[0][0], shifted, y_upper))
                    used_x.add(round(shifted, 3))
                    pins.append((contacts[1][0], x, y_lower))
                    used_x.add(round(x, 3))
                else:
                    pins.append((contacts[0][0], x, contacts[0][1]))
                    used_x.add(round(x, 3))

        xs = sorted(round(x, 3) for _, x, _ in pins)
        for first, second in zip(xs, xs[1:]):
            assert second - first >= 0.399, (self.name, first, second)

        # implants, well, taps and rails
        draw.box(NSDM, x_left, y_n_top - height_n - 0.125, x_right, y_n_top + 0.125)
        draw.box(PSDM, x_left, y_p_bottom - 0.125, x_right, y_p_top + 0.125)
        draw.box(NPC, x_left, y_lower - 0.185, x_right, y_upper + 0.185)
        draw.box(NWELL, x_left - 0.3, y_p_bottom - 0.3, x_right + 0.3, y_vdd + 0.45)
        for y, implant in ((y_vss, PSDM), (y_vdd, NSDM)):
            draw.box(TAP, x_left + 0.1, y - 0.205, x_right - 0.1, y + 0.205)
            draw.box(implant, x_left - 0.025, y - 0.33, x_right + 0.025, y + 0.33)
            draw.box(LI, x_left + 0.1, y - 0.165, x_right - 0.1, y + 0.165)
            draw.box(MET1, x_left, y - RAIL / 2, x_right, y + RAIL / 2)
            x = x_left + 0.3
            while x < x_right - 0.3:
                draw.square(LICON, x, y, CONTACT)
                draw.square(MCON, x, y, CONTACT)
                x += 0.51

        # channel: one track for each net, every pin on a vertical to it; nets
        # grouped in track_order share a track
        groups = list(self.track_order)
        placed_nets = {net for group in groups for net in group}
        groups += [(net,) for net in sorted({net for net, _, _ in pins} - placed_nets)]
        y_channel = y_vdd + RAIL / 2 + 0.6
        self.tracks = {}
        self.supply_tracks = []
        for index, group in enumerate(groups):
            y = y_channel + index * TRACK_PITCH
            spans = []
            for net in group:
                xs = [x for name, x, _ in pins if name == net]
                if not xs and net not in (VDD, VSS):
                    continue
                self.tracks[net] = y
                if net in (VDD, VSS):
                    self.supply_tracks.append((net, y))
                    # supply tracks run the whole row, so they also shield their neighbours
                    low, high = x_left, x_right
                else:
                    low, high = min(xs), max(xs)
                if net in self.ports and net not in self.inner:
                    if net in self.right:
                        high = x_right
                    else:
                        low = x_left
                for other_low, other_high in spans:
                    assert high + 0.16 < other_low - 0.3 or low - 0.16 > other_high + 0.3, (self.name, group)
                spans.append((low - 0.16, high + 0.16))
                draw.box(MET1, low - 0.16, y - TRACK / 2, high + 0.16, y + TRACK / 2)
                vias = 2 if net in self.wide else 1
                for name, x, y_pin in pins:
                    if name == net:
                        draw.via1(x, y_pin, count=vias)
                        draw.box(MET2, x - 0.07, y_pin, x + 0.07, y)
                        draw.via1(x, y, horizontal=True, count=vias)
                # A diode's gate and drain pins sit one pitch apart, too close for
                # two via pads, so the pads are joined.
                own = sorted(x for name, x, _ in pins if name == net)
                for first, second in zip(own, own[1:]):
                    if second - first < 0.7:
                        draw.box(MET1, first, y - 0.13, second, y + 0.13)
                        draw.box(MET2, first, y - 0.13, second, y + 0.13)
        self.height = y_channel + len(groups) * TRACK_PITCH + 0.6
        self.pin_x = {net: sorted(x for name, x, _ in pins if name == net) for net in self.inner}
        self.pins = pins
        self.cell = cell
        return cell




def nor2(a, b, y, wn=NOR_WN, wp=NOR_WP):
    return {"p": strip([a, b], [VDD, y + "_m", y], wp, LENGTH),
            "n": strip([a, b], [y, VSS, y], wn, LENGTH)}


def mirror(column):
    flipped = dict(column)
    for side in ("p", "n"):
        if s := column[side]:
            flipped[side] = dict(s, gates=s["gates"][::-1], nets=s["nets"][::-1], widths=s["widths"][::-1])
    flipped["mirrored"] = True
    return flipped


def mirror_half(columns):
    return [mirror(column) for column in columns[::-1]]


# rows

SELECTS = ["sx0b", "sy1b", "sx2b", "sy3b"]
TAILS = [f"tail{index}" for index in range(4)]
SHARED_HEIGHTS = (PAIR_W, NOR_WP)


def decode_row():
    # placed beside the summing row, on the same rails, with every net leaving
    # to the right
    columns = [inverter("en", "enb")]
    for name, a, b in (("sx0b", "piq0", "piq3"), ("sx2b", "piq1", "piq2"),
                       ("sy1b", "piq0", "piq1"), ("sy3b", "piq2", "piq3")):
        columns.append(nor2(a, b, name))
    columns += [inverter(f"piq{index}", f"piqb{index}") for index in range(4)]
    nets = ([f"piq{index}" for index in range(4)] + [f"piqb{index}" for index in range(4)] + SELECTS + ["en", "enb"])
    tracks = [("en",), ("enb",), ("piq0",), ("piq1",), ("piq2",), ("piq3",),
              ("sx0b",), ("sy1b",), ("sx2b",), ("sy3b",)]
    return Row("pi_cm_decode", columns, nets + [VDD, VSS], tracks, right=nets, heights=SHARED_HEIGHTS)


def unit_columns(index):
    """A unit's decode, outermost first, for the left half."""
    if index < 7:
        on_x, on_y = f"pit{index}", f"pitb{index}"
        inputs = [(on_x, "sx0b"), (on_y, "sy1b"), (on_x, "sx2b"), (on_y, "sy3b")]
        columns = [inverter(on_x, on_y)]
    else:
        inputs = [(f"piqb{select}", VSS) for select in range(4)]
        columns = []
    gates = [switch_gate(index, select) for select in range(4)]
    return columns + [nor2(a, b, gate) for (a, b), gate in zip(inputs, gates)]


def switch_gate(unit, tail):
    return f"u{unit}_g{tail}"


def switch_strip(units, tails):
    """The switches of four units on one strip. Two units take eight gates
    between their drains and the four tails, in the order given, so every tail
    lies on both halves of the block."""
    first, second, third, fourth = tails
    gates, nets = [], [f"tail{first}"]
    for a, b in (units[:2], units[2:]):
        gates += [switch_gate(a, first), switch_gate(a, second), switch_gate(b, second), switch_gate(b, third),
                  switch_gate(a, third), switch_gate(a, fourth), switch_gate(b, fourth), switch_gate(b, first)]
        nets += [f"ud{a}", f"tail{second}", f"ud{b}", f"tail{third}", f"ud{a}", f"tail{fourth}", f"ud{b}",
                 f"tail{first}"]
    return {"p": None, "n": strip(gates, nets, SWITCH_W, LENGTH)}


def unit_sources(units):
    # a grounded dummy finger at the outer end, dropped by LVS
    gates, nets, widths = [VSS], [VSS, VSS], [UNIT_WIDTHS[units[0]] / UNIT_NF]
    for index in units:
        gates += ["ibias"] * UNIT_NF
        nets += [f"ud{index}", VSS]
        widths += [UNIT_WIDTHS[index] / UNIT_NF] * UNIT_NF
    return {"p": None, "n": strip(gates, nets, widths, UNIT_L)}


def units_row():
    # All 32 switches form one block on the axis, right under the pairs, so the
    # tails stay short. Each pair's tail meets the block near the pair, tail0 and
    # tail1 on the left and tail2 and tail3 on the right. The sources sit beside
    # the block and the decode further out.
    left, right = [], []
    for index in range(4):
        left += unit_columns(index)
    for index in range(4, 8):
        right += unit_columns(index)
    columns = (left + [nmos("ibias", "ibias", VSS, DIODE_W, DIODE_L, DIODE_NF), unit_sources(range(4)),
                       switch_strip(range(4), (3, 0, 1, 2)), mirror(switch_strip(range(4, 8), (1, 2, 3, 0))),
                       mirror(unit_sources(range(4, 8)))] + mirror_half(right))
    axis = (len(left) + 2, len(left) + 3)
    pits = [f"pit{index}" for index in range(7)]
    piqb = [f"piqb{index}" for index in range(4)]
    ports = pits + piqb + SELECTS + ["ibias", VDD, VSS]
    # Tails lowest, so their pins' verticals are short, between ground tracks.
    # ibias runs between ground tracks too.
    tracks = ([(VSS,), ("tail0",), (VSS,), ("tail1",), (VSS,), ("tail2",), (VSS,), ("tail3",), (VSS,)]
              + [(f"ud{index}", f"ud{index + 4}") for index in range(4)]
              + [(switch_gate(index, select), switch_gate(index + 4, select))
                 for index in range(4) for select in range(4)]
              + [(VSS,), ("ibias",), (VSS,)] + [(net,) for net in SELECTS]
              + [("pit0", "pit4"), ("pit1", "pit5"), ("pit2", "pit6"), ("pit3", "piqb0"), ("piqb1",), ("piqb2",),
                 ("piqb3",), tuple(f"pitb{index}" for index in range(7))])
    # One via at each tail pin: a pin carries two units' current, 100 uA at most,
    # and its neighbours' verticals lie one gate pitch away, too near for two.
    return Row("pi_cm_units", columns, ports, tracks, right=["pit4", "pit5", "pit6"] + piqb + SELECTS,
               inner=TAILS, axis=axis)


def sum_row():
    # Mirror image about the preamplifier's tail, sumn's devices on the left and
    # sump's on the right, so the summing nodes see the same wiring. Two pairs
    # share one strip and its middle drain, which leaves three drains on each
    # summing node, and every clock phase lies beside both nodes.
    decap = nmos(VSS, "ibias", VSS, DECAP_W / 2, DECAP_L, DECAP_NF // 2)
    left = [decap, nmos(VSS, "sumn", VSS, LOAD_W, LOAD_L),
            {"p": None, "n": strip(["ci", "cib", "cqb", "cq"], ["sumn", "tail0", "sump", "tail1", "sumn"], PAIR_W,
                                   LENGTH)},
            nmos("ap", "sumn", "pt", PRE_W, PRE_L, PRE_NF)]
    right = [{"p": None, "n": strip(["cq", "cqb", "cib", "ci"], ["sump", "tail3", "sumn", "tail2", "sump"], PAIR_W,
                                    LENGTH)},
             mirror(nmos(VSS, "sump", VSS, LOAD_W, LOAD_L)), mirror(decap)]
    # The tail's drain is its middle strip, so that its pin lies on the axis.
    columns = (left + [nmos(VSS, "ibias", "pt", PRE_TAIL_W, PRE_L, PRE_TAIL_NF),
                       mirror(nmos("an", "sump", "pt", PRE_W, PRE_L, PRE_NF))] + right)
    ports = ["ci", "cib", "cq", "cqb", "ibias", "ap", "an", "sump", "sumn", VDD, VSS] + TAILS
    # Short verticals for the summing nodes and clocks, which lie side by side in
    # the pair strips, and ground tracks between the quiet and the moving nets.
    # The tails take the topmost tracks, where they climb to the switch block
    # above, tail0 and tail2 on one track and tail1 and tail3 on the next.
    tracks = [(VSS,), ("ibias",), (VSS,), ("sumn",), (VSS,), ("sump",), (VSS,), ("ci",), ("cib",), ("cq",), ("cqb",),
              ("pt",), ("ap", "an"), (VSS,), ("tail0", "tail2"), (VSS,), ("tail1", "tail3"), (VSS,)]
    return Row("pi_cm_sum", columns, ports, tracks, inner=["sumn", "sump", "ap", "an"] + TAILS, axis=len(left),
               wide=TAILS, heights=SHARED_HEIGHTS)


def conversion_row():
    # The output chain sits in the middle, its two halves side by side, so the
    # ties, keepers and drivers that join them stay short. Each converter half
    # lies outside its own half of the chain, its output stage innermost.
    def converter(side):
        """outermost column first; the n half is drawn as its mirror image"""
        if side == "p":
            gate, own, other, amp, fold = "ap", "x1", "x2", "ampp", "fp"
            idle = [pmos(amp, VDD, VDD, IDLE_W), nmos(amp, "enb", VSS, IDLE_W)]
        else:
            gate, own, other, amp, fold = "an", "x2", "x1", "ampn", "fn"
            idle = [pmos(amp, "en", VDD, IDLE_W), nmos(amp, VSS, VSS, IDLE_W)]
        return ([nmos(VSS, "ibias", "ct", CONV_TAIL_W / 2, PRE_L, CONV_TAIL_NF // 2),
                 nmos(own, gate, "ct", CONV_W, CONV_L, CONV_NF),
                 pmos(own, own, VDD, MIRROR_P_W, fingers=MIRROR_P_NF),
                 nmos(fold, fold, VSS, MIRROR_N_W), nmos(amp, fold, VSS, MIRROR_N_W),
                 pmos(amp, own, VDD, MIRROR_P_W, fingers=MIRROR_P_NF)]
                + idle + [pmos(fold, other, VDD, MIRROR_P_W, fingers=MIRROR_P_NF)])

    def chain(side):
        """outermost column first, ties innermost"""
        if side == "p":
            amp, out1, tie1, out2, tie2 = "ampp", "a1", "b1", "a2", "b2"
            drive = [inverter(out2, "ckpib", 4.0, 11.6, fingers=4), inverter("ckpi", "ckpib", 1.5, 4.2, fingers=2)]
        else:
            amp, out1, tie1, out2, tie2 = "ampn", "b1", "a1", "b2", "a2"
            # 6.5 um in eight fingers, alternately 0.815 and 0.81 wide, to stay on grid
            driver = inverter(out2, "ckpi", 6.5, 18.4, fingers=8)
            driver["n"] = strip(driver["n"]["gates"], driver["n"]["nets"], [0.815, 0.81] * 4, LENGTH)
            drive = [driver, inverter("ckpib", "ckpi", 1.5, 4.2, fingers=2)]
        return ([inverter(amp, out1, 0.84, 2.0, fingers=2), inverter(out1, out2, 2.0, 5.0, fingers=2)]
                + drive + [inverter(out2, tie2, 1.0, 2.5), inverter(out1, tie1, 0.42, 1.0)])

    left = converter("p") + chain("p")
    columns = left + mirror_half(converter("n") + chain("n"))
    ports = ["ap", "an", "ibias", "en", "enb", "ckpi", "ckpib", VDD, VSS]
    # The chain's nets take the lowest tracks, for short verticals, each between
    # a supply track of each kind, as its twin's. Twins whose spans do not meet
    # share a track. ibias runs on top between ground tracks, so no signal's
    # vertical crosses it.
    tracks = [("ampp", "ampn"), (VDD,), ("a1",), (VSS,), ("b1",), (VDD,), ("a2",), (VSS,), ("b2",), (VDD,),
              ("ckpib",), (VSS,), ("ckpi",), (VDD,), ("fp", "fn"), (VSS,), ("x1",), (VDD,), ("x2",), (VSS,),
              ("ct",), ("enb",), ("en",), (VSS,), ("ibias",), (VSS,), ("ap", "an")]
    return Row("pi_cm_conversion", columns, ports, tracks, right=["ckpi", "en", "enb"], inner=["ap", "an"],
               axis=(0, len(columns) - 1))


# resistors

def resistor(draw, x_body, y, length, width):
    """A straight res_high_po along x, its body from x_body for length, centred
    on y; returns the centres of its left and right heads."""
    x_end = x_body + length
    draw.box(POLY, x_body - HEAD, y - width / 2, x_end + HEAD, y + width / 2)
    draw.box(POLY_RES, x_body, y - width / 2, x_end, y + width / 2)
    heads = []
    for x0, x1 in ((x_body - HEAD, x_body), (x_end, x_end + HEAD)):
        # contact slots of 0.19 by 2.0 along the resistor
        slots = int((width - 0.2 + 0.35) / 0.54 + 1e-9)
        for index in range(slots):
            y_slot = y + 0.54 * (index - (slots - 1) / 2)
            draw.box(LICON, x0 + 0.1, y_slot - 0.095, x1 - 0.1, y_slot + 0.095)
        draw.box(LI, x0, y - width / 2, x1, y + width / 2)
        columns = int((HEAD - 0.4 - CONTACT) / 0.36 + 1e-9) + 1
        rows = int((width - 0.4 - CONTACT) / 0.36 + 1e-9) + 1
        for column in range(columns):
            for row in range(rows):
                draw.square(MCON, snap((x0 + x1) / 2 + 0.36 * (column - (columns - 1) / 2)),
                            snap(y + 0.36 * (row - (rows - 1) / 2)), CONTACT)
        draw.box(MET1, x0, y - width / 2, x1, y + width / 2)
        heads.append((snap((x0 + x1) / 2), y))
    return heads


def resistor_pair(draw, x_axis, x_inner, y, length, width):
    """Two resistors in line, mirrored about x_axis, with their inner heads
    centred x_inner from it; returns the (outer, inner) heads of each."""
    x_body = x_axis - x_inner - HEAD / 2 - length
    left = resistor(draw, x_body, y, length, width)
    right = resistor(draw, 2 * x_axis - x_body - length, y, length, width)
    x0, x1 = x_body - HEAD, 2 * x_axis - x_body + HEAD
    draw.box(RPM, x0 - 0.3, y - width / 2 - 0.3, x1 + 0.3, y + width / 2 + 0.3)
    draw.box(PSDM, x0 - 0.2, y - width / 2 - 0.2, x1 + 0.2, y + width / 2 + 0.2)
    draw.box(NPC, x0 - 0.1, y - width / 2 - 0.1, x1 + 0.1, y + width / 2 + 0.1)
    return left, right[::-1]


# top level

PORTS = ["ci", "cq", "cib", "cqb", "piq0", "piq1", "piq2", "piq3", "pit0", "pit1", "pit2", "pit3",
         "pit4", "pit5", "pit6", "en", "ibias", "ckpi", "ckpib", VDD, VSS]
ROW_GAP = 1.0
BAND_MARGIN = 2.0
DECODE_GAP = 2.4


def summing_drain(row, net):
    """the drain of a summing node nearest the axis, where its load connects"""
    own = [(x, y) for name, x, y in row.pins if name == net]
    low = min(y for _, y in own)
    return min(((x, y) for x, y in own if y == low), key=lambda pin: abs(pin[0] - row.axis_x))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pi_cm")
    draw = Drawing(layout, top)

    units, conversion, summing, decode = units_row(), conversion_row(), sum_row(), decode_row()
    for row in (units, conversion, summing, decode):
        row.build(layout)

    # Rows bottom to top: conversion, the preamplifier's loads, the summing
    # loads, the summing row with the decode row beside it, and the units. The
    # units, conversion and summing rows and both loads are centred on one axis.
    sumn_pin = summing_drain(summing, "sumn")
    sum_gap = snap(summing.axis_x - sumn_pin[0])
    sum_load_half = sum_gap + HEAD / 2 + SUM_LOAD[0] + HEAD
    x_axis = snap(max([row.axis_x for row in (units, conversion, summing)] + [sum_load_half]))
    placements = {}
    placements[conversion.name] = (conversion, snap(x_axis - conversion.axis_x), 0.0)
    y = conversion.height + ROW_GAP
    y_pre_loads = y + BAND_MARGIN + PRE_LOAD[1] / 2
    y_pre_line = y_pre_loads + PRE_LOAD[1] / 2 + 1.0 + SUPPLY_LINE / 2
    y_sum_loads = y_pre_line + SUPPLY_LINE / 2 + BAND_MARGIN + SUM_LOAD[1] / 2
    y_sum_line = y_sum_loads + SUM_LOAD[1] / 2 + 1.0 + SUPPLY_LINE / 2
    y = y_sum_line + SUPPLY_LINE / 2 + BAND_MARGIN
    x_sum = snap(x_axis - summing.axis_x)
    placements[summing.name] = (summing, x_sum, y)
    placements[decode.name] = (decode, x_sum + summing.width + DECODE_GAP, y)
    y += max(summing.height, decode.height) + ROW_GAP
    placements[units.name] = (units, snap(x_axis - units.axis_x), y)
    height = y + units.height + 0.5
    for row, x0, y0 in placements.values():
        top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(um(x0), um(y0))))

    def track(row, net):
        _, x0, y0 = placements[row.name]
        return y0 + row.tracks[net]

    def pins(row, net):
        _, x0, _ = placements[row.name]
        return [x0 + x for x in row.pin_x[net]]

    def clear(row, net, x):
        """True when no other net's pin vertical, rising past the net's track,
        lies too near x for a via there"""
        _, x0, _ = placements[row.name]
        return all(name == net or row.tracks.get(name, 0) <= row.tracks[net] or abs(x0 + x_pin - x) >= 0.45
                   for name, x_pin, _ in row.pins)

    def reach(row, net, x, count=1):
        """carries a net's track to x and puts a via on it there"""
        y_track = track(row, net)
        near = min(pins(row, net), key=lambda x_pin: abs(x_pin - x))
        assert clear(row, net, x), (row.name, net, x)
        draw.box(MET1, min(near, x) - 0.16, y_track - TRACK / 2, max(near, x) + 0.16, y_track + TRACK / 2)
        draw.via1(x, y_track, horizontal=True, count=count)
        return y_track

    # preamplifier loads and outputs
    # Each output climbs on metal 3 from the converter's input to the
    # preamplifier's drain nearest the axis, through its load's inner head.
    x_ap, x_an = max(pins(summing, "ap")), min(pins(summing, "an"))
    (ap_outer, ap_inner), (an_outer, an_inner) = resistor_pair(
        draw, x_axis, x_axis - x_ap, y_pre_loads, *PRE_LOAD)
    for net, x, head in (("ap", x_ap, ap_inner), ("an", x_an, an_inner)):
        assert abs(head[0] - x) < 0.01, (net, head, x)
        y_low = reach(conversion, net, x)
        y_high = reach(summing, net, x)
        for y_stack in (y_low, head[1], y_high):
            draw.stack(x, y_stack)
        draw.via1(x, head[1])
        draw.box(MET3, x - 0.2, y_low - 0.2, x + 0.2, y_high + 0.2)

    # The summing loads lie below the summing row and reach up to a drain of
    # their own node on metal 2, crossing only its ground rail.
    (sumn_outer, sumn_inner), (sump_outer, sump_inner) = resistor_pair(
        draw, x_axis, sum_gap, y_sum_loads, *SUM_LOAD)
    _, _, y_sum = placements[summing.name]
    for net, head in (("sumn", sumn_inner), ("sump", sump_inner)):
        x_pin, y_pin = summing_drain(summing, net)
        assert abs(x_sum + x_pin - head[0]) < 0.01, (net, head, x_pin)
        draw.via1(head[0], head[1])
        draw.box(MET2, head[0] - 0.14, head[1], head[0] + 0.14, y_sum + y_pin)

    # Each tail climbs from its pair's track to the nearest of its own drains
    # in the switch block whose vertical clears the summing row's pins, on
    # metal 2 past the units row's ground rail.
    _, x_units, y_units = placements[units.name]
    for net in TAILS:
        x_pair = pins(summing, net)[0]
        x, y_pin = min(((x_units + x, y_units + y) for name, x, y in units.pins
                        if name == net and clear(summing, net, x_units + x)),
                       key=lambda pin: abs(pin[0] - x_pair))
        y_track = reach(summing, net, x, count=2)
        draw.box(MET2, x - 0.1, y_track, x + 0.1, y_pin)

    # The summing row takes its supplies through the decode row's rails, and its
    # shield track drops to its own ground rail just beyond its right end.
    _, x_decode, y_shared = placements[decode.name]
    for net, y_rail in ((VDD, summing.y_vdd), (VSS, summing.y_vss)):
        assert abs(y_rail - (decode.y_vdd if net == VDD else decode.y_vss)) < 1e-6, net
        draw.box(MET1, x_sum + summing.width - 0.3, y_shared + y_rail - RAIL / 2, x_decode + 0.3,
                 y_shared + y_rail + RAIL / 2)
    x_shield = x_sum + summing.width + 1.6
    shields = [y_shared + y_track for net, y_track in summing.supply_tracks]
    for y_shield in shields:
        draw.box(MET1, x_sum + summing.width - 0.3, y_shield - TRACK / 2, x_shield + 0.16, y_shield + TRACK / 2)
        draw.via1(x_shield, y_shield, horizontal=True)
    draw.via1(x_shield, y_shared + summing.y_vss)
    draw.box(MET2, x_shield - 0.1, y_shared + summing.y_vss, x_shield + 0.1, max(shields))

    # Buses on both sides, one vertical line for each net that leaves a row,
    # placed alike about the axis. ckpi and ckpib take the innermost lines.
    rows = list(placements.values())
    left_nets, right_nets = ["ckpib"], ["ckpi"]
    for row, _, _ in rows:
        for net in row.tracks:
            if net in row.ports and net not in row.inner and net not in (VDD, VSS):
                side = right_nets if net in row.right else left_nets
                if net not in side:
                    side.append(net)
    assert not set(left_nets) & set(right_nets), set(left_nets) & set(right_nets)
    x_min = min(x0 for _, x0, _ in rows)
    x_max = max([x0 + row.width for row, x0, _ in rows] + [sump_outer[0] + HEAD / 2 + 1.0])
    half = max(x_axis - x_min, x_max - x_axis)
    left_x = [x_axis - half - 1.0 - index * BUS_PITCH for index in range(len(left_nets))]
    right_x = [x_axis + half + 1.0 + index * BUS_PITCH for index in range(len(right_nets))]
    for name, x in zip(left_nets + right_nets, left_x + right_x):
        ys = []
        for row, x0, y0 in rows:
            if name in row.tracks and name in row.ports and name not in row.inner:
                y_track = y0 + row.tracks[name]
                if row is summing and x > x_axis:
                    # over the decode row on metal 3
                    edge = x0 + row.width
                    draw.box(MET1, edge - 0.3, y_track - TRACK / 2, edge + 0.56, y_track + TRACK / 2)
                    draw.via1(edge + 0.4, y_track, horizontal=True)
                    draw.box(MET2, edge + 0.4, y_track - 0.13, edge + 1.0, y_track + 0.13)
                    draw.stack(edge + 1.0, y_track)
                    draw.box(MET3, edge + 1.0, y_track - 0.2, x, y_track + 0.2)
                    draw.stack(x, y_track)
                else:
                    edge = x0 + row.width if x > x_axis else x0
                    draw.box(MET1, min(x, edge) - 0.16, y_track - TRACK / 2, max(x, edge) + 0.16, y_track + TRACK / 2)
                    draw.via1(x, y_track, horizontal=True)
                ys.append(y_track)
        low, high = min(ys) - 0.5, max(ys) + 0.5
        draw.box(MET2, x - BUS / 2, low, x + BUS / 2, high)
        if name in PORTS:
            draw.label(name, x, low + 0.3, BUS, 0.4)

    # supply straps on the right
    strap_left = right_x[-1] + BUS / 2 + 1.0
    strap_x = {VDD: strap_left + STRAP / 2, VSS: strap_left + STRAP + 1.0 + STRAP / 2}
    for net, x in strap_x.items():
        draw.box(MET2, x - STRAP / 2, -0.5, x + STRAP / 2, height)
        draw.label(net, x, -0.2, STRAP, 0.4)

    def strap_vias(x, y):
        for offset in (-0.32, 0.0, 0.32):
            for row_offset in (-0.25, 0.25):
                draw.square(VIA1, x + offset, y + row_offset, 0.15)

    for row, x0, y0 in rows:
        if row is summing:
            continue
        for net, y_rail in ((VDD, row.y_vdd), (VSS, row.y_vss)):
            x = strap_x[net]
            draw.box(MET1, x0 + row.width, y0 + y_rail - RAIL / 2, x + STRAP / 2, y0 + y_rail + RAIL / 2)
            draw.box(MET1, x - STRAP / 2, y0 + y_rail - 0.5, x + STRAP / 2, y0 + y_rail + 0.5)
            strap_vias(x, y0 + y_rail)
        for net, y_track in row.supply_tracks:
            x = strap_x[net]
            draw.box(MET1, x0 + row.width, y0 + y_track - TRACK / 2, x + 0.16, y0 + y_track + TRACK / 2)
            draw.via1(x, y0 + y_track, horizontal=True)

    # The drivers draw most of the cell's current, more than the conversion
    # row's rails carry alone, so its rails also feed its supply tracks through a
    # line at its left end.
    row, x0, y0 = placements[conversion.name]
    for net, y_rail, x in ((VDD, row.y_vdd, x0 - 0.9), (VSS, row.y_vss, x0 - 2.3)):
        ys = [y0 + y_track for name, y_track in row.supply_tracks if name == net]
        draw.box(MET1, x - 0.5, y0 + y_rail - RAIL / 2, x0 + 0.3, y0 + y_rail + RAIL / 2)
        draw.via1(x, y0 + y_rail, horizontal=True, count=3)
        for y_track in ys:
            draw.box(MET1, x - 0.16, y_track - TRACK / 2, x0 + 0.3, y_track + TRACK / 2)
            draw.via1(x, y_track, horizontal=True)
        draw.box(MET2, x - 0.5, y0 + y_rail, x + 0.5, max(ys))

    # load supply lines, from the outer heads to the strap
    for y_line, heads in ((y_pre_line, (ap_outer, an_outer)), (y_sum_line, (sumn_outer, sump_outer))):
        x = strap_x[VDD]
        draw.box(MET1, heads[0][0] - HEAD / 2, y_line - SUPPLY_LINE / 2, x + STRAP / 2, y_line + SUPPLY_LINE / 2)
        for head in heads:
            draw.box(MET1, head[0] - HEAD / 2, head[1], head[0] + HEAD / 2, y_line)
        strap_vias(x, y_line)

    draw.box(BOUNDARY, left_x[-1] - 0.5, -0.5, strap_x[VSS] + STRAP / 2 + 0.5, height)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pi_cm.gds")
