"""Known-answer tests of the divider bench's edge and mode-switch measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cicada.divider import edge_time, settling_change, switch_time, window_minimum  # noqa: E402
from cicada.waves import MeasurementError  # noqa: E402

IF_HZ = 528e6


def time_axis(t_end, seed=3, shortest=0.3e-12, longest=0.9e-12):
    rng = np.random.default_rng(seed)
    count = int(t_end / shortest) + 2
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, count))))
    return np.append(t[t < t_end], t_end)


def ramp(t, t_mid, high=1.8, rise=50e-12):
    return high * np.clip((t - t_mid) / rise + 0.5, 0.0, 1.0)


def switched_sine(t, t_edge, tau, amplitude=0.3):
    """Q flips sign at t_edge and its old phase dies away with time constant tau."""
    omega = 2 * np.pi * IF_HZ * t
    new = -amplitude * np.cos(omega)
    old = amplitude * np.cos(omega)
    weight = np.where(t < t_edge, 1.0, np.exp(-(t - t_edge) / tau))
    return weight * old + (1 - weight) * new


def test_edge_time_known_answer():
    t = time_axis(10e-9)
    assert edge_time(t, ramp(t, 4e-9), 2e-9, 8e-9) == pytest.approx(4e-9, abs=1e-12)


def test_edge_time_refuses_a_flat_or_falling_line():
    t = time_axis(10e-9)
    with pytest.raises(MeasurementError, match="no edge"):
        edge_time(t, np.zeros_like(t), 2e-9, 8e-9)
    with pytest.raises(MeasurementError, match="already high"):
        edge_time(t, 1.8 - ramp(t, 4e-9), 2e-9, 8e-9)


@pytest.mark.parametrize("tau", [0.1e-9, 0.3e-9])
def test_switch_time_known_answer(tau):
    # |error| = 2 A exp(-t/tau) |cos| stays under A sin(5 deg) from tau ln(2 / sin(5 deg)) on,
    # within one period of the bound because the cosine peaks twice a period
    t = time_axis(14e-9)
    measured = switch_time(t, switched_sine(t, 4e-9, tau), 4e-9, 10e-9)
    bound = tau * np.log(2 / np.sin(np.radians(5)))
    assert bound - 1 / IF_HZ / 2 <= measured <= bound + 1e-12


def test_switch_time_orders_a_slow_and_a_fast_switch():
    t = time_axis(14e-9)
    fast = switch_time(t, switched_sine(t, 4e-9, 0.1e-9), 4e-9, 10e-9)
    slow = switch_time(t, switched_sine(t, 4e-9, 0.5e-9), 4e-9, 10e-9)
    assert slow > fast + 0.5e-9


def test_switch_time_refuses_an_unsettled_or_truncated_waveform():
    t = time_axis(14e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        switch_time(t, switched_sine(t, 4e-9, 20e-9), 4e-9, 10e-9)
    short = t[t < 9e-9]
    with pytest.raises(MeasurementError, match="truncated"):
        switch_time(short, switched_sine(short, 4e-9, 0.1e-9), 4e-9, 10e-9)


def test_window_minimum_known_answer():
    # a 1056 MHz ripple about 0.3 V; its dip at 12 ns lies outside the window that starts at 2 ns
    t = time_axis(14e-9)
    tail = 0.3 + 0.02 * np.sin(2 * np.pi * 1.056e9 * t) - 0.1 * (np.abs(t - 12e-9) < 0.1e-9)
    assert window_minimum(t, tail, 2e-9) == pytest.approx(0.28, abs=2e-4)
    assert window_minimum(t, tail, 10e-9) == pytest.approx(0.18, abs=2e-4)


def test_window_minimum_refuses_a_short_or_garbled_wave():
    t = time_axis(4e-9)
    with pytest.raises(MeasurementError):
        window_minimum(t, np.full_like(t, 0.3), 2e-9)
    t = time_axis(14e-9)
    garbled = np.full_like(t, 0.3)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        window_minimum(t, garbled, 2e-9)


@pytest.mark.parametrize("i_change, q_change", [(0.1, -0.4), (-0.4, 0.1)])
def test_settling_change_takes_the_largest_change_in_either_path(i_change, q_change):
    early = {"offset_i_cw_mv": 1.0, "offset_q_cw_mv": -2.0, "amplitude_i_cw_mv": 300.0}
    final = {"offset_i_cw_mv": 1.0 + i_change, "offset_q_cw_mv": -2.0 + q_change,
             "amplitude_i_cw_mv": 350.0, "offset_mv": 2.4}
    assert settling_change(early, final, "offset_") == pytest.approx(0.4)


def test_settling_change_refuses_a_missing_figure():
    with pytest.raises(MeasurementError):
        settling_change({"offset_i_cw_mv": 1.0}, {"offset_q_cw_mv": 1.0}, "offset_")
    with pytest.raises(MeasurementError):
        settling_change({}, {"offset_i_cw_mv": 1.0}, "offset_")
