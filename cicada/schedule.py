"""Band-select schedules for the whole-circuit decks: BAND and HOP sources and their segments."""

import math
import sys
from dataclasses import dataclass

from cicada.measure import WINDOW_S
from cicada.waves import MeasurementError

CLOCK_HZ = 1.056e9
CLOCK_PERIOD_S = 1.0 / CLOCK_HZ
IF_PERIOD_S = 2.0 / CLOCK_HZ

# Pin timing as the architecture gives it: 50 ps edges, BAND settled 1 ns before HOP
EDGE_S = 50e-12
BAND_LEAD_S = 1e-9
HOP_HIGH_S = 2e-9

# HOP's 50 % point lands this long after a rising clock crossing at offset 0
AFTER_CLOCK_EDGE_S = 20e-12

# (BAND1, BAND0) for each band; reset leaves band 2
BAND_BITS = {1: (0, 1), 2: (1, 0), 3: (1, 1)}


@dataclass(frozen=True)
class Segment:
    band: int
    hop_s: float
    end_s: float


def hop_offsets(count):
    """count HOP offsets spread evenly over one IF period, the first at zero."""
    if count < 1:
        raise MeasurementError("need at least one HOP offset")
    return [index * IF_PERIOD_S / count for index in range(count)]


def segments(bands, first_hop_s, segment_s, offset_s, stop_s):
    """One Segment a band: HOP edges segment_s apart, each offset_s after a clock edge.

    The first edge is the earliest clock-aligned one at or after first_hop_s. The last segment
    ends at stop_s.
    """
    if not bands:
        raise MeasurementError("a schedule needs at least one band")
    for band in bands:
        if band not in BAND_BITS:
            raise MeasurementError(f"no band {band!r}")
    if not 0.0 <= offset_s < IF_PERIOD_S:
        raise MeasurementError(f"offset {offset_s:.3e} s is outside one IF period")
    if segment_s < BAND_LEAD_S + HOP_HIGH_S + EDGE_S:
        raise MeasurementError(f"segment {segment_s:.3e} s is too short for the pin timing")

    # Whole clock periods keep every edge at the same clock phase
    periods = math.ceil(segment_s / CLOCK_PERIOD_S - 1e-9)
    step = periods * CLOCK_PERIOD_S
    first = math.ceil((first_hop_s - AFTER_CLOCK_EDGE_S - offset_s) / CLOCK_PERIOD_S - 1e-9)
    start = first * CLOCK_PERIOD_S + AFTER_CLOCK_EDGE_S + offset_s
    hops = [start + index * step for index in range(len(bands))]
    if hops[0] < BAND_LEAD_S + EDGE_S:
        raise MeasurementError("the first HOP edge leaves no room for BAND to settle")
    ends = hops[1:] + [stop_s]
    if stop_s <= hops[-1]:
        raise MeasurementError(f"the run stops at {stop_s:.3e} s, before the last HOP edge")
    return [Segment(band, hop, end) for band, hop, end in zip(bands, hops, ends)]


def _pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points) + ")"


def sources(schedule, high="{vdd}"):
    """SPICE lines for VB1, VB0 and VHOP, driving band_s nodes from reset (band 2) through schedule."""
    bit_points = ([(0.0, "0")], [(0.0, "0")])
    levels = list(BAND_BITS[2])
    for index in (0, 1):
        bit_points[index][0] = (0.0, high if levels[index] else "0")
    hop_points = [(0.0, "0")]
    for segment in schedule:
        change = segment.hop_s - BAND_LEAD_S - EDGE_S / 2
        for index, wanted in enumerate(BAND_BITS[segment.band]):
            if wanted != levels[index]:
                old, new = (high, "0") if levels[index] else ("0", high)
                bit_points[index].extend([(change, old), (change + EDGE_S, new)])
                levels[index] = wanted
        rise = segment.hop_s - EDGE_S / 2
        fall = rise + EDGE_S + HOP_HIGH_S
        hop_points.extend([(rise, "0"), (rise + EDGE_S, high), (fall, high), (fall + EDGE_S, "0")])
    return [
        f"VB1 band1_s 0 {_pwl(bit_points[0])}",
        f"VB0 band0_s 0 {_pwl(bit_points[1])}",
        f"VHOP hop_s 0 {_pwl(hop_points)}",
    ]


# Odd draws hop 2-3-1-2, even draws 2-1-3-2: together they hold all six transitions
ORDERS = ((1, 3, 2), (3, 1, 2))
OFFSETS = 5
# The divider's coupling capacitors start charged from the latches' state at the operating
# point and take about 3 ns a time constant to let go; at 8 ns the first band's LO came through
# at -21 dBc on one draw at ss_hot, at 14 ns it is under -40 dBc.
FIRST_HOP_S = 14e-9
SEGMENT_S = 8.5e-9
WINDOW_DELAY_S = 4.5e-9
TAIL_S = 0.1e-9


def plan(seed):
    """(band order, HOP offset in s) for a draw of the trim and model benches; seeds start at 1."""
    if seed < 1:
        raise MeasurementError(f"seed {seed} is not a draw number")
    order = ORDERS[seed % 2]
    offset = hop_offsets(OFFSETS)[((seed - 1) // 2) % OFFSETS]
    return order, offset


def schedule_for(seed):
    order, offset = plan(seed)
    first = segments(order, FIRST_HOP_S, SEGMENT_S, offset, 1.0)
    stop = first[-1].hop_s + WINDOW_DELAY_S + WINDOW_S + TAIL_S
    # The run goes a little past the last segment, so rounding of the stop time never cuts it
    return segments(order, FIRST_HOP_S, SEGMENT_S, offset, stop), stop + TAIL_S


# hop_logic's lines for each band: (DIV_CW, DIV_CCW, DIV_DC, CAP_A, CAP_B)
MODE_LINES = {1: (0, 1, 0, 1, 1), 2: (0, 0, 1, 1, 0), 3: (1, 0, 0, 0, 0)}
MODE_NAMES = ("VCW cw_s", "VCCW ccw_s", "VDC dc_s", "VCA ca_s", "VCB cb_s")
# HOP to the switch lines through hop_logic, as the hop bench measures it at tt
LOGIC_DELAY_S = 0.5e-9


def mode_sources(schedule, high="{vdd}"):
    """SPICE lines for the divider-mode and bank lines as hop_logic drives them, from reset (band 2)."""
    points = [[(0.0, high if level else "0")] for level in MODE_LINES[2]]
    levels = list(MODE_LINES[2])
    for segment in schedule:
        change = segment.hop_s + LOGIC_DELAY_S - EDGE_S / 2
        for index, wanted in enumerate(MODE_LINES[segment.band]):
            if wanted != levels[index]:
                old, new = (high, "0") if levels[index] else ("0", high)
                points[index].extend([(change, old), (change + EDGE_S, new)])
                levels[index] = wanted
    return [f"{name} 0 {_pwl(line)}" for name, line in zip(MODE_NAMES, points)]


def deck_lines(bands, first_hop_s, segment_s, offset_s, width=100):
    """BAND and HOP source lines for a deck, wrapped with continuation lines, and the run length."""
    probe = segments(bands, first_hop_s, segment_s, offset_s, 1.0)
    stop = probe[-1].hop_s + (probe[-1].hop_s - probe[-2].hop_s if len(probe) > 1 else segment_s)
    lines = []
    for line in sources(segments(bands, first_hop_s, segment_s, offset_s, stop)):
        words = line.split(" ")
        current = words[0]
        for word in words[1:]:
            if len(current) + 1 + len(word) > width:
                lines.append(current)
                current = "+"
            current += " " + word
        lines.append(current)
    return lines, stop


def main(argv):
    """python3 -m cicada.schedule BANDS FIRST_NS SEGMENT_NS OFFSET_INDEX OFFSETS, e.g. 3,1,2 12 8 0 1"""
    if len(argv) != 5:
        print(main.__doc__, file=sys.stderr)
        return 2
    bands = [int(band) for band in argv[0].split(",")]
    offset = hop_offsets(int(argv[4]))[int(argv[3])]
    lines, stop = deck_lines(bands, float(argv[1]) * 1e-9, float(argv[2]) * 1e-9, offset)
    print("\n".join(lines))
    print(f"* run length {stop * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
