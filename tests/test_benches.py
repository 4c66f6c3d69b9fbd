"""Known answers for the bench scripts around the measurements."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.hop import commanded_band, crossings  # noqa: E402
from cicada.trim import trim_pins  # noqa: E402
from cicada.waves import MeasurementError  # noqa: E402

PINS = "\n".join(f"V{prefix}{bit} {prefix.lower()}{bit} 0 0" for prefix in ("PH", "GN") for bit in range(4))


def test_band_decode_matches_the_pin_table():
    assert commanded_band(False, True) == 1
    assert commanded_band(True, False) == 2
    assert commanded_band(False, False) == 2
    assert commanded_band(True, True) == 3


def test_crossings_tell_rising_from_falling():
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 3e-9), 1.8, 0.0)
    rising = crossings(t, v, 0.9, True)
    falling = crossings(t, v, 0.9, False)
    assert rising.size == 1 and falling.size == 1
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(3e-9, abs=2e-12)


@pytest.mark.parametrize("phase, gain", [(8, 8), (5, 10), (10, 5), (0, 15)])
def test_trim_pins_set_each_bit(phase, gain):
    text = trim_pins(PINS, phase, gain)
    for prefix, code in (("PH", phase), ("GN", gain)):
        for bit in range(4):
            level = "{vdd}" if code >> bit & 1 else "0"
            assert f"V{prefix}{bit} {prefix.lower()}{bit} 0 {level}" in text.splitlines()


def test_trim_pins_refuse_a_deck_without_the_sources():
    with pytest.raises(MeasurementError):
        trim_pins("VPH3 ph3 0 0\n", 8, 8)


def test_twenty_draws_meet_every_transition_at_every_offset():
    from cicada.trim import plan
    seen = {}
    for seed in range(1, 21):
        order, offset = plan(seed)
        bands = (2,) + order
        for before, after in zip(bands, bands[1:]):
            seen.setdefault((before, after), set()).add(round(offset * 1e12))
    assert len(seen) == 6
    assert all(len(offsets) == 5 for offsets in seen.values())


def test_draw_zero_is_refused():
    from cicada.trim import plan
    with pytest.raises(MeasurementError):
        plan(0)


def test_band_select_rewrites_sources_and_run_length():
    from cicada.trim import band_select, schedule_for
    deck = "VB1 band1_s 0 0\nVB0 band0_s 0 0\nVHOP hop_s 0 pulse(0 1 12n 50p 50p 2n 8.5n)\ntran 4p 37.3n 0 4p\n"
    schedule, stop = schedule_for(3)
    text = band_select(deck, schedule, stop)
    assert "pulse" not in text
    assert text.count("pwl(") == 3
    assert f"tran 8p {stop * 1e9:.4f}n 0 8p" in text
    with pytest.raises(MeasurementError):
        band_select(deck.replace("VB0 band0_s 0 0\n", ""), schedule, stop)


def test_steady_start_sets_supply_and_reference_and_starts_the_latch():
    from cicada.trim import steady_start
    deck = "VDD vdd 0 pwl(0 0 2n {vdd})\nIREFSET pref 0 pwl(0 0 2n 100u)\n\n.save v(out_p)\n"
    text = steady_start(deck)
    assert "VDD vdd 0 {vdd}" in text.splitlines()
    assert "IREFSET pref 0 100u" in text.splitlines()
    assert text.index(".nodeset") < text.index(".save")
    with pytest.raises(MeasurementError):
        steady_start(deck.replace("IREFSET", "IREF"))
