"""Known answers for the start-up and output-line figures of the bands testbench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cicada.bands import added_lines, envelope, startup_time  # noqa: E402
from cicada.measure import MeasurementError  # noqa: E402

LO_HZ = 3960e6
BAND_3_HZ = 4488e6


def time_axis(t_end, seed=1, shortest=0.5e-12, longest=2.0e-12):
    rng = np.random.default_rng(seed)
    count = int(t_end / shortest) + 2
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, count))))
    return np.append(t[t < t_end], t_end)


def rising_carrier(t, tau, final=0.4, spur_dbc=-30.0):
    """A carrier whose amplitude rises as 1 - exp(-t/tau), with a grid spur beside it."""
    amplitude = final * (1.0 - np.exp(-t / tau))
    spur = final * 10 ** (spur_dbc / 20) * np.cos(2 * np.pi * (LO_HZ + 1056e6) * t + 0.4)
    return amplitude * np.cos(2 * np.pi * LO_HZ * t) + spur


# Envelope and start-up

def test_envelope_of_steady_carrier_ignores_grid_spurs():
    t = time_axis(10e-9)
    v = rising_carrier(t, 1e-12)
    centres, amplitudes = envelope(t, v, LO_HZ, 2e-9, 10e-9)
    assert centres[0] == pytest.approx(2e-9 + 1.894e-9, abs=2e-12)
    np.testing.assert_allclose(amplitudes, 0.4, rtol=2e-4)


@pytest.mark.parametrize("tau", [0.5e-9, 1.0e-9])
def test_startup_of_exponential_rise(tau):
    t = time_axis(14e-9, seed=2)
    v = rising_carrier(t, tau)
    time_s, settled = startup_time(t, v, LO_HZ, 14e-9, 0.4)
    # The window-centred mean of 1 - exp(-t/tau) is 1 - exp(-t/tau) * sinh(x)/x, x = W/(2 tau)
    x = (1 / 264e6) / (2 * tau)
    expected = tau * math.log(math.sinh(x) / x / (1 - 10 ** (-0.1 / 20)))
    assert settled
    assert time_s == pytest.approx(expected, abs=0.06e-9)


def test_startup_against_a_wrong_final_level_never_settles():
    t = time_axis(14e-9, seed=3)
    v = rising_carrier(t, 0.5e-9)
    time_s, settled = startup_time(t, v, LO_HZ, 14e-9, 0.4 * 1.02)
    assert not settled
    assert time_s == pytest.approx(14e-9)


def test_startup_catches_a_late_dip():
    t = time_axis(14e-9, seed=4)
    v = rising_carrier(t, 0.3e-9)
    v = np.where((t > 9e-9) & (t < 9.5e-9), 0.9 * v, v)
    time_s, settled = startup_time(t, v, LO_HZ, 14e-9, 0.4)
    assert settled
    assert time_s > 9.5e-9


def test_startup_refuses_truncated_or_missing_input():
    t = time_axis(10e-9, seed=5)
    v = rising_carrier(t, 0.5e-9)
    with pytest.raises(MeasurementError):
        startup_time(t, v, LO_HZ, 14e-9, 0.4)
    with pytest.raises(MeasurementError):
        startup_time(t, v, LO_HZ, 10e-9, 0.0)
    with pytest.raises(MeasurementError):
        startup_time(t, v, 4000e6, 10e-9, 0.4)


# Lines added by the output stage

def band_3_lines(t, t0, line_dbc, third_dbc, amplitude=0.3):
    phase = 2 * np.pi * (t - t0)
    v = amplitude * np.cos(phase * BAND_3_HZ)
    v += amplitude * 10 ** (line_dbc / 20) * np.cos(phase * 2376e6 + 0.5)
    v += amplitude * 10 ** (third_dbc / 20) * np.cos(phase * 3 * BAND_3_HZ + 1.1)
    return 0.9 + v / 2, 0.9 - v / 2


@pytest.mark.parametrize("out_line, out_third, added, added_hz", [
    (-30.0, -40.0, 6.0, 2376e6),
    (-40.0, -28.0, 5.0, 3 * BAND_3_HZ),
])
def test_added_lines_in_both_orders(out_line, out_third, added, added_hz):
    t = time_axis(8e-9, seed=6)
    t0 = 2e-9
    tank_p, tank_n = band_3_lines(t, t0, -36.0, -33.0, amplitude=0.7)
    out_p, out_n = band_3_lines(t, t0, out_line, out_third)
    lines = added_lines(t, out_p, out_n, tank_p, tank_n, t0, BAND_3_HZ)
    assert lines["added_db"] == pytest.approx(added, abs=0.05)
    assert lines["added_hz"] == pytest.approx(added_hz)
    worst_hz = 2376e6 if out_line > out_third else 3 * BAND_3_HZ
    assert lines["line_hz"] == pytest.approx(worst_hz)
    assert lines["out_dbc"] == pytest.approx(max(out_line, out_third), abs=0.05)


def test_added_lines_skip_weak_lines_and_report_a_drop():
    t = time_axis(8e-9, seed=7)
    t0 = 2e-9
    tank_p, tank_n = band_3_lines(t, t0, -36.0, -70.0)
    out_p, out_n = band_3_lines(t, t0, -38.0, -50.0)
    lines = added_lines(t, out_p, out_n, tank_p, tank_n, t0, BAND_3_HZ)
    assert lines["added_hz"] == pytest.approx(2376e6)
    assert lines["added_db"] == pytest.approx(-2.0, abs=0.05)


def test_added_lines_refuse_truncated_input():
    t = time_axis(5e-9, seed=8)
    tank_p, tank_n = band_3_lines(t, 2e-9, -36.0, -40.0)
    with pytest.raises(MeasurementError):
        added_lines(t, tank_p, tank_n, tank_p, tank_n, 2e-9, BAND_3_HZ)


def test_spread_takes_largest_over_smallest_in_either_order():
    from cicada.bands import spread_db
    assert spread_db([0.5, 1.0, 0.8]) == pytest.approx(6.0206, abs=1e-3)
    assert spread_db([1.0, 0.8, 0.5]) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        spread_db([])
    with pytest.raises(MeasurementError):
        spread_db([0.0, 1.0])
