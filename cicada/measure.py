"""Spectral, settling and quadrature measurements for the cicada-hop benches."""

import math
from dataclasses import dataclass

import numpy as np

from cicada.waves import (MeasurementError, check_waveform, require_window, resample,
                          window_samples)

__all__ = [
    "MeasurementError", "GRID_HZ", "WINDOW_S", "SAMPLES_PER_WINDOW", "MAX_BIN", "MIN_CYCLES",
    "spectrum", "tone", "CarrierReport", "carrier_report", "cycles", "Settling", "settling",
    "ripple", "quadrature_error", "Harmonics", "harmonics", "image_rejection_dbc", "worst",
]

# Coherent grid
GRID_HZ = 264e6
WINDOW_S = 1.0 / GRID_HZ
# 4096 points per 3.788 ns window is a 0.925 ps step
SAMPLES_PER_WINDOW = 4096
# Bins 0 to 128 x 264 MHz, so spectrum() reaches 33.792 GHz
MAX_BIN = 128

# Settling rules
PERIOD_TOLERANCE = 0.01
AMPLITUDE_TOLERANCE_DB = 1.0
MIN_CYCLES = 4

SEQUENCE_PHASE_DEG = {"cw": 90.0, "ccw": -90.0}

# Floor for empty bins, so a perfectly clean synthetic tone gives a number, not -inf
_FLOOR = 1e-15


def _grid_index(f_hz):
    index = int(round(f_hz / GRID_HZ))
    if index < 0 or index > MAX_BIN or abs(f_hz - index * GRID_HZ) > 1e3:
        raise MeasurementError(
            f"{f_hz / 1e6:.3f} MHz is not a 264 MHz grid bin up to {MAX_BIN * GRID_HZ / 1e9:.3f} GHz")
    return index


def _periods(periods):
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of windows, got {periods}")
    return int(periods)


def _dbc(amplitude, reference):
    return 20.0 * math.log10(max(abs(amplitude), _FLOOR * abs(reference)) / abs(reference))


def spectrum(t, v, t0, periods=1, window="rect"):
    """Coherent DFT of v over periods x 3.788 ns from t0.

    Returns (frequencies in Hz, complex amplitudes in V) for bins 0 to MAX_BIN x 264 MHz.
    A bin holds the sine's peak amplitude and its cosine phase at t0, so
    A*cos(2*pi*f*(t - t0) + phi) reads A*exp(1j*phi). Bin 0 holds the mean.

    window "hann" reads a grid tone at the same amplitude (phase inverted) but spreads it over
    its two neighbouring bins, and keeps a decaying tone's skirt out of bins two or more away.
    """
    periods = _periods(periods)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    span = periods * WINDOW_S
    require_window(t, t0, t0 + span)

    points = periods * SAMPLES_PER_WINDOW
    samples = resample(t, v, t0, span, points)
    if window == "hann":
        samples = samples * (1.0 - np.cos(2.0 * np.pi * np.arange(points) / points))
    elif window != "rect":
        raise MeasurementError(f"no window {window!r}")
    amplitudes = np.fft.rfft(samples)[: MAX_BIN * periods + 1 : periods] * (2.0 / points)
    amplitudes[0] /= 2.0
    frequencies = np.arange(MAX_BIN + 1) * GRID_HZ
    return frequencies, amplitudes


def tone(amplitudes, f_hz):
    """The complex amplitude of the grid bin at f_hz in a spectrum() result."""
    return amplitudes[_grid_index(f_hz)]


@dataclass(frozen=True)
class CarrierReport:
    carrier_v: float
    swing_mvpp: float
    image_dbc: float | None
    lo_feedthrough_dbc: float | None
    spur_dbc: float
    spur_hz: float


def carrier_report(t, vp, vn, t0, carrier_hz, image_hz=None, lo_hz=3.96e9, spur_max_hz=13.5e9,
                   periods=1):
    """Carrier, image, LO feedthrough and highest spur of vp - vn over periods x 3.788 ns."""
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    frequencies, amplitudes = spectrum(t, vdiff, t0, periods)

    carrier_index = _grid_index(carrier_hz)
    carrier = amplitudes[carrier_index]
    if abs(carrier) == 0.0:
        raise MeasurementError(f"no carrier at {carrier_hz / 1e6:.0f} MHz")

    # The image is read through a Hann window. The window starts 4.5 ns after a hop, while the
    # LO feedthrough is still drifting two bins away, and a rectangular window let that drift
    # move a -57 dBc image by 5 dB from one 0.25 ns shift of the window to the next.
    image_dbc = None
    excluded = {carrier_index}
    if image_hz is not None:
        image_index = _grid_index(image_hz)
        if abs(image_index - carrier_index) < 2:
            raise MeasurementError("the image must lie two or more bins from the carrier")
        excluded.add(image_index)
        _, smooth = spectrum(t, vdiff, t0, periods, "hann")
        image_dbc = _dbc(smooth[image_index], smooth[carrier_index])

    lo_index = _grid_index(lo_hz)
    lo_dbc = None if lo_index == carrier_index else _dbc(amplitudes[lo_index], carrier)

    # Spur search, LO feedthrough and harmonics included
    top = int(math.floor(spur_max_hz / GRID_HZ + 1e-6))
    if top > MAX_BIN:
        raise MeasurementError(f"spur search limit {spur_max_hz / 1e9:.3f} GHz is above the spectrum")
    candidates = [index for index in range(1, top + 1) if index not in excluded]
    if not candidates:
        raise MeasurementError("no bins to search for spurs")
    spur_index = max(candidates, key=lambda index: abs(amplitudes[index]))

    swing = window_samples(t, vdiff, t0, t0 + periods * WINDOW_S)
    return CarrierReport(
        carrier_v=float(abs(carrier)),
        swing_mvpp=float(swing.max() - swing.min()) * 1e3,
        image_dbc=image_dbc,
        lo_feedthrough_dbc=lo_dbc,
        spur_dbc=_dbc(amplitudes[spur_index], carrier),
        spur_hz=float(frequencies[spur_index]),
    )


def cycles(t, v, t0, t1):
    """Whole cycles of v between rising zero crossings inside [t0, t1].

    Returns (start times in s, periods in s, peak-to-peak amplitudes in V), one entry a cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    require_window(t, t0, t1)

    before = np.flatnonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))
    crossings = t[before] - v[before] * (t[before + 1] - t[before]) / (v[before + 1] - v[before])
    keep = (crossings >= t0) & (crossings <= t1)
    before = before[keep]
    crossings = crossings[keep]
    if crossings.size < 2:
        empty = np.empty(0)
        return empty, empty, empty

    # Cycle k spans samples before[k] + 1 to before[k + 1], and both crossings sit at zero
    segments = before + 1
    highest = np.maximum(np.maximum.reduceat(v, segments)[:-1], 0.0)
    lowest = np.minimum(np.minimum.reduceat(v, segments)[:-1], 0.0)
    return crossings[:-1], np.diff(crossings), highest - lowest


@dataclass(frozen=True)
class Settling:
    time_s: float
    settled: bool
    final_period_s: float
    final_pp_v: float


def settling(t, vdiff, t_hop, t_end, carrier_hz, final_span=2e-9):
    """Time from t_hop to the start of the first cycle after which every cycle stays settled.

    Settled means a period within 1% and a peak-to-peak amplitude within 1 dB of the mean over
    the segment's last final_span seconds. A segment that never settles, or whose final mean
    period is more than 1% from 1/carrier_hz, gives its own length and settled=False.
    """
    if not 0.0 < final_span < t_end - t_hop:
        raise MeasurementError(f"final span {final_span:.3e} s does not fit the segment")
    starts, periods, amplitudes = cycles(t, vdiff, t_hop, t_end)
    final = starts >= t_end - final_span
    if np.count_nonzero(final) < MIN_CYCLES:
        raise MeasurementError(
            f"{np.count_nonzero(final)} whole cycles in the last {final_span * 1e9:.2f} ns, "
            f"need {MIN_CYCLES}")

    final_period = float(periods[final].mean())
    final_pp = float(amplitudes[final].mean())
    segment = t_end - t_hop
    unsettled = Settling(segment, False, final_period, final_pp)
    if abs(final_period * carrier_hz - 1.0) > PERIOD_TOLERANCE:
        return unsettled

    period_ok = np.abs(periods / final_period - 1.0) <= PERIOD_TOLERANCE
    with np.errstate(divide="ignore"):
        level_db = 20.0 * np.log10(amplitudes / final_pp)
    amplitude_ok = np.abs(level_db) <= AMPLITUDE_TOLERANCE_DB
    failing = np.flatnonzero(~(period_ok & amplitude_ok))
    first = 0 if failing.size == 0 else int(failing[-1]) + 1
    if first == starts.size:
        return unsettled
    return Settling(float(starts[first] - t_hop), True, final_period, final_pp)


def ripple(t, vdiff, t0, t1):
    """Steady period ripple over [t0, t1] as a fraction: max |period - mean| / mean."""
    _, periods, _ = cycles(t, vdiff, t0, t1)
    if periods.size < MIN_CYCLES:
        raise MeasurementError(f"{periods.size} whole cycles in the window, need {MIN_CYCLES}")
    mean = periods.mean()
    return float(np.max(np.abs(periods - mean)) / mean)


def quadrature_error(t, ip, in_, qp, qn, t0, sequence, f_hz=528e6, periods=1):
    """Phase of IF_Q less IF_I at f_hz, less the sequence's expected +90 (cw) or -90 (ccw), in deg.

    The result is wrapped to [-180, 180).
    """
    if sequence not in SEQUENCE_PHASE_DEG:
        raise MeasurementError(f"sequence must be 'cw' or 'ccw', got {sequence!r}")
    in_phase = np.asarray(ip, dtype=float) - np.asarray(in_, dtype=float)
    quadrature = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    index = _grid_index(f_hz)
    i_tone = spectrum(t, in_phase, t0, periods)[1][index]
    q_tone = spectrum(t, quadrature, t0, periods)[1][index]
    if abs(i_tone) == 0.0 or abs(q_tone) == 0.0:
        raise MeasurementError(f"no {f_hz / 1e6:.0f} MHz fundamental on IF_I or IF_Q")

    error = math.degrees(np.angle(q_tone / i_tone)) - SEQUENCE_PHASE_DEG[sequence]
    return (error + 180.0) % 360.0 - 180.0


@dataclass(frozen=True)
class Harmonics:
    fundamental_v: float
    hd3_dbc: float
    hd5_dbc: float
    offset_v: float


def harmonics(t, v, t0, f_hz, periods=1):
    """HD3 and HD5 relative to the fundamental at f_hz, and the mean, of a differential signal."""
    _, amplitudes = spectrum(t, v, t0, periods)
    fundamental = amplitudes[_grid_index(f_hz)]
    if abs(fundamental) == 0.0:
        raise MeasurementError(f"no fundamental at {f_hz / 1e6:.0f} MHz")
    return Harmonics(
        fundamental_v=float(abs(fundamental)),
        hd3_dbc=_dbc(amplitudes[_grid_index(3 * f_hz)], fundamental),
        hd5_dbc=_dbc(amplitudes[_grid_index(5 * f_hz)], fundamental),
        offset_v=float(amplitudes[0].real),
    )


def image_rejection_dbc(gain_error_db, phase_error_deg):
    """Image relative to the carrier of an SSB mixer with the given path gain and phase errors.

    Sideband-rejection equation of Lee, "A 3-to-8-GHz Fast-Hopping Frequency Synthesizer in
    0.18-um CMOS Technology", Section III-A, equation (10).
    """
    gain = 10.0 ** (gain_error_db / 20.0)
    cosine = math.cos(math.radians(phase_error_deg))
    image = 1.0 + gain * gain - 2.0 * gain * cosine
    carrier = 1.0 + gain * gain + 2.0 * gain * cosine
    if carrier <= 0.0:
        raise MeasurementError("the carrier cancels for these errors")
    return 10.0 * math.log10(max(image / carrier, _FLOOR ** 2))


def worst(values, key=None):
    """The (label, value) pair of a {label: value} mapping with the largest key(value).

    key defaults to the value itself (dBc, settling time, ripple). Pass key=abs for signed
    errors. The first label wins a tie.
    """
    if not values:
        raise MeasurementError("nothing to pick the worst from")
    score = key if key is not None else (lambda value: value)
    best_label = None
    best_score = None
    for label, value in values.items():
        if value is None:
            raise MeasurementError(f"{label}: no value")
        current = float(score(value))
        if not math.isfinite(current):
            raise MeasurementError(f"{label}: value is not finite")
        if best_score is None or current > best_score:
            best_label, best_score = label, current
    return best_label, values[best_label]
