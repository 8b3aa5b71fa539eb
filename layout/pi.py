"""Layout of the phase interpolator (spice/pi.sp), written to build/gds/pi.gds."""

import math
import sys
from pathlib import Path

import klayout.db as db

# device sizes, as in spice/pi.sp (um); a device of width W with nf fingers
# is drawn as nf gates of W / nf
INV_WN, INV_WP = 0.42, 1.0
# phase selects: a tri-state inverter for each phase, its clocked devices in
# CLOCK_NF fingers and its enable devices in SELECT_NF
SELECT_WN, SELECT_WP, SELECT_L, CLOCK_NF, SELECT_NF = 6.0, 12.0, 0.15, 4, 2
MIX_L = 0.25
MIX_UNITS = [(1.19, 2.97), (0.84, 2.1), (0.64, 1.6), (0.56, 1.4),   # wn, wp
             (0.56, 1.41), (0.64, 1.6), (0.84, 2.09), (1.31, 3.28)]
SHARP_WN, SHARP_WP, SHARP_NF = 2.0, 5.0, 4
STARVE_P_W, STARVE_P_L, STARVE_P_NF = 12.0, 0.5, 6
STARVE_N_W, STARVE_N_L, STARVE_N_NF = 40.0, 0.5, 16
SWITCH_P_W, SWITCH_P_NF = 4.0, 2
SWITCH_N_W, SWITCH_N_NF = 2.0, 1
KEEPER_WP, KEEPER_P_L, KEEPER_P_NF, KEEPER_WN, KEEPER_N_L = 3.0, 0.3, 2, 0.42, 0.6
MIRROR_N_W, MIRROR_N_NF = 4.0, 2
MIRROR_P_W, MIRROR_P_NF = 10.0, 4
MIRROR_L = 0.5
COMPLEMENT_WN, COMPLEMENT_WP, COMPLEMENT_NF = 2.0, 5.0, 2
# bus select decoders: name, NOR inputs, won, wstrong
DECODERS = [("sx0", "piq0", "piq3", 8.0, 8.0), ("sx2", "piq1", "piq2", 8.0, 8.0),
            ("sy1", "piq0", "piq1", 8.0, 8.0), ("sy3", "piq2", "piq3", 8.0, 8.0),
            ("qx", "piq0", "piq2", 0.5, 4.0), ("qy", "piq1", "piq3", 0.5, 4.0)]
DECODER_P_MAX, DECODER_N_MAX = 4.0, 4.0   # tallest decoder fingers
SELECT_NETS = [name + suffix for name, *_ in DECODERS for suffix in ("", "b")]
RIGHT_NETS = ["sy1", "sy1b", "sy3", "sy3b"]
RISER_NETS = ["qx", "qxb", "qy", "qyb"]
DECAP_P_W, DECAP_P_NF, DECAP_N_W, DECAP_N_NF, DECAP_L = 30.0, 8, 16.0, 4, 4.0
DELAY_OUTER_WN, DELAY_OUTER_WP = 0.6, 2.5
DELAY_MIDDLE_WN, DELAY_MIDDLE_WP, DELAY_MIDDLE_NF = 2.0, 1.0, 2
NAND_WN, NAND_WP = 1.5, 1.0
SET_WN, SET_WP = 1.0, 2.5
PULL_UP_W, PULL_UP_NF = 3.0, 2
PULL_DOWN_W = 1.5
IDLE_W = 0.42
PRE_WN, PRE_WP, PRE_NF = 1.5, 3.75, 2
DRIVER_WN, DRIVER_WP, DRIVER_NF = 4.0, 10.0, 4
LENGTH = 0.15

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET2_PIN = (69, 16)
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
RISER_PITCH = 1.0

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

    def via1(self, x, y, horizontal=False):
        self.square(VIA1, x, y, 0.15)
        wide, narrow = 0.32, 0.26
        if horizontal:
            self.rect(MET1, x, y, wide, narrow)
            self.rect(MET2, x, y, wide, narrow)
        else:
            self.rect(MET1, x, y, narrow, wide)
            self.rect(MET2, x, y, narrow, wide)

    def stack(self, x, y):
        """metal 2 up to metal 4 at one point"""
        self.rect(MET2, x, y, 0.28, 0.37)
        self.square(VIA2, x, y, 0.2)
        self.rect(MET3, x, y, 0.5, 0.5)
        self.square(VIA3, x, y, 0.2)
        self.rect(MET4, x, y, 0.4, 0.4)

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


def nand3(name, a, b, c, y, wn=NAND_WN, wp=NAND_WP):
    return {"p": strip([a, b, c], [VDD, y, VDD, y], wp, LENGTH),
            "n": strip([a, b, c], [y, name + "_n1", name + "_n2", VSS], wn, LENGTH)}


def pmos(drain, gate, source, width, length=LENGTH, fingers=1, gate_band="upper"):
    """gate_band "middle" puts the gate contacts in the middle band, clear of an
    upper lane that the drain climbs to."""
    return {"p": strip([gate] * fingers, alternate(source, drain, fingers), width / fingers, length), "n": None,
            "p_gate_band": gate_band}


def nmos(drain, gate, source, width, length=LENGTH, fingers=1):
    return {"p": None, "n": strip([gate] * fingers, alternate(source, drain, fingers), width / fingers, length)}


class Row:
    """One row of columns on shared rails, with its wiring channel above."""

    def __init__(self, name, columns, ports, track_order=(), lanes=None, inner=(), right=(), risers=()):
        self.name = name
        self.columns = columns
        self.ports = set(ports)
        self.track_order = list(track_order)
        self.lanes = lanes or {}
        # ports reached from above at one of their pins, not from the left edge
        self.inner = set(inner) | set(risers)
        # ports reached from the right edge
        self.right = set(right)
        # Ports reached by a metal 4 riser take the topmost tracks, which no other
        # net's vertical crosses, so the riser's via stack can go anywhere on them.
        self.risers = list(risers)

    def build(self, layout):
        cell = layout.create_cell(self.name)
        draw = Drawing(layout, cell)
        height_p = max(s["width"] for column in self.columns if (s := column["p"]))
        height_n = max(s["width"] for column in self.columns if (s := column["n"]))

        # vertical plan
        y_vss = RAIL / 2
        y_n_top = 0.8 + height_n
        y_lower = y_n_top + BAND_TO_DIFF
        y_middle = y_lower + BAND
        y_upper = y_middle + BAND
        y_p_bottom = y_upper + BAND_TO_DIFF
        y_p_top = y_p_bottom + height_p
        y_vdd = y_p_top + 0.505
        y_drains = y_p_bottom + 0.3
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
                    if self.lanes.get(p_net) == "drains":
                        y_pin = y_drains
                    else:
                        y_pin = y_p if p_net in self.lanes else y_n
                    column_pins.append((p_net, x, y_pin, "both"))
                elif p_pin:
                    column_pins.append((p_net, x, y_p, "p"))
                elif n_pin:
                    column_pins.append((n_net, x, y_n, "n"))

            # Drains of one net in one column share a single pin, joined by a bar
            # of metal 1 where only source straps lie between them. A net on the
            # drains lane already runs over every drain, so it needs no bar.
            for net in dict.fromkeys(pin[0] for pin in column_pins):
                own = [pin for pin in column_pins if pin[0] == net]
                ys = {pin[2] for pin in own}
                if len(own) > 1 and len(ys) == 1 and self.lanes.get(net) != "drains":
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
                    middle = (start + end + 1) // 2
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
                        y_gate = y_middle if column.get("p_gate_band") == "middle" and n_gate is None else y_upper
                        draw.box(POLY, x - length / 2, y_gate - 0.165, x + length / 2, top)
                        contacts.append((p_gate, y_gate))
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
                    for shifted in (x - half, x + half):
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

        # Nets whose wire load sets the interpolator's edges run on metal 3 lanes
        # across the row itself, each pin stacked straight up to its lane.
        for net, place in self.lanes.items():
            own = [(x, y_pin) for name, x, y_pin in pins if name == net]
            assert len(own) > 1, (self.name, net)
            y = {"lower": y_lower, "middle": y_middle, "upper": y_upper, "drains": y_drains}[place]
            for x, _ in own:
                for name, x_other, y_other in pins:
                    crowded = abs(x_other - x) < 0.55 and abs(y_other - y) < 0.485
                    assert name == net or not crowded, (self.name, net, name, x)
            xs = [x for x, _ in own]
            draw.box(MET3, min(xs) - 0.2, y - 0.17, max(xs) + 0.2, y + 0.17)
            for x, y_pin in own:
                draw.via1(x, y_pin)
                assert y_pin == y or abs(y_pin - y) > 0.5, (self.name, net, x)
                draw.box(MET2, x - 0.07, min(y, y_pin), x + 0.07, max(y, y_pin))
                draw.square(VIA2, x, y, 0.2)
                draw.rect(MET2, x, y, 0.28, 0.37)

        # channel: one track for each net, every pin on a vertical to it; nets
        # grouped in track_order share a track
        groups = list(self.track_order)
        placed_nets = {net for group in groups if group for net in group} | set(self.lanes) | set(self.risers)
        groups += [(net,) for net in sorted({net for net, _, _ in pins} - placed_nets)]
        groups += [(net,) for net in self.risers]
        y_channel = y_vdd + RAIL / 2 + 0.6
        self.tracks = {}
        for index, group in enumerate(groups):
            y = y_channel + index * TRACK_PITCH
            spans = []
            for net in group:
                xs = [x for name, x, _ in pins if name == net]
                if not xs and net not in (VDD, VSS):
                    continue
                self.tracks[net] = y
                if net in (VDD, VSS):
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
                for name, x, y_pin in pins:
                    if name == net:
                        draw.via1(x, y_pin)
                        draw.box(MET2, x - 0.07, y_pin, x + 0.07, y)
                        draw.via1(x, y, horizontal=True)
        self.height = y_channel + len(groups) * TRACK_PITCH + 0.6
        self.pin_x = {net: sorted(x for name, x, _ in pins if name == net) for net in self.inner}
        self.pins = pins
        self.cell = cell
        return cell


# rows

def core_row():
    # Each select is a tri-state inverter drawn as four columns: clocked P, enable
    # P, enable N and clocked N. Its inner nodes select*_pa and select*_na run on
    # a short stretch of channel, and the enable columns put a single drain each
    # on the select node. The enable P column takes its gates in the middle band,
    # clear of the select lane.
    def select(bus, index):
        enable = f"s{bus}{index}"
        return [pmos(f"select{index}_pa", f"p{index}", VDD, SELECT_WP, SELECT_L, CLOCK_NF),
                pmos(f"{bus}_select", enable + "b", f"select{index}_pa", SELECT_WP, SELECT_L, SELECT_NF,
                     gate_band="middle"),
                nmos(f"{bus}_select", enable, f"select{index}_na", SELECT_WN, SELECT_L, SELECT_NF),
                nmos(f"select{index}_na", f"p{index}", VSS, SELECT_WN, SELECT_L, CLOCK_NF)]

    def sources(bus):
        return [pmos(f"{bus}_top", "pbias", VDD, STARVE_P_W, STARVE_P_L, STARVE_P_NF),
                nmos(f"{bus}_bottom", "nbias", VSS, STARVE_N_W, STARVE_N_L, STARVE_N_NF)]

    def slope(bus):
        return [pmos(bus, f"{bus}_select", f"{bus}_top", SWITCH_P_W, LENGTH, SWITCH_P_NF),
                nmos(bus, f"{bus}_select", f"{bus}_bottom", SWITCH_N_W, LENGTH, SWITCH_N_NF),
                pmos(bus, f"{bus}_select", VDD, KEEPER_WP, KEEPER_P_L, KEEPER_P_NF),
                nmos(bus, f"{bus}_select", VSS, KEEPER_WN, KEEPER_N_L)]

    # The eight units of one bus form a single strip in which each pair of units
    # shares its mix drain and neighbouring pairs share a supply, so each bus
    # puts only four drains on the mix node. Both strips run the same way.
    def mixing(bus):
        p_gates, p_nets, p_widths = [], [VDD], []
        n_gates, n_nets, n_widths = [], [VSS], []
        for unit, (wn, wp) in enumerate(MIX_UNITS):
            if bus == "x":
                on, off = (f"pit{unit}b", f"pit{unit}") if unit < 7 else ("qx", "qxb")
            else:
                on, off = (f"pit{unit}", f"pit{unit}b") if unit < 7 else ("qy", "qyb")
            name = f"mix_{bus}{unit}"
            if unit % 2 == 0:
                p_gates += [bus, off]
                p_nets += [name + "_pa", "mix"]
                n_gates += [bus, on]
                n_nets += [name + "_na", "mix"]
            else:
                p_gates += [off, bus]
                p_nets += [name + "_pa", VDD]
                n_gates += [on, bus]
                n_nets += [name + "_na", VSS]
            p_widths += [wp, wp]
            n_widths += [wn, wn]
        return {"p": strip(p_gates, p_nets, p_widths, MIX_L), "n": strip(n_gates, n_nets, n_widths, MIX_L)}

    # The y half mirrors the x half about the sharpening inverter, so both buses
    # see the same wiring, and each bus spans only its own half. The wide current
    # sources sit at the ends, out of the way of the select, ramp and mixing nets.
    def half(bus, phases):
        selects = []
        for index in phases:
            selects += select(bus, index)
        return sources(bus) + selects + slope(bus) + [mixing(bus)]

    x_half, y_half = half("x", (0, 2)), half("y", (1, 3))
    columns = x_half + [inverter("mix", "out", SHARP_WN, SHARP_WP, fingers=SHARP_NF)] + y_half[::-1]

    ports = ([f"p{index}" for index in range(4)] + SELECT_NETS
             + [f"pit{index}" for index in range(7)] + [f"pit{index}b" for index in range(7)]
             + ["pbias", "nbias", "out", VDD, VSS])
    # The bias lines lie between supply lines over the whole row, away from the
    # select lines, and each clock between two static nets, so no phase couples
    # to another. The y half's clocks and selects enter from the right, so every
    # clock runs about as far as its twin, and they share tracks with the x half's.
    tracks = [("pbias",), (VDD,), ("nbias",), (VSS,), ("out",), ("x_top", "y_top"), ("x_bottom", "y_bottom"),
              ("sx0b", "sy1b"), ("p0", "p1"), ("sx0", "sy1"), ("p2", "p3"), ("sx2", "sy3"), ("sx2b", "sy3b"),
              tuple(f"select{index}_pa" for index in range(4)), tuple(f"select{index}_na" for index in range(4))]
    lanes = {"x": "middle", "y": "middle", "mix": "drains", "x_select": "upper", "y_select": "upper"}
    return Row("pi_core", columns, ports, tracks, lanes, inner=["out"], right=RIGHT_NETS + ["p1", "p3"],
               risers=RISER_NETS)


def fingers(width, limit):
    return max(1, math.ceil(width / limit - 1e-9))


def decoder(name, a, b, won, wstrong):
    # NOR2, its series P devices in groups of four fingers (b, a, a, b) around a
    # supply contact, then the two inverters
    wp, wn = 2 * wstrong, wstrong / 2
    groups = fingers(wp, 2 * DECODER_P_MAX)
    nor_out, middle = name + "_n", name + "_m"
    gates = [b, a, a, b] * groups
    nor = {"p": strip(gates, [nor_out] + [middle, VDD, middle, nor_out] * groups, wp / (2 * groups), LENGTH),
           "n": strip(gates, [nor_out] + [VSS, nor_out, VSS, nor_out] * groups, wn / (2 * groups), LENGTH)}

    def stage(gate, out, wn, wp):
        count = max(fingers(wn, DECODER_N_MAX), fingers(wp, DECODER_P_MAX))
        assert min(wn, wp) / count >= 0.42, (name, wn, wp)
        return inverter(gate, out, wn, wp, fingers=count)

    return [nor, stage(nor_out, name, wstrong, won), stage(name, name + "b", won, wstrong)]


def control_row():
    # The unit 7 decoders sit under the mixing units, the bus x decoders follow
    # the complements and the bus y decoders end the row, near the right bus.
    decoders = {settings[0]: decoder(*settings) for settings in DECODERS}
    columns = [nmos(VSS, "ibias", VSS, DECAP_N_W, DECAP_L, DECAP_N_NF),
               nmos("ibias", "ibias", VSS, MIRROR_N_W, MIRROR_L, MIRROR_N_NF),
               nmos("pbias", "ibias", VSS, MIRROR_N_W, MIRROR_L, MIRROR_N_NF),
               pmos("pbias", "pbias", VDD, MIRROR_P_W, MIRROR_L, MIRROR_P_NF),
               pmos(VDD, "pbias", VDD, DECAP_P_W, DECAP_L, DECAP_P_NF)]
    columns += decoders["qx"] + decoders["qy"]
    for name in [f"pit{index}" for index in range(7)]:
        columns.append(inverter(name, name + "b", COMPLEMENT_WN, COMPLEMENT_WP, fingers=COMPLEMENT_NF))
    columns.append(inverter("en", "enb"))
    for name in ("sx0", "sx2", "sy1", "sy3"):
        columns += decoders[name]
    ports = ([f"piq{index}" for index in range(4)] + SELECT_NETS
             + [f"pit{index}" for index in range(7)] + [f"pit{index}b" for index in range(7)]
             + ["en", "enb", "ibias", "pbias", VDD, VSS])
    tracks = [("pbias",), (VDD,), ("ibias",), (VSS,),
              tuple(settings[0] + "_n" for settings in DECODERS), tuple(settings[0] + "_m" for settings in DECODERS)]
    return Row("pi_control", columns, ports, tracks, right=RIGHT_NETS, risers=RISER_NETS)


def output_row():
    def pulse(side):
        return [inverter(f"out{side}", f"d1{side}", DELAY_OUTER_WN, DELAY_OUTER_WP),
                inverter(f"d1{side}", f"d2{side}", DELAY_MIDDLE_WN, DELAY_MIDDLE_WP, fingers=DELAY_MIDDLE_NF),
                inverter(f"d2{side}", f"d3{side}", DELAY_OUTER_WN, DELAY_OUTER_WP),
                nand3(f"gate{side}", f"out{side}", f"d3{side}", "en", f"set{side}_n"),
                inverter(f"set{side}_n", f"set{side}", SET_WN, SET_WP)]

    # Each pulse generator sits right beside the two pull devices it drives, so
    # the short set pulses see little wire, and the B side mirrors the A side.
    columns = [inverter("ckpi", "ckpib"),
               inverter("pre", "ckpi", DRIVER_WN, DRIVER_WP, fingers=DRIVER_NF),
               inverter("hold", "pre", PRE_WN, PRE_WP, fingers=PRE_NF),
               pmos("hold", VDD, VDD, IDLE_W),
               nmos("hold", "enb", VSS, IDLE_W)]
    columns += pulse("a")
    columns += [pmos("hold", "seta_n", VDD, PULL_UP_W, LENGTH, PULL_UP_NF),
                nmos("holdb", "seta", VSS, PULL_DOWN_W),
                inverter("hold", "holdb"),
                inverter("holdb", "hold"),
                nmos("hold", "setb", VSS, PULL_DOWN_W),
                pmos("holdb", "setb_n", VDD, PULL_UP_W, LENGTH, PULL_UP_NF)]
    columns += pulse("b")[::-1]
    columns += [nmos("holdb", VSS, VSS, IDLE_W),
                pmos("holdb", "en", VDD, IDLE_W),
                inverter("holdb", "preb", PRE_WN, PRE_WP, fingers=PRE_NF),
                inverter("preb", "ckpib", DRIVER_WN, DRIVER_WP, fingers=DRIVER_NF),
                inverter("ckpib", "ckpi")]
    ports = ["outa", "outb", "en", "enb", "ckpi", "ckpib", VDD, VSS]
    lanes = {"seta_n": "upper", "setb_n": "upper", "seta": "lower", "setb": "lower"}
    return Row("pi_output", columns, ports, lanes=lanes, inner=["outa", "outb"])


# top level

CORE_A = {"p0": "ci", "p1": "cq", "p2": "cib", "p3": "cqb", "nbias": "ibias", "out": "outa"}
CORE_B = {"p0": "cib", "p1": "cqb", "p2": "ci", "p3": "cq", "nbias": "ibias", "out": "outb"}
PORTS = ["ci", "cq", "cib", "cqb", "piq0", "piq1", "piq2", "piq3", "pit0", "pit1", "pit2", "pit3",
         "pit4", "pit5", "pit6", "en", "ibias", "ckpi", "ckpib", VDD, VSS]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pi")
    draw = Drawing(layout, top)

    control, core, output = control_row(), core_row(), output_row()
    for row in (control, core, output):
        row.build(layout)

    # Rows bottom to top: control, core A, output, core B. The output row is moved
    # right until its pulse generators sit beside the sharpening inverters, so each
    # mixer output reaches its pulse generator on a short metal 4 line.
    core_out = sum(core.pin_x["out"]) / len(core.pin_x["out"])
    output_middle = (output.pin_x["outa"][-1] + output.pin_x["outb"][0]) / 2
    shift = snap(core_out - output_middle)
    placements = []
    y = 0.0
    for row, names, x0 in ((control, {}, 0.0), (core, CORE_A, 0.0), (output, {}, shift), (core, CORE_B, 0.0)):
        top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(um(x0), um(y))))
        placements.append((row, names, x0, y))
        y += row.height + 1.0
    height = y - 1.0

    # mixer outputs
    (_, _, _, y_core_a), (_, _, _, y_output), (_, _, _, y_core_b) = placements[1:]
    out_spans = []
    for y_core, net in ((y_core_a, "outa"), (y_core_b, "outb")):
        y_from = y_core + core.tracks["out"]
        y_to = y_output + output.tracks[net]
        x_from = min(core.pin_x["out"], key=lambda x: abs(x - core_out))
        x_to = min((shift + x for x in output.pin_x[net]), key=lambda x: abs(x - x_from))
        for x, y_pin in ((x_from, y_from), (x_to, y_to)):
            draw.stack(x, y_pin)
        draw.box(MET4, min(x_from, x_to) - 0.2, y_from - 0.2, max(x_from, x_to) + 0.2, y_from + 0.2)
        draw.box(MET4, x_to - 0.2, min(y_from, y_to) - 0.2, x_to + 0.2, max(y_from, y_to) + 0.2)
        out_spans.append((min(x_from, x_to), max(x_from, x_to)))

    # Unit 7's enables have weak drivers, so they climb straight from the control
    # row to both mixers on metal 4, beside the mixer outputs, and keep off the
    # buses. Each riser stands near its pins in the mixers.
    core_pin = {net: core.pin_x[net][0] for net in RISER_NETS}
    riser_x = {}
    x = min(low for low, _ in out_spans) - RISER_PITCH
    for net in sorted((net for net in RISER_NETS if core_pin[net] < core_out), key=lambda net: -core_pin[net]):
        x = min(x, core_pin[net])
        riser_x[net] = x
        x -= RISER_PITCH
    x = max(high for _, high in out_spans) + RISER_PITCH
    for net in sorted((net for net in RISER_NETS if core_pin[net] >= core_out), key=lambda net: core_pin[net]):
        x = max(x, core_pin[net])
        riser_x[net] = x
        x += RISER_PITCH
    for net, x in riser_x.items():
        ys = []
        for row, names, x0, y0 in placements:
            if net not in row.tracks:
                continue
            y = y0 + row.tracks[net]
            for name, x_pin, _ in row.pins:
                crossing = name != net and row.tracks.get(name, 0) > row.tracks[net]
                assert not (crossing and abs(x0 + x_pin - x) < 0.4), (row.name, net, name)
            near = min((x0 + x_pin for x_pin in row.pin_x[net]), key=lambda x_pin: abs(x_pin - x))
            draw.box(MET1, min(near, x) - 0.16, y - TRACK / 2, max(near, x) + 0.16, y + TRACK / 2)
            draw.via1(x, y, horizontal=True)
            draw.stack(x, y)
            ys.append(y)
        draw.box(MET4, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # Buses on both sides, one vertical line for each net that leaves a row: the
    # y half's clocks and selects on the right, the rest on the left. The bias
    # lines are outermost, each beside a supply line that shields it from the
    # select lines, and each clock lies between two select lines.
    bias_nets = [VSS, "ibias", VDD, "pbias"]
    left_nets = ["sx0b", "ci", "sx0", "cib", "sx2"]
    right_nets = ["sy1b", "cq", "sy1", "cqb", "sy3", "sy3b"]
    for row, names, _, _ in placements:
        for net in row.tracks:
            name = names.get(net, net)
            if net in row.ports and net not in row.inner and name not in bias_nets + left_nets + right_nets:
                (right_nets if net in row.right else left_nets).append(name)
    left_nets += bias_nets
    width = max(x0 + row.width for row, _, x0, _ in placements)
    left_x = [-1.0 - index * BUS_PITCH for index in range(len(left_nets))]
    right_x = [width + 1.0 + index * BUS_PITCH for index in range(len(right_nets))]
    for name, x in zip(left_nets + right_nets, left_x + right_x):
        ys = []
        for row, names, x0, y0 in placements:
            for net, y_track in row.tracks.items():
                if names.get(net, net) == name:
                    edge = x0 + row.width if x > width else x0
                    draw.box(MET1, min(x, edge) - 0.16, y0 + y_track - TRACK / 2, max(x, edge) + 0.16,
                             y0 + y_track + TRACK / 2)
                    draw.via1(x, y0 + y_track, horizontal=True)
                    ys.append(y0 + y_track)
        low, high = min(ys) - 0.5, max(ys) + 0.5
        draw.box(MET2, x - BUS / 2, low, x + BUS / 2, high)
        if name in PORTS and name not in (VDD, VSS):
            draw.label(name, x, low + 0.3, BUS, 0.4)

    # supply straps on the right
    strap_left = right_x[-1] + BUS / 2 + 1.0
    strap_x = {VDD: strap_left + STRAP / 2, VSS: strap_left + STRAP + 1.0 + STRAP / 2}
    for net, x in strap_x.items():
        draw.box(MET2, x - STRAP / 2, -0.5, x + STRAP / 2, height + 0.5)
        draw.label(net, x, -0.2, STRAP, 0.4)
    for row, names, x0, y0 in placements:
        for net, y_rail in ((VDD, row.y_vdd), (VSS, row.y_vss)):
            x = strap_x[net]
            draw.box(MET1, x0 + row.width, y0 + y_rail - RAIL / 2, x + STRAP / 2, y0 + y_rail + RAIL / 2)
            for offset in (-0.32, 0.0, 0.32):
                draw.square(VIA1, x + offset, y0 + y_rail, 0.15)
        for net in (VDD, VSS):
            if net in row.tracks:
                x = strap_x[net]
                y_track = y0 + row.tracks[net]
                draw.box(MET1, x0 + row.width, y_track - TRACK / 2, x + 0.16, y_track + TRACK / 2)
                draw.via1(x, y_track, horizontal=True)

    draw.box(BOUNDARY, min(left_x) - 0.5, -0.5, strap_x[VSS] + STRAP / 2 + 0.5, height + 0.5)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pi.gds")
