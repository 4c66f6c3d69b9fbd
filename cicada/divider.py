"""Figures of the divider testbench: quadrature error, harmonics, offset and common mode at the RF port."""

import sys

import numpy as np

from cicada.measure import WINDOW_S, harmonics, quadrature_error
from cicada.waves import (MeasurementError, check_waveform, require_window, resample, run_post,
                          window_samples)

IF_HZ = 528e6
SIGNALS = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(div_ccw)", "i(vdiv)", "v(tail_i)", "v(tail_q)")

# Window starts in the divider deck, two IF periods each. Every figure comes from the second
# window, and the first one, just before it, shows that the figure has stopped moving. The
# coupling caps into the selector settle with about 2.5 ns after the start-up.
WINDOWS = (("cw", 16.212e-9), ("ccw", 27.388e-9))
EARLY_WINDOWS = (("cw", 12.424e-9), ("ccw", 23.6e-9))

# Mode switch: clockwise to counter-clockwise on the DIV_CCW edge inside this span
SWITCH_SPAN = (18.5e-9, 22.5e-9)
SWITCH_PHASE_DEG = 5.0


def edge_time(t, v, t0, t1):
    """First rising crossing of the midpoint between the lowest and highest v inside [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    require_window(t, t0, t1)
    inside = np.flatnonzero((t >= t0) & (t <= t1))
    low, high = v[inside].min(), v[inside].max()
    if high - low < 0.1:
        raise MeasurementError(f"no edge between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    middle = 0.5 * (low + high)
    above = inside[v[inside] >= middle]
    after = above[0]
    if after == inside[0]:
        raise MeasurementError("the line is already high where the span starts")
    before = after - 1
    return float(t[before] + (middle - v[before]) * (t[after] - t[before]) / (v[after] - v[before]))


def switch_time(t, v, t_edge, t_final, f_hz=IF_HZ, phase_deg=SWITCH_PHASE_DEG, step=1e-12):
    """Time from t_edge until v stays within phase_deg of its final periodic waveform.

    The final waveform is v itself one or more whole periods later, from t_final on. An error of
    phase_deg in phase moves a sine by up to sin(phase_deg) of its amplitude, so that is the bound.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    period = 1.0 / f_hz
    if t_final <= t_edge:
        raise MeasurementError("the final waveform must start after the edge")
    require_window(t, t_edge, t_final + 2 * period)

    final = window_samples(t, v, t_final, t_final + period)
    amplitude = 0.5 * (final.max() - final.min())
    if amplitude <= 0.0:
        raise MeasurementError("no signal after the switch")
    bound = np.sin(np.radians(phase_deg))

    # The final waveform must itself repeat, or a slow drift would pass as settled
    later = np.arange(t_final, t_final + period, step)
    drift = np.abs(np.interp(later + period, t, v) - np.interp(later, t, v)).max() / amplitude
    if drift > bound:
        raise MeasurementError("the waveform has not settled where the final waveform starts")

    times = np.arange(t_edge, t_final, step)
    shift = np.ceil((t_final - times) / period) * period
    error = np.abs(np.interp(times, t, v) - np.interp(times + shift, t, v)) / amplitude
    outside = np.flatnonzero(error > bound)
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        raise MeasurementError("the waveform has not settled where the final waveform starts")
    return float(times[outside[-1] + 1] - t_edge)


def window_mean(t, v, t0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    require_window(t, t0, t0 + WINDOW_S)
    return float(resample(t, v, t0, WINDOW_S, 4096).mean())


def window_minimum(t, v, t0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    require_window(t, t0, t0 + WINDOW_S)
    return float(window_samples(t, v, t0, t0 + WINDOW_S).min())


def window_figures(t, waves, windows):
    figures = {}
    for sequence, t0 in windows:
        figures[f"phase_error_{sequence}_deg"] = quadrature_error(
            t, waves["v(if_ip)"], waves["v(if_in)"], waves["v(if_qp)"], waves["v(if_qn)"], t0, sequence)
        for path in ("i", "q"):
            result = harmonics(t, waves[f"v(if_{path}p)"] - waves[f"v(if_{path}n)"], t0, IF_HZ)
            figures[f"hd3_{path}_{sequence}_dbc"] = result.hd3_dbc
            figures[f"hd5_{path}_{sequence}_dbc"] = result.hd5_dbc
            figures[f"offset_{path}_{sequence}_mv"] = result.offset_v * 1e3
            figures[f"amplitude_{path}_{sequence}_mv"] = result.fundamental_v * 1e3

        # Mean of the four RF-port pins, and the divider's own supply current
        pins = sum(window_mean(t, waves[name], t0) for name in SIGNALS[:4])
        figures[f"common_mode_{sequence}_v"] = pins / 4
        figures[f"current_{sequence}_ma"] = window_mean(t, waves["i(vdiv)"], t0) * 1e3
        figures[f"tail_min_{sequence}_v"] = min(window_minimum(t, waves[name], t0)
                                                for name in ("v(tail_i)", "v(tail_q)"))
    return figures


def settling_change(early, final, prefix):
    """Largest change of the figures named prefix* from the early to the final window."""
    names = [name for name in early if name.startswith(prefix)]
    if not names or any(name not in final for name in names):
        raise MeasurementError(f"no figures {prefix}* in both windows")
    return max(abs(final[name] - early[name]) for name in names)


def divider_figures(t, waves):
    figures = window_figures(t, waves, WINDOWS)
    early = window_figures(t, waves, EARLY_WINDOWS)

    t_edge = edge_time(t, waves["v(div_ccw)"], *SWITCH_SPAN)
    quadrature = waves["v(if_qp)"] - waves["v(if_qn)"]
    figures["switch_ns"] = switch_time(t, quadrature, t_edge, WINDOWS[1][1]) * 1e9

    figures["hd3_dbc"] = max(value for name, value in figures.items() if name.startswith("hd3_"))
    figures["hd5_dbc"] = max(value for name, value in figures.items() if name.startswith("hd5_"))
    figures["offset_mv"] = max(abs(value) for name, value in figures.items() if name.startswith("offset_"))
    figures["tail_min_v"] = min(figures["tail_min_cw_v"], figures["tail_min_ccw_v"])

    # change from the early window, as a check that the bias and the mode switch have settled
    figures["settle_phase_deg"] = settling_change(early, figures, "phase_error_")
    figures["settle_offset_mv"] = settling_change(early, figures, "offset_")
    figures["settle_amplitude_mv"] = settling_change(early, figures, "amplitude_")
    return figures


def print_figures(t, waves):
    for name, value in divider_figures(t, waves).items():
        print(f"{name} = {value:.4f}")


def main():
    return run_post("divider", "divider.txt", SIGNALS, print_figures)


if __name__ == "__main__":
    sys.exit(main())
