"""mixer_core layout for SKY130: the two Gilbert cells of ssb_mixer and band_bank, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

# Device sizes (um). Keep them equal to circuit/ssb_mixer.spice and circuit/band_bank.spice.
RF = dict(w=48, l=0.15, nf=6)
LO = dict(w=36, l=0.15, nf=6)
R_RF = dict(w=20, l=1.0)
R_LO = dict(w=5.73, l=0.55)
MIM_FIXED = dict(w=6.28, l=6.28)
MIM_A = dict(w=10.27, l=10.27)
MIM_B = dict(w=12.54, l=12.54)
SWITCH_A = dict(w=48, l=0.15, nf=8)
SWITCH_B = dict(w=72, l=0.15, nf=12)
PULL_DOWN = dict(w=1, l=0.15, nf=1)
PLATE_A = dict(w=1, l=0.15, nf=1)
PLATE_B = dict(w=1.5, l=0.15, nf=1)
UNITS = 2

# Placement
UNIT_GAP = 1.35
TRACK = 0.4
TRACK_PITCH = 0.8
PIN_PITCH = 1.0
STUB = 0.36
RES_GAP = 1.3
CAP_GAP = 2.4
SPINE = 1.0

LAYERS = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), polyres=(66, 13), li=(67, 20), mcon=(67, 44),
    met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
    capm=(89, 44), rpm=(86, 20), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
)
PIN = {"met1": (68, 16, 5), "met2": (69, 16, 5)}

cell = gdstk.Cell("mixer_core")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fill a box with square cuts, centred, as many as fit."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            rect(layer, x, y, x + size, y + size)


def via(x, y, lower, upper):
    """Via stack centred on (x, y) from metal level lower to upper (li is 0)."""
    x, y = snap(x), snap(y)
    for level in range(lower, upper):
        if level == 0:
            rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
            rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        elif level == 1:
            rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            rect("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        elif level == 2:
            rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            rect("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        elif level == 3:
            rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(net, layer, x, y):
    pin, datatype, text = PIN[layer]
    rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=pin, datatype=datatype))
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=pin, texttype=text))


class Tracks:
    """Horizontal met2 tracks, one per net, reached by vertical stubs (met1 from gates and heads, met3 from drains)."""

    def __init__(self):
        self.y, self.x = {}, {}
        self.shields = []
        self.members = {}
        self.floor = {}
        self.ceiling = {}

    def add(self, net, y):
        self.y[net], self.x[net] = y, []

    def group(self, nets, y, pitch=TRACK_PITCH, upper=None):
        """A VSS shield, the nets and a VSS shield from y up at one pitch, then the upper nets and
        one more shield above; returns the top shield's y.

        The shields give the outer tracks of a group the same neighbours as the inner ones, so
        matched nets see equal capacitance. A stack with upper nets gets a second shield at
        each end, because its bottom and top tracks face different rows and I and Q must not.
        """
        stack = list(nets) + list(upper or [])
        level = y
        self.shields.append(level)
        if upper:
            level += pitch
            self.shields.append(level)
            y = level
        for part in (nets, upper):
            if not part:
                continue
            for index, net in enumerate(part):
                self.add(net, level + (index + 1) * pitch)
                self.members[net] = stack
                self.floor[net] = y
            level += (len(part) + 1) * pitch
            self.shields.append(level)
        for net in stack:
            self.ceiling[net] = level
        if upper:
            level += pitch
            self.shields.append(level)
        return level

    def stub(self, net, x, y, layer="met3"):
        track, x = self.y[net], snap(x)
        width = STUB if layer == "met3" else 0.32
        # Every stub runs on across its whole stack into the far shield, past the other cell's
        # pair too. Stubs then have one length, and every crossing is a whole one: a stub that
        # ended on a track edge gave that track less fringe than its mirror partner.
        if net not in self.members:
            ends = (min(y, track) - 0.2, max(y, track) + 0.2)
        elif y > track:
            ends = (self.floor[net] + 0.15, y + 0.2)
        else:
            ends = (y - 0.2, self.ceiling[net] - 0.15)
        rect(layer, x - width / 2, ends[0], x + width / 2, ends[1])
        via(x, track, 1 if layer == "met1" else 2, 2 if layer == "met1" else 3)
        self.x[net].append(x)

    def draw(self, groups=(), stacks=()):
        span = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in self.x.items() if xs}
        for group in groups:
            left = min(span[net][0] for net in group)
            right = max(span[net][1] for net in group)
            for net in group:
                span[net] = (left, right)
        # The Q tracks only need the inner half of the row, so their outer parts are stubless
        # extensions that match them to the I tracks. Every stacked track also runs 0.6 um
        # past the outermost stub or dummy column, so the end units of an I region see the same
        # whole crossings as the Q units in the middle of the row.
        for nets, reach in stacks:
            half = max(reach, *(abs(x) for net in nets for x in self.x[net])) + 0.6
            for net in nets:
                span[net] = (-half, half)
        for net, (left, right) in span.items():
            y = self.y[net]
            rect("met2", left, y - TRACK / 2, right, y + TRACK / 2)
        return span


def tap_row(x0, x1, y, implant="psdm"):
    """Substrate (or n-well, with nsdm) tap strip, 0.44 um high, bottom edge at y."""
    rect("tap", x0, y, x1, y + 0.44)
    rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.565)
    cuts("licon", x0 + 0.1, y + 0.135, x1 - 0.1, y + 0.305, 0.17, 0.17)
    rect("li", x0, y, x1, y + 0.44)
    cuts("mcon", x0 + 0.1, y + 0.135, x1 - 0.1, y + 0.305, 0.17, 0.19)
    rect("met1", x0, y, x1, y + 0.44)


def mos(x, y, fingers, width, length, nets, gate_side, ends, implant="nsdm"):
    """One transistor unit: diffusion from x (left) and y (bottom), `fingers` gates, strips named by nets.

    ends maps a strip net to "top" or "bottom" (via1 and a met2 collector at that end of the
    diffusion) or "tap" (the caller extends its met1). Returns strip x, collector boxes and the
    gate bar's met1 box.
    """
    pitch = length + 0.33
    strips = [x + 0.145 + index * pitch for index in range(fingers + 1)]
    right = strips[-1] + 0.145
    gates = [strip + pitch / 2 for strip in strips[:-1]]

    def v(value):
        return y + value if gate_side == "bottom" else y + width - value

    def box(layer, x0, v0, x1, v1):
        rect(layer, x0, v(v0), x1, v(v1))

    box("diff", x, 0, right, width)
    box(implant, x - 0.125, -0.125, right + 0.125, width + 0.125)

    # gates and their bar
    bar_left = min(gates[0] - length / 2, gates[0] - 0.165)
    bar_right = max(gates[-1] + length / 2, gates[-1] + 0.165)
    for gate in gates:
        box("poly", gate - length / 2, -0.58, gate + length / 2, width + 0.13)
    box("poly", bar_left, -0.58, bar_right, -0.25)
    licon_row = (v(-0.5), v(-0.33))
    cuts("licon", bar_left + 0.08, licon_row[0], bar_right - 0.08, licon_row[1], 0.17, 0.17)
    box("npc", bar_left - 0.02, -0.6, bar_right + 0.02, -0.23)
    box("li", bar_left, -0.5, bar_right, -0.33)
    cuts("mcon", bar_left + 0.06, licon_row[0], bar_right - 0.06, licon_row[1], 0.17, 0.19)
    box("met1", bar_left, -0.53, bar_right, -0.3)
    gate_bar = (bar_left, min(v(-0.53), v(-0.3)), bar_right, max(v(-0.53), v(-0.3)))

    # source and drain strips
    for strip in strips:
        cuts("licon", strip - 0.085, v(0.065), strip + 0.085, v(width - 0.065), 0.17, 0.17)
        box("li", strip - 0.085, -0.02, strip + 0.085, width + 0.02)
        cuts("mcon", strip - 0.085, v(0.06), strip + 0.085, v(width - 0.06), 0.17, 0.19)
        box("met1", strip - 0.13, 0, strip + 0.13, width)

    collectors = {}
    for net in dict.fromkeys(nets):
        end = ends[net]
        if end == "tap":
            continue
        level = y + width - 0.2 if end == "top" else y + 0.2
        members = [strip for strip, name in zip(strips, nets) if name == net]
        for strip in members:
            rect("via1", strip - 0.075, level - 0.075, strip + 0.075, level + 0.075)
        rect("met2", members[0] - 0.19, level - 0.19, members[-1] + 0.19, level + 0.19)
        collectors[net] = (members, level)
    return strips, collectors, gate_bar, (x, right)


def resistor(cx, cy, width, length, horizontal=False):
    """res_high_po with 0.19 x 2.0 um contact slots, centred on (cx, cy). Returns the two heads' met1 boxes."""

    def box(layer, u0, v0, u1, v1):
        if horizontal:
            rect(layer, cx + v0, cy + u0, cx + v1, cy + u1)
        else:
            rect(layer, cx + u0, cy + v0, cx + u1, cy + v1)

    half_w, half_l = width / 2, length / 2
    end = half_l + 2.08
    box("poly", -half_w, -end, half_w, end)
    box("polyres", -half_w, -half_l, half_w, half_l)
    box("npc", -half_w - 0.095, -end - 0.095, half_w + 0.095, end + 0.095)
    box("rpm", -half_w - 0.2, -end - 0.2, half_w + 0.2, end + 0.2)
    box("psdm", -half_w - 0.32, -end - 0.32, half_w + 0.32, end + 0.32)
    slots = int((width - 0.57 - 0.19) / 0.71 + 1e-6) + 1
    first = -((slots - 1) * 0.71 + 0.19) / 2
    heads = []
    for sign in (1, -1):
        for index in range(slots):
            u = first + index * 0.71
            box("licon", u, sign * half_l, u + 0.19, sign * (half_l + 2.0))
        box("li", -half_w, sign * (half_l - 0.08), half_w, sign * (half_l + 2.08))
        inner, outer = sorted((sign * (half_l + 0.1), sign * (half_l + 1.94)))
        if horizontal:
            cuts("mcon", cx + inner, cy - half_w + 0.12, cx + outer, cy + half_w - 0.12, 0.17, 0.19)
        else:
            cuts("mcon", cx - half_w + 0.12, cy + inner, cx + half_w - 0.12, cy + outer, 0.17, 0.19)
        u0, u1, v0, v1 = -half_w + 0.02, half_w - 0.02, sign * (half_l - 0.025), sign * (half_l + 2.02)
        box("met1", u0, v0, u1, v1)
        if horizontal:
            heads.append((cx + min(v0, v1), cy + u0, cx + max(v0, v1), cy + u1))
        else:
            heads.append((cx + u0, cy + min(v0, v1), cx + u1, cy + max(v0, v1)))
    return heads


def mim(cx, y0, width, length):
    """cap_mim_m3_1 with its top plate (capm, via3, met4) over a met3 bottom plate; y0 is the capm's bottom."""
    x0, x1, y1 = cx - width / 2, cx + width / 2, y0 + length
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts("via3", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.2, 0.2)
    rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    return x0, y0, x1, y1


def tank_drops(x0, x1, count, avoid):
    """x positions in [x0, x1] for drops from the band bank to the tank tracks, clear of the LO drain stubs."""
    free = [x for x in (snap(x0 + index * 0.05) for index in range(int((x1 - x0) / 0.05) + 1))
            if all(abs(x - other) >= 1.0 for other in avoid)]
    picks = [free[round(index * (len(free) - 1) / max(1, count - 1))] for index in range(count)] if free else []
    result = []
    for x in picks:
        if all(abs(x - other) >= 1.2 for other in result):
            result.append(x)
    return result


def build():
    tracks = Tracks()

    for spec in (RF, LO, SWITCH_A, SWITCH_B):
        assert spec["nf"] % UNITS == 0, "every split device needs a whole number of fingers a unit"
    rf_fingers, lo_fingers = RF["nf"] // UNITS, LO["nf"] // UNITS
    rf_finger_w, lo_finger_w = RF["w"] / RF["nf"], LO["w"] / LO["nf"]
    # I-Q-Q-I: one unit of every I device in each outer region and one of every Q device in
    # each inner region, the right half the mirror of the left. Every device, both cells and
    # both IF and LO signs then share one centroid on the axis.
    region = ["A", "B", "C", "D"]
    outer = ["I" + name for name in region]
    inner = ["Q" + name for name in region]
    cell_nets = {}
    for side in "IQ":
        low = side.lower()
        lo_p, lo_n = f"LO_{side}P", f"LO_{side}N"
        if_p, if_n = f"IF_{side}P", f"IF_{side}N"
        cell_nets[side + "A"] = dict(gate_rf=if_p, gate_lo=lo_p, drain="TANK_P", sw=f"swa_{low}", sr=f"sra_{low}")
        cell_nets[side + "B"] = dict(gate_rf=if_p, gate_lo=lo_n, drain="TANK_N", sw=f"swb_{low}", sr=f"srb_{low}")
        cell_nets[side + "C"] = dict(gate_rf=if_n, gate_lo=lo_p, drain="TANK_N", sw=f"swc_{low}", sr=f"src_{low}")
        cell_nets[side + "D"] = dict(gate_rf=if_n, gate_lo=lo_n, drain="TANK_P", sw=f"swd_{low}", sr=f"srd_{low}")

    def unit_width(fingers, length):
        return 0.29 + fingers * (length + 0.33)

    pitch = max(unit_width(rf_fingers, RF["l"]), unit_width(lo_fingers, LO["l"])) + UNIT_GAP

    # vertical plan, bottom up
    y = tracks.group(["TAIL_I"], 0.0, upper=["TAIL_Q"])
    rrf_y = y + 1.2 + R_RF["w"] / 2
    y = rrf_y + R_RF["w"] / 2 + 1.2
    sr_i = [cell_nets["I" + name]["sr"] for name in "ABCD"]
    sr_q = [cell_nets["Q" + name]["sr"] for name in "ABCD"]
    y = tracks.group(sr_i, y, upper=sr_q[::-1])
    y = tracks.group(["IF_IP", "IF_IN"], y, PIN_PITCH, upper=["IF_QN", "IF_QP"])
    rf_y = y + 1.3
    rf_tap = rf_y + rf_finger_w + 0.6
    # R_LO lies on its side under the switch source tracks, and its heads end under the first
    # shield. A head reaching under the tracks would couple its whole width to the other cell.
    rlo_y = rf_tap + 0.44 + 1.0 + R_LO["w"] / 2
    y = rlo_y + R_LO["w"] / 2
    sw_i = [f"sw{name}_i" for name in "abcd"]
    sw_q = [f"sw{name}_q" for name in "abcd"]
    upper_top = tracks.group(sw_i, y, upper=sw_q[::-1])
    y = tracks.group(["LO_IN", "LO_IP"], upper_top, PIN_PITCH, upper=["LO_QP", "LO_QN"])
    lo_y = y + 1.3
    lo_tap = lo_y + lo_finger_w + 0.6
    y = lo_tap + 0.44 + 0.8
    tank_pitch = TRACK_PITCH + 0.4
    y = tracks.group(["TANK_N", "TANK_P"], y, tank_pitch)
    # Keep the caps 10 um above the tank shield, although nothing is drawn in between. At
    # 2 um the ff_cold image came out 0.2 dB worse.
    cap_y = y + TRACK / 2 + 10.22

    # mixer rows: LO units at half pitches, RF units at whole pitches, so their stubs interleave;
    # dummies at both ends, between the regions and on the axis
    lo_units = [(index + 0.5) * pitch for index in range(-11, 11)]
    rf_units = [index * pitch for index in range(-10, 11)]
    lo_names = [None] + outer + [None] + inner + [None, None] + inner[::-1] + [None] + outer[::-1] + [None]
    rf_names = [None] + outer + [None] + inner + [None] + inner[::-1] + [None] + outer[::-1] + [None]
    row_edges = []
    placements = []

    def mixer_row(centres, names, row_y, tap_y, fingers, finger_w, length, gate_key, kind, gate_net, source_net):
        span = unit_width(fingers, length)
        first_gate, last_gate = None, None
        for centre, name in zip(centres, names):
            left = centre - span / 2
            nets = [("S" if index % 2 == 0 else "D") for index in range(fingers + 1)]
            if name is None:
                strips, _, bar, _ = mos(left, row_y, fingers, finger_w, length, ["VSS"] * len(nets), "bottom", {"VSS": "tap"})
                for strip in strips:
                    rect("met1", strip - 0.13, row_y, strip + 0.13, tap_y + 0.2)
                rect("met1", strips[0] - 0.13, bar[1], strips[-1] + 0.13, row_y + 0.1)
                # Dummies get VSS stubs where a unit has its gate and source stubs, so the end
                # units' stubs have a neighbour on both sides like the others.
                x = snap(centre)
                rect("met1", x - 0.16, tracks.floor[gate_net] + 0.15, x + 0.16, bar[1] + 0.1)
                floor = tracks.floor[source_net]
                rect("met3", x - STUB / 2, floor - 0.25, x + STUB / 2, row_y + 0.4)
                via(x, floor, 2, 3)
            else:
                netmap = cell_nets[name]
                source = netmap["sw"] if kind == "lo" else netmap["sr"]
                drain = netmap["drain"] if kind == "lo" else netmap["sw"]
                named = [source if tag == "S" else drain for tag in nets]
                strips, collectors, bar, _ = mos(left, row_y, fingers, finger_w, length, named, "bottom",
                                                 {source: "bottom", drain: "top"})
                placements.append((f"{name[0]}.{kind.upper()}{name[1]}", centre, row_y + finger_w / 2))
                tracks.stub(netmap[gate_key], centre, bar[1] + 0.1, layer="met1")
                for net in (source, drain):
                    members, level = collectors[net]
                    x = centre if members[0] - 0.01 <= centre <= members[-1] + 0.01 else members[0]
                    rect("via2", x - 0.1, level - 0.1, x + 0.1, level + 0.1)
                    tracks.stub(net, x, level)
            gates = [strip + (length + 0.33) / 2 for strip in strips[:-1]]
            first_gate = gates[0] if first_gate is None else first_gate
            last_gate = gates[-1]
        left_edge, right_edge = centres[0] - span / 2, centres[-1] + span / 2
        row_edges.append((left_edge, right_edge))
        tap_row(left_edge, right_edge, tap_y)
        return first_gate - length / 2, last_gate + length / 2

    gate_left, gate_right = mixer_row(lo_units, lo_names, lo_y, lo_tap, lo_fingers, lo_finger_w, LO["l"], "gate_lo", "lo", "LO_IP", "swb_i")
    rect("lvtn", gate_left - 0.18, lo_y - 0.18, gate_right + 0.18, lo_y + lo_finger_w + 0.18)
    mixer_row(rf_units, rf_names, rf_y, rf_tap, rf_fingers, rf_finger_w, RF["l"], "gate_rf", "rf", "IF_IP", "sra_i")

    # R_LO one to a region, under an RF unit so that unit's drain stub passes over the body and
    # no stub over a head; dummies on the other dummy columns. The right half is the mirror, so
    # every LO_N head sits on the inner side.
    rlo_places = [(-10, None), (-8, ("swa_i", "swb_i")), (-5, None), (-3, ("swa_q", "swb_q")), (0, None),
                  (3, ("swd_q", "swc_q")), (5, None), (8, ("swd_i", "swc_i")), (10, None)]
    sw_floor = tracks.floor["swa_i"]
    for place, nets in rlo_places:
        cx = place * pitch
        heads = sorted(resistor(cx, rlo_y, R_LO["w"], R_LO["l"], horizontal=True))
        if nets is None:
            rect("met1", heads[0][0], heads[0][1], heads[1][2], heads[0][3])
            rect("met1", cx - 0.16, heads[0][3] - 0.1, cx + 0.16, sw_floor + 0.16)
            via(cx, sw_floor, 1, 2)
            continue
        placements.append((f"{nets[0][-1].upper()}.RLO", cx, rlo_y))
        for head, net in zip(heads, nets):
            tracks.stub(net, (head[0] + head[2]) / 2, head[3] - 0.3, layer="met1")

    # R_RF in one row, heads left and right; I pairs outside, Q pairs inside, a dummy on every
    # side of each pair
    rrf_names = [None, "IA", "IC", None, "QA", "QC", None, "QD", "QB", None, "ID", "IB", None]
    rrf_pitch = R_RF["l"] + 2 * 2.08 + RES_GAP
    sr_floor = tracks.floor["sra_i"]
    for index, name in enumerate(rrf_names):
        cx = (index - (len(rrf_names) - 1) / 2) * rrf_pitch
        first, second = resistor(cx, rrf_y, R_RF["w"], R_RF["l"], horizontal=True)
        heads = sorted((first, second))
        if name is None:
            rect("met1", heads[0][0], heads[0][1], heads[1][2], heads[0][3])
            rect("met1", cx - 0.16, heads[0][3] - 0.1, cx + 0.16, sr_floor + 0.16)
            via(cx, sr_floor, 1, 2)
            continue
        placements.append((f"{name[0]}.RRF{name[1]}", cx, rrf_y))
        # the left half keeps its source head outside, the right half mirrors it
        source_head, tail_head = (heads[0], heads[1]) if cx < 0 else (heads[1], heads[0])
        x_source = (source_head[0] + source_head[2]) / 2
        x_tail = (tail_head[0] + tail_head[2]) / 2
        tracks.stub(cell_nets[name]["sr"], x_source, source_head[3] - 0.3, layer="met1")
        tail = "TAIL_I" if name[0] == "I" else "TAIL_Q"
        tracks.stub(tail, x_tail, tail_head[1] + 0.3, layer="met1")

    # band bank: caps over the tank tracks, mirrored about x = 0
    fixed_centre = CAP_GAP / 2 + MIM_FIXED["w"] / 2
    fixed = {side: mim(side * fixed_centre, cap_y, MIM_FIXED["w"], MIM_FIXED["l"]) for side in (-1, 1)}
    a_centre = CAP_GAP / 2 + MIM_FIXED["w"] + CAP_GAP + MIM_A["w"] / 2
    b_centre = a_centre + MIM_A["w"] / 2 + CAP_GAP + MIM_B["w"] / 2
    caps = {
        "a_p": mim(-a_centre, cap_y, MIM_A["w"], MIM_A["l"]),
        "a_n": mim(a_centre, cap_y, MIM_A["w"], MIM_A["l"]),
        "b_p": mim(-b_centre, cap_y, MIM_B["w"], MIM_B["l"]),
        "b_n": mim(b_centre, cap_y, MIM_B["w"], MIM_B["l"]),
    }
    tank_p, tank_n = tracks.y["TANK_P"], tracks.y["TANK_N"]

    def top_plate_drops(box, net, count):
        left = tank_drops(-box[2] + 0.6, -box[0] - 0.6, count, lo_units) if box[0] > 0 else None
        xs = [-x for x in left] if left else tank_drops(box[0] + 0.6, box[2] - 0.6, count, lo_units)
        for x in xs:
            rect("met4", x - 0.3, tracks.y[net] - 0.3, x + 0.3, box[1] + 0.5)
            via(x, tracks.y[net], 2, 4)
            rect("met3", x - 0.25, tracks.y[net] - 0.25, x + 0.25, tracks.y[net] + 0.25)
            tracks.x[net].append(x)

    for net, box in caps.items():
        top_plate_drops(box, "TANK_P" if net.endswith("p") else "TANK_N", 3)
    # The fixed cap is two antiparallel halves, so each tank side carries one top and one bottom
    # plate. A single cap put all of its bottom plate's 1.7 fF to the substrate on TANK_N.
    box = fixed[-1]
    middle = (box[0] + box[2]) / 2
    top_drops = tank_drops(box[0] + 0.6, middle - 0.6, 1, lo_units)
    bottom_drops = tank_drops(middle + 0.6, box[2] - 0.6, 1, lo_units)
    for side, top_net, bottom_net in ((-1, "TANK_P", "TANK_N"), (1, "TANK_N", "TANK_P")):
        for x in top_drops:
            x = side * -x
            rect("met4", x - 0.3, tracks.y[top_net] - 0.3, x + 0.3, fixed[side][1] + 0.5)
            via(x, tracks.y[top_net], 2, 4)
            tracks.x[top_net].append(x)
        for x in bottom_drops:
            x = side * -x
            rect("met3", x - 0.3, tracks.y[bottom_net] - 0.3, x + 0.3, fixed[side][1])
            via(x, tracks.y[bottom_net], 2, 3)
            tracks.x[bottom_net].append(x)

    # band switches above the caps, each split in two mirrored units, with their pull-downs
    top_cap = max(box[3] for box in caps.values())
    c0 = top_cap + 0.2 + 1.6
    for index, net in enumerate(["b_p", "a_p", "a_n", "b_n"]):
        tracks.add(net, c0 + index * TRACK_PITCH)
    switch_tap = c0 + 3 * TRACK_PITCH + 1.0
    sw_finger = SWITCH_A["w"] / SWITCH_A["nf"]
    switch_y = switch_tap + 0.44 + 0.6
    for net, box in caps.items():
        # bottom plate up to its track at the cap's outer end
        x = box[0] + 0.6 if net.endswith("p") else box[2] - 0.6
        rect("met3", x - 0.3, box[3], x + 0.3, tracks.y[net] + 0.25)
        via(x, tracks.y[net], 2, 3)
        tracks.x[net].append(x)

    sb_finger = SWITCH_B["w"] / SWITCH_B["nf"]
    pd_finger = PULL_DOWN["w"] / PULL_DOWN["nf"]
    parts = [("pull", "b", "CAP_B"), ("switch", "b", "CAP_B"), ("pull", "a", "CAP_A"), ("switch", "a", "CAP_A")]
    x = 0.7
    placed = []
    for kind, bank, gate in reversed(parts):
        spec = PULL_DOWN if kind == "pull" else (SWITCH_A if bank == "a" else SWITCH_B)
        fingers = spec["nf"] // (1 if kind == "pull" else UNITS)
        width = unit_width(fingers, spec["l"])
        placed.append((x, width, kind, bank, gate, spec, fingers))
        x += width + 1.2
    switch_top = switch_y + max(sw_finger, sb_finger, pd_finger)
    gate_tracks_y = switch_top + 1.3
    tracks.add("CAP_A", gate_tracks_y)
    tracks.add("CAP_B", gate_tracks_y + TRACK_PITCH)
    switch_edges = []
    for side in (1, -1):
        near, far = ("p", "n") if side < 0 else ("n", "p")
        for left, width, kind, bank, gate, spec, fingers in placed:
            x0 = left if side > 0 else -left - width
            finger_w = spec["w"] / spec["nf"]
            own = f"{bank}_{near}"
            other = f"{bank}_{far}"
            if kind == "pull":
                nets = [own if index % 2 == 0 else "VSS" for index in range(fingers + 1)]
                nets = nets if side > 0 else nets[::-1]
                strips, collectors, bar, _ = mos(x0, switch_y, fingers, finger_w, spec["l"], nets, "top",
                                                 {own: "bottom", "VSS": "tap"})
                for strip, net in zip(strips, nets):
                    if net == "VSS":
                        rect("met1", strip - 0.13, switch_tap + 0.2, strip + 0.13, switch_y + 0.1)
                members, level = collectors[own]
                rect("via2", members[0] - 0.1, level - 0.1, members[0] + 0.1, level + 0.1)
                tracks.stub(own, members[0], level)
            else:
                pattern = [own if index % 2 == 0 else other for index in range(fingers + 1)]
                if side < 0:
                    pattern = pattern[::-1]
                strips, collectors, bar, _ = mos(x0, switch_y, fingers, finger_w, spec["l"], pattern, "top",
                                                 {own: "top", other: "bottom"})
                for net in (own, other):
                    members, level = collectors[net]
                    pick = members[0] if side > 0 else members[-1]
                    if net == other:
                        pick = members[-1] if side > 0 else members[0]
                    rect("via2", pick - 0.1, level - 0.1, pick + 0.1, level + 0.1)
                    tracks.stub(net, pick, level)
            tracks.stub(gate, (bar[0] + bar[2]) / 2, bar[1] + 0.1, layer="met1")
            switch_edges.append((x0, x0 + width))
    switch_left = min(edge[0] for edge in switch_edges)
    switch_right = max(edge[1] for edge in switch_edges)
    tap_row(switch_left, switch_right, switch_tap)

    # plate pfets beyond the switches, in one n-well per side on that side's tank node, which
    # comes up from the unit-A top plate below on met4
    holders = []
    x = switch_right + 1.3
    for bank, spec, gate in (("a", PLATE_A, "CAP_A"), ("b", PLATE_B, "CAP_B")):
        width = unit_width(spec["nf"], spec["l"])
        holders.append((x, width, bank, spec, gate))
        x += width + 1.0
    well_tap = holders[-1][0] + holders[-1][1] + 0.6 + 0.22
    holder_top = switch_y + max(spec["w"] for _, _, _, spec, _ in holders)
    hold_rail = (switch_y - 0.4, switch_y - 0.17)
    for side in (1, -1):
        near = "p" if side < 0 else "n"
        tank = "TANK_P" if side < 0 else "TANK_N"
        for left, width, bank, spec, gate in holders:
            x0 = left if side > 0 else -left - width
            own = f"{bank}_{near}"
            nets = [own, tank] if side > 0 else [tank, own]
            strips, collectors, bar, _ = mos(x0, switch_y, spec["nf"], spec["w"] / spec["nf"], spec["l"], nets, "top",
                                             {own: "bottom", tank: "tap"}, implant="psdm")
            for strip, net in zip(strips, nets):
                if net == tank:
                    rect("met1", strip - 0.13, hold_rail[0], strip + 0.13, switch_y + 0.1)
            members, level = collectors[own]
            rect("via2", members[0] - 0.1, level - 0.1, members[0] + 0.1, level + 0.1)
            tracks.stub(own, members[0], level)
            tracks.stub(gate, (bar[0] + bar[2]) / 2, bar[1] + 0.1, layer="met1")
        tap_x = side * well_tap
        inner = side * (holders[0][0] + holders[0][1] - 0.145 - 0.13)
        rect("met1", inner, hold_rail[0], tap_x, hold_rail[1])
        rect("tap", tap_x - 0.22, switch_y, tap_x + 0.22, holder_top)
        rect("nsdm", tap_x - 0.345, switch_y - 0.125, tap_x + 0.345, holder_top + 0.125)
        cuts("licon", tap_x - 0.085, switch_y + 0.1, tap_x + 0.085, holder_top - 0.1, 0.17, 0.17)
        rect("li", tap_x - 0.22, switch_y, tap_x + 0.22, holder_top)
        cuts("mcon", tap_x - 0.085, switch_y + 0.1, tap_x + 0.085, holder_top - 0.1, 0.17, 0.19)
        rect("met1", tap_x - 0.22, hold_rail[0], tap_x + 0.22, holder_top)
        well_edges = sorted((side * (holders[0][0] - 0.18), side * (well_tap + 0.22 + 0.18)))
        rect("nwell", well_edges[0], switch_y - 0.18, well_edges[1], holder_top + 0.18)
        riser_y = (switch_y + holder_top) / 2
        via(tap_x, riser_y, 1, 4)
        plate = caps["a_p" if side < 0 else "a_n"]
        rect("met4", tap_x - 0.3, plate[3] - 0.5, tap_x + 0.3, riser_y + 0.2)

    # tracks, with P/N and I/Q groups drawn to one length
    spans = tracks.draw(
        groups=[["TANK_P", "TANK_N"], ["a_p", "a_n", "b_p", "b_n"], ["CAP_A", "CAP_B"]],
        stacks=[(["LO_IP", "LO_IN", "LO_QP", "LO_QN"], lo_units[-1]), (sw_i + sw_q, lo_units[-1]),
                (["IF_IP", "IF_IN", "IF_QP", "IF_QN"], rf_units[-1]), (sr_i + sr_q, rf_units[-1]),
                (["TAIL_I", "TAIL_Q"], 0)],
    )

    # VSS spines on both sides, joined by the tap rows and the dummy resistors
    reach = max(b_centre + MIM_B["w"] / 2 + 0.2, *(abs(edge) for pair in row_edges for edge in pair),
                *(abs(edge) for pair in spans.values() for edge in pair),
                (len(rrf_names) / 2) * rrf_pitch) + 1.5
    top = gate_tracks_y + TRACK_PITCH + 1.0
    for sign in (-1, 1):
        rect("met1", sign * reach, -1.0, sign * (reach + SPINE), top)
    for tap_y in (lo_tap, rf_tap):
        for sign in (-1, 1):
            edge = max(abs(pair[0]) for pair in row_edges)
            rect("met1", sign * (edge - 0.1), tap_y, sign * reach, tap_y + 0.44)
    for sign in (-1, 1):
        edge = switch_right if sign > 0 else -switch_left
        rect("met1", sign * (edge - 0.1), switch_tap, sign * reach, switch_tap + 0.44)

    # shield tracks, spine to spine
    for y in sorted(set(tracks.shields)):
        rect("met2", -reach - SPINE / 2 - 0.2, y - TRACK / 2, reach + SPINE / 2 + 0.2, y + TRACK / 2)
        for sign in (-1, 1):
            x = sign * (reach + SPINE / 2)
            rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # ports
    for net in ["LO_IP", "LO_IN", "LO_QP", "LO_QN", "IF_IP", "IF_IN", "IF_QP", "IF_QN",
                "TANK_P", "TANK_N", "TAIL_I", "TAIL_Q", "CAP_A", "CAP_B"]:
        label(net, "met2", spans[net][0] + 0.2, tracks.y[net])
    label("VSS", "met1", -reach - SPINE / 2, top - 1.0)
    return placements


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build()
    library = gdstk.Library("mixer_core", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(out)


if __name__ == "__main__":
    main()
