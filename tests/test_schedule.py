"""Known answers for the band-select schedules."""

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.schedule import (BAND_BITS, CLOCK_HZ, IF_PERIOD_S, hop_offsets, segments,  # noqa: E402
                             sources)
from cicada.waves import MeasurementError  # noqa: E402


def pwl_level(line, time_s, high=1.8):
    """Value of a pwl() source line at time_s, with {vdd} read as high."""
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[0::2]]
    levels = [high if value == "{vdd}" else float(value) for value in fields[1::2]]
    return float(np.interp(time_s, times, levels))


def test_offsets_spread_over_one_if_period():
    offsets = hop_offsets(5)
    assert offsets[0] == 0.0
    assert np.allclose(np.diff(offsets), IF_PERIOD_S / 5)
    assert offsets[-1] < IF_PERIOD_S


@pytest.mark.parametrize("offset_index", range(5))
def test_hops_keep_their_clock_phase(offset_index):
    offset = hop_offsets(5)[offset_index]
    schedule = segments([3, 1, 2], 16e-9, 10e-9, offset, 60e-9)
    for segment in schedule:
        cycles = (segment.hop_s - 20e-12 - offset) * CLOCK_HZ
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert schedule[0].hop_s >= 16e-9
    assert [segment.band for segment in schedule] == [3, 1, 2]
    assert schedule[-1].end_s == 60e-9
    assert schedule[0].end_s == schedule[1].hop_s


@pytest.mark.parametrize("order", [[3, 1, 2], [1, 3, 2]])
def test_sources_hold_each_band_across_its_hop(order):
    schedule = segments(order, 16e-9, 10e-9, hop_offsets(5)[3], 60e-9)
    lines = {line.split()[0]: line for line in sources(schedule)}
    for segment in schedule:
        bits = tuple(round(pwl_level(lines[name], segment.hop_s) / 1.8) for name in ("VB1", "VB0"))
        assert bits == BAND_BITS[segment.band]
        assert pwl_level(lines["VHOP"], segment.hop_s) == pytest.approx(0.9, abs=2e-3)
        assert pwl_level(lines["VHOP"], segment.hop_s - 0.1e-9) == 0.0
        assert pwl_level(lines["VHOP"], segment.hop_s + 1e-9) == 1.8
    assert tuple(round(pwl_level(lines[name], 0.0) / 1.8) for name in ("VB1", "VB0")) == BAND_BITS[2]


def test_bad_schedules_are_refused():
    with pytest.raises(MeasurementError):
        segments([4], 16e-9, 10e-9, 0.0, 60e-9)
    with pytest.raises(MeasurementError):
        segments([1], 16e-9, 10e-9, IF_PERIOD_S, 60e-9)
    with pytest.raises(MeasurementError):
        segments([1, 3], 16e-9, 10e-9, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        segments([1], 16e-9, 2e-9, 0.0, 60e-9)
    with pytest.raises(MeasurementError):
        hop_offsets(0)


def test_deck_lines_wrap_and_cover_the_last_segment():
    from cicada.schedule import deck_lines
    lines, stop = deck_lines([3, 1, 2], 12e-9, 8e-9, 0.0, width=60)
    assert all(len(line) <= 60 or " " not in line.strip() for line in lines)
    assert [line.split()[0] for line in lines if not line.startswith("+")] == ["VB1", "VB0", "VHOP"]
    joined = " ".join(line.lstrip("+ ") if line.startswith("+") else "\n" + line for line in lines)
    hop_line = [line for line in joined.splitlines() if line.startswith("VHOP")][0]
    rises = segments([3, 1, 2], 12e-9, 8e-9, 0.0, stop)
    assert pwl_level(hop_line, rises[-1].hop_s + 1e-9) == 1.8
    assert stop > rises[-1].hop_s + 8e-9
