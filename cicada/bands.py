"""Figures of the bands testbench: start-up, carrier, swing, spurs and power of each band."""

import math
import sys

import numpy as np

from cicada.measure import (GRID_HZ, MAX_BIN, SAMPLES_PER_WINDOW, WINDOW_S, MeasurementError,
                            carrier_report, spectrum, tone)
from cicada.waves import require_window, resample, run_post, window_samples

# Band 2 is held from reset until the first HOP edge, then bands 1, 2 and 3 each get a window
# 4.5 ns after their own HOP edge
HOLD_END_S = 16e-9
BANDS = (
    (1, 3.432e9, 4.488e9, 20.5e-9),
    (2, 3.960e9, None, 29.0e-9),
    (3, 4.488e9, 3.432e9, 37.5e-9),
)
SIGNALS = ("v(out_p)", "v(out_n)", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(vdd)", "i(vdd)", "v(iref)")

# A band counts as produced when every other line, the image included, is 10 dB down
CLEAN_DBC = -10.0

# Start-up tolerance against the settled band-2 amplitude
STARTUP_DB = 0.1
STARTUP_STEP_S = 50e-12

# Lines weaker than this at OUT are too far below the spur limit to matter for out_added_db
ADDED_FLOOR_DBC = -46.0
SPUR_MAX_HZ = 13.5e9


def envelope(t, vdiff, f_hz, t_start, t_end, step=STARTUP_STEP_S):
    """Amplitude of the f_hz bin over a sliding 3.788 ns window, stamped at the window's centre.

    Returns (centre times, peak amplitudes). Every line on the 264 MHz grid is orthogonal to
    the carrier over one window, so spurs do not ripple the result.
    """
    require_window(t, t_start, t_end)
    index = f_hz / GRID_HZ
    if abs(index - round(index)) > 1e-6 or not 0 < round(index) <= MAX_BIN:
        raise MeasurementError(f"{f_hz / 1e6:.3f} MHz is not a 264 MHz grid bin")
    if t_end - t_start < WINDOW_S:
        raise MeasurementError("the span is shorter than one window")

    dt = WINDOW_S / SAMPLES_PER_WINDOW
    count = int(math.floor((t_end - t_start) / dt + 1e-9))
    samples = resample(t, vdiff, t_start, count * dt, count)
    phasor = samples * np.exp(-2j * np.pi * f_hz * dt * np.arange(count))
    running = np.concatenate(([0.0], np.cumsum(phasor)))
    stride = max(1, int(round(step / dt)))
    starts = np.arange(0, count - SAMPLES_PER_WINDOW + 1, stride)
    sums = running[starts + SAMPLES_PER_WINDOW] - running[starts]
    centres = t_start + (starts + SAMPLES_PER_WINDOW / 2) * dt
    return centres, np.abs(sums) * (2.0 / SAMPLES_PER_WINDOW)


def startup_time(t, vdiff, f_hz, t_end, settled_v, tolerance_db=STARTUP_DB):
    """Time from t = 0 until the carrier's envelope stays within tolerance_db of settled_v.

    Returns (time in s, settled flag). An envelope still outside the band at t_end gives t_end
    and False, so a bias that never settles fails with a number.
    """
    if not settled_v > 0.0:
        raise MeasurementError("no settled amplitude to compare with")
    centres, amplitudes = envelope(t, vdiff, f_hz, 0.0, t_end)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(amplitudes / settled_v))
    outside = np.flatnonzero(~(error_db <= tolerance_db))
    if outside.size == 0:
        return float(centres[0]), True
    if outside[-1] == centres.size - 1:
        return float(t_end), False
    return float(centres[outside[-1] + 1]), True


def added_lines(t, out_p, out_n, tank_p, tank_n, t0, carrier_hz, floor_dbc=ADDED_FLOOR_DBC,
                spur_max_hz=SPUR_MAX_HZ):
    """How much the output stage raises the tank's lines, relative to each one's carrier.

    Every grid line from 264 MHz to spur_max_hz other than the carrier counts. Returns a dict
    with the worst line at OUT (frequency, OUT and TANK levels in dBc) and added_db, the largest
    rise of a line at or above floor_dbc at OUT. If no line reaches the floor, the worst OUT
    line stands in, so the figure always comes from a line that was measured.
    """
    _, out_lines = spectrum(t, np.asarray(out_p) - np.asarray(out_n), t0)
    _, tank_lines = spectrum(t, np.asarray(tank_p) - np.asarray(tank_n), t0)
    out_carrier = abs(tone(out_lines, carrier_hz))
    tank_carrier = abs(tone(tank_lines, carrier_hz))
    if out_carrier == 0.0 or tank_carrier == 0.0:
        raise MeasurementError(f"no carrier at {carrier_hz / 1e6:.0f} MHz")

    top = int(math.floor(spur_max_hz / GRID_HZ + 1e-6))
    carrier_index = int(round(carrier_hz / GRID_HZ))
    indices = np.array([index for index in range(1, top + 1) if index != carrier_index])
    floor = 1e-15
    out_dbc = 20.0 * np.log10(np.maximum(np.abs(out_lines[indices]), floor) / out_carrier)
    tank_dbc = 20.0 * np.log10(np.maximum(np.abs(tank_lines[indices]), floor) / tank_carrier)

    worst = int(np.argmax(out_dbc))
    strong = out_dbc >= floor_dbc
    if not strong.any():
        strong[worst] = True
    added = out_dbc - tank_dbc
    return {
        "line_hz": float(indices[worst] * GRID_HZ),
        "out_dbc": float(out_dbc[worst]),
        "tank_dbc": float(tank_dbc[worst]),
        "added_db": float(added[strong].max()),
        "added_hz": float(indices[strong][int(np.argmax(added[strong]))] * GRID_HZ),
    }


def spread_db(amplitudes):
    """Ratio of the largest to the smallest carrier amplitude, in dB."""
    if not amplitudes or min(amplitudes) <= 0.0:
        raise MeasurementError("no carrier amplitudes to compare")
    return 20.0 * math.log10(max(amplitudes) / min(amplitudes))


def band_figures(t, waves):
    """One dict of figures for each band, from the output and tank waveforms."""
    figures = []
    for band, carrier_hz, image_hz, t0 in BANDS:
        out = carrier_report(t, waves["v(out_p)"], waves["v(out_n)"], t0, carrier_hz, image_hz)
        tank = carrier_report(t, waves["v(xdut.tank_p)"], waves["v(xdut.tank_n)"], t0, carrier_hz,
                              image_hz)
        _, amplitudes = spectrum(t, waves["v(out_p)"] - waves["v(out_n)"], t0)
        third = 20 * np.log10(abs(tone(amplitudes, 3 * carrier_hz)) / out.carrier_v)
        supply = resample(t, waves["v(vdd)"] * waves["i(vdd)"], t0, WINDOW_S, 4096)
        clean = out.spur_dbc <= CLEAN_DBC and (out.image_dbc is None or out.image_dbc <= CLEAN_DBC)
        figures.append({
            "band": band,
            "ok": clean,
            "out": out,
            "tank": tank,
            "lines": added_lines(t, waves["v(out_p)"], waves["v(out_n)"], waves["v(xdut.tank_p)"],
                                 waves["v(xdut.tank_n)"], t0, carrier_hz),
            "hd3_dbc": float(third),
            "power_mw": -1e3 * float(np.mean(supply)),
        })
    return figures


def startup_figures(t, waves):
    """Start-up time of band 2 from the supply ramp, and the IREF pin's headroom once settled."""
    _, carrier_hz, _, t0 = BANDS[1]
    vdiff = waves["v(out_p)"] - waves["v(out_n)"]
    _, amplitudes = spectrum(t, vdiff, t0)
    time_s, settled = startup_time(t, vdiff, carrier_hz, HOLD_END_S, abs(tone(amplitudes, carrier_hz)))
    headroom = window_samples(t, waves["v(vdd)"] - waves["v(iref)"], t0, t0 + WINDOW_S)
    return {"startup_s": time_s, "startup_settled": settled, "headroom_v": float(headroom.mean())}


def print_figures(figures, start):
    for entry in figures:
        band = entry["band"]
        out = entry["out"]
        lines = entry["lines"]
        print(f"out_mvpp_band{band} = {out.swing_mvpp:.1f}")
        print(f"tank_mvpp_band{band} = {entry['tank'].swing_mvpp:.1f}")
        print(f"spur_band{band}_dbc = {out.spur_dbc:.2f}")
        print(f"spur_band{band}_mhz = {out.spur_hz / 1e6:.0f}")
        if out.image_dbc is not None:
            print(f"image_band{band}_dbc = {out.image_dbc:.2f}")
        print(f"line_band{band}_mhz = {lines['line_hz'] / 1e6:.0f}")
        print(f"line_band{band}_out_dbc = {lines['out_dbc']:.2f}")
        print(f"line_band{band}_tank_dbc = {lines['tank_dbc']:.2f}")
        print(f"out_added_band{band}_db = {lines['added_db']:.2f}")
        print(f"out_added_band{band}_mhz = {lines['added_hz'] / 1e6:.0f}")
        print(f"power_band{band}_mw = {entry['power_mw']:.2f}")
        print(f"out_hd3_band{band}_dbc = {entry['hd3_dbc']:.2f}")
    print(f"bands_ok = {sum(entry['ok'] for entry in figures)}")
    print(f"tank_spread_db = {spread_db([entry['tank'].carrier_v for entry in figures]):.2f}")
    print(f"swing_mvpp = {min(entry['out'].swing_mvpp for entry in figures):.1f}")
    print(f"power_mw = {max(entry['power_mw'] for entry in figures):.2f}")
    print(f"out_hd3_dbc = {max(entry['hd3_dbc'] for entry in figures):.2f}")
    print(f"out_added_db = {max(entry['lines']['added_db'] for entry in figures):.2f}")
    print(f"startup_settled = {int(start['startup_settled'])}")
    print(f"startup_ns = {start['startup_s'] * 1e9:.2f}")
    print(f"iref_headroom_v = {start['headroom_v']:.3f}")


def report(t, waves):
    print_figures(band_figures(t, waves), startup_figures(t, waves))


def main():
    return run_post("bands", "bands.txt", SIGNALS, report)


if __name__ == "__main__":
    sys.exit(main())
