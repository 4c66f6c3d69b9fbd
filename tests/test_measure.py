"""Known-answer tests of the waveform reader and the measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Repository root on the path, so the tests run from any folder without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cicada.measure import (MeasurementError, WINDOW_S, carrier_report, cycles, harmonics,  # noqa: E402
                            image_rejection_dbc, quadrature_error, ripple, settling, spectrum,
                            tone, worst)
from cicada.waves import read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "wrdata_small.txt"

LO_HZ = 3960e6
IF_HZ = 528e6
BAND_1_HZ = 3432e6
BAND_3_HZ = 4488e6


def time_axis(t_end, seed=1, shortest=0.3e-12, longest=0.9e-12):
    """Non-uniform steps like a simulator's, ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    count = int(t_end / shortest) + 2
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, count))))
    return np.append(t[t < t_end], t_end)


def split(vdiff, common=0.9):
    return common + vdiff / 2, common - vdiff / 2


# Reader

def test_read_wrdata_ngspice_sample():
    t, waves = read_wrdata(SAMPLE, ["v(outp)", "V(OUTN)", "v(ramp)"])
    assert set(waves) == {"v(outp)", "V(OUTN)", "v(ramp)"}
    assert t[0] == 0.0 and t[-1] == pytest.approx(1e-9, abs=1e-18)
    assert np.all(np.diff(t) > 0)
    assert np.ptp(np.diff(t)) > 1e-12

    sine = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    np.testing.assert_allclose(waves["v(outp)"], 0.9 + sine, atol=2e-8)
    np.testing.assert_allclose(waves["V(OUTN)"], 0.9 - sine, atol=2e-8)
    np.testing.assert_allclose(waves["v(ramp)"], 1.8e9 * t, atol=2e-8)


def _rows(text):
    lines = text.splitlines()
    return lines[0], lines[1:]


def _join(header, rows):
    return "\n".join([header] + rows) + "\n"


def _replace_field(text, row, column, value):
    header, rows = _rows(text)
    fields = rows[row].split()
    fields[column] = value
    rows[row] = " " + "  ".join(fields) + " "
    return _join(header, rows)


def _short_row(text):
    header, rows = _rows(text)
    rows[10] = " " + "  ".join(rows[10].split()[:-1]) + " "
    return _join(header, rows)


def _long_row(text):
    header, rows = _rows(text)
    rows[10] = rows[10] + " 1.0e-01 "
    return _join(header, rows)


def _blank_line(text):
    header, rows = _rows(text)
    return _join(header, rows[:20] + [""] + rows[20:])


def _swap_rows(text):
    header, rows = _rows(text)
    rows[5], rows[6] = rows[6], rows[5]
    return _join(header, rows)


def _repeat_row(text):
    header, rows = _rows(text)
    return _join(header, rows[:6] + [rows[5]] + rows[6:])


def _without_singlescale(text):
    header, rows = _rows(text)
    names = header.split()
    header = " ".join(f"{names[0]} {name}" for name in names[1:])
    rebuilt = []
    for row in rows:
        fields = row.split()
        rebuilt.append(" ".join(f"{fields[0]} {field}" for field in fields[1:]))
    return _join(header, rebuilt)


def _no_time_column(text):
    header, rows = _rows(text)
    return _join(header.replace("time", "index"), rows)


GARBLED = {
    "empty": lambda text: "",
    "blank": lambda text: "\n \n",
    "header only": lambda text: text.splitlines(keepends=True)[0],
    "one row": lambda text: "".join(text.splitlines(keepends=True)[:2]),
    "short row": _short_row,
    "long row": _long_row,
    "blank line": _blank_line,
    "non-numeric": lambda text: _replace_field(text, 12, 2, "8.9x"),
    "nan": lambda text: _replace_field(text, 12, 1, "nan"),
    "inf": lambda text: _replace_field(text, 30, 3, "-inf"),
    "nan time": lambda text: _replace_field(text, 30, 0, "nan"),
    "time backwards": _swap_rows,
    "time repeated": _repeat_row,
    "cut mid-row": lambda text: text[:-23],
    "cut mid-field": lambda text: text[:-5],
    "cut to a shorter number": lambda text: text[:-9],
    "without wr_singlescale": _without_singlescale,
    "no time column": _no_time_column,
}


@pytest.mark.parametrize("name", GARBLED)
def test_read_wrdata_rejects_garbled(tmp_path, name):
    text = SAMPLE.read_text()
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[name](text))
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(outp)", "v(outn)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(outp)"])


def test_read_wrdata_rejects_missing_name():
    with pytest.raises(MeasurementError, match="v\\(tank\\)"):
        read_wrdata(SAMPLE, ["v(outp)", "v(tank)"])


# Spectrum and image

def test_spectrum_amplitude_and_phase():
    t = time_axis(6e-9)
    t0 = 1.1e-9
    v = (0.25 * np.cos(2 * np.pi * BAND_1_HZ * (t - t0) + math.radians(30))
         + 0.1 * np.sin(2 * np.pi * IF_HZ * (t - t0)) + 0.05)
    frequencies, amplitudes = spectrum(t, v, t0)
    assert frequencies[-1] >= 27e9
    assert frequencies[13] == pytest.approx(BAND_1_HZ)
    assert abs(tone(amplitudes, BAND_1_HZ)) == pytest.approx(0.25, rel=1e-4)
    assert math.degrees(np.angle(tone(amplitudes, BAND_1_HZ))) == pytest.approx(30, abs=0.01)
    assert abs(tone(amplitudes, IF_HZ)) == pytest.approx(0.1, rel=1e-4)
    assert math.degrees(np.angle(tone(amplitudes, IF_HZ))) == pytest.approx(-90, abs=0.01)
    assert amplitudes[0].real == pytest.approx(0.05, abs=1e-6)


def ssb_output(t, error_path, sideband, gain_db, phase_deg, amplitude=0.4):
    """LO_I*IF_I + LO_Q*IF_Q with the gain and phase error on one path's LO.

    Giving the IF paths in the other order selects the upper sideband.
    """
    lo_i = np.cos(2 * np.pi * LO_HZ * t)
    lo_q = np.sin(2 * np.pi * LO_HZ * t)
    if_i = np.cos(2 * np.pi * IF_HZ * t)
    if_q = np.sin(2 * np.pi * IF_HZ * t)
    if sideband == "upper":
        if_i, if_q = if_q, if_i
    gain = 10 ** (gain_db / 20)
    theta = math.radians(phase_deg)
    if error_path == "I":
        lo_i = gain * np.cos(2 * np.pi * LO_HZ * t + theta)
    else:
        lo_q = gain * np.sin(2 * np.pi * LO_HZ * t + theta)
    return amplitude * (lo_i * if_i + lo_q * if_q)


@pytest.mark.parametrize("gain_db, phase_deg", [(0.1, 1.0), (-0.4, 2.5), (0.25, -0.5)])
@pytest.mark.parametrize("sideband", ["lower", "upper"])
@pytest.mark.parametrize("error_path", ["I", "Q"])
def test_image_matches_sideband_equation(error_path, sideband, gain_db, phase_deg):
    t = time_axis(10e-9, seed=2)
    vdiff = ssb_output(t, error_path, sideband, gain_db, phase_deg)
    vp, vn = split(vdiff)
    if sideband == "lower":
        carrier_hz, image_hz = BAND_1_HZ, BAND_3_HZ
    else:
        carrier_hz, image_hz = BAND_3_HZ, BAND_1_HZ

    for periods in (1, 2):
        report = carrier_report(t, vp, vn, 1.7e-9, carrier_hz, image_hz, periods=periods)
        assert report.image_dbc == pytest.approx(image_rejection_dbc(gain_db, phase_deg), abs=0.1)

        gain = 10 ** (gain_db / 20)
        expected = 0.2 * math.sqrt(1 + gain ** 2 + 2 * gain * math.cos(math.radians(phase_deg)))
        assert report.carrier_v == pytest.approx(expected, rel=5e-3)


def test_spectrum_fails_on_truncated_waveform():
    t = time_axis(7e-9, seed=2)
    vp, vn = split(ssb_output(t, "I", "lower", 0.1, 1.0))
    cut = t < 1.7e-9 + 0.6 * WINDOW_S
    with pytest.raises(MeasurementError, match="truncated"):
        carrier_report(t[cut], vp[cut], vn[cut], 1.7e-9, BAND_1_HZ, BAND_3_HZ)
    with pytest.raises(MeasurementError, match="truncated"):
        carrier_report(t, vp, vn, 4.0e-9, BAND_1_HZ, BAND_3_HZ, periods=2)
    with pytest.raises(MeasurementError, match="truncated"):
        spectrum(t[t > 0.5e-9], vp[t > 0.5e-9], 0.2e-9)


def test_spectrum_rejects_garbled_input():
    t = time_axis(5e-9)
    v = np.sin(2 * np.pi * BAND_1_HZ * t)
    with pytest.raises(MeasurementError):
        spectrum(t, v[:-1], 0.5e-9)
    broken = v.copy()
    broken[2000] = np.nan
    with pytest.raises(MeasurementError):
        spectrum(t, broken, 0.5e-9)
    backwards = t.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(MeasurementError):
        spectrum(backwards, v, 0.5e-9)
    with pytest.raises(MeasurementError):
        spectrum(t, v, 0.5e-9, periods=1.5)


def test_off_grid_carrier_is_refused():
    t = time_axis(5e-9)
    vp, vn = split(np.sin(2 * np.pi * BAND_1_HZ * t))
    with pytest.raises(MeasurementError, match="grid"):
        carrier_report(t, vp, vn, 0.5e-9, 3.5e9)


def test_sideband_equation_known_answers():
    assert image_rejection_dbc(0.1, 1.0) == pytest.approx(-39.6, abs=0.05)
    assert image_rejection_dbc(0.0, 1.0) == pytest.approx(20 * math.log10(math.tan(math.radians(0.5))),
                                                          abs=0.01)
    assert image_rejection_dbc(0.0, 2.0) - image_rejection_dbc(0.0, 1.0) == pytest.approx(6.02,
                                                                                          abs=0.05)
    gain = 10 ** (0.1 / 20)
    assert image_rejection_dbc(0.1, 0.0) == pytest.approx(20 * math.log10((gain - 1) / (gain + 1)),
                                                          abs=0.01)
    assert image_rejection_dbc(-0.1, -1.0) == pytest.approx(image_rejection_dbc(0.1, 1.0), abs=1e-9)


# Carrier report

def carrier_with_tones(t, carrier_hz, tones, offset=0.0, amplitude=0.35):
    """Carrier plus {frequency: dBc} tones at scattered phases."""
    vdiff = amplitude * np.cos(2 * np.pi * carrier_hz * t) + offset
    for number, (f_hz, dbc) in enumerate(tones.items()):
        vdiff += amplitude * 10 ** (dbc / 20) * np.cos(2 * np.pi * f_hz * t + 0.7 * number + 0.3)
    return split(vdiff)


@pytest.mark.parametrize("harmonic_dbc, lo_dbc, spur_hz", [
    (-30.0, -36.0, 3 * BAND_1_HZ),
    (-36.0, -30.0, LO_HZ),
])
def test_carrier_report_finds_spurs(harmonic_dbc, lo_dbc, spur_hz):
    t = time_axis(6e-9, seed=3)
    # Image, DC and a tone above the search limit are all stronger than the spurs
    tones = {BAND_3_HZ: -25.0, LO_HZ: lo_dbc, 3 * BAND_1_HZ: harmonic_dbc, 52 * 264e6: -15.0,
             5544e6: -41.0}
    vp, vn = carrier_with_tones(t, BAND_1_HZ, tones, offset=0.02)
    report = carrier_report(t, vp, vn, 1.2e-9, BAND_1_HZ, BAND_3_HZ)
    assert report.carrier_v == pytest.approx(0.35, rel=1e-3)
    assert report.image_dbc == pytest.approx(-25.0, abs=0.05)
    assert report.lo_feedthrough_dbc == pytest.approx(lo_dbc, abs=0.05)
    assert report.spur_hz == pytest.approx(spur_hz)
    assert report.spur_dbc == pytest.approx(-30.0, abs=0.05)


def test_carrier_report_band_2_has_no_image_or_lo_figure():
    t = time_axis(6e-9, seed=4)
    vp, vn = carrier_with_tones(t, LO_HZ, {2904e6: -33.0, 5016e6: -38.0})
    report = carrier_report(t, vp, vn, 1.0e-9, LO_HZ)
    assert report.image_dbc is None
    assert report.lo_feedthrough_dbc is None
    assert report.spur_hz == pytest.approx(2904e6)
    assert report.spur_dbc == pytest.approx(-33.0, abs=0.05)


def test_swing_of_known_sine():
    t = time_axis(6e-9, seed=5)
    vp, vn = split(0.35 * np.sin(2 * np.pi * BAND_3_HZ * t + 0.4) + 0.01)
    report = carrier_report(t, vp, vn, 1.3e-9, BAND_3_HZ, BAND_1_HZ)
    assert report.swing_mvpp == pytest.approx(700.0, abs=0.5)
    assert report.carrier_v == pytest.approx(0.35, rel=1e-3)


# Cycles, ripple and settling

def test_cycles_use_rising_crossings():
    t = time_axis(4e-9, seed=6)
    delay = 0.1e-9
    v = 0.3 * np.sin(2 * np.pi * LO_HZ * (t - delay))
    starts, periods, amplitudes = cycles(t, v, 0.5e-9, 3.5e-9)
    first = delay + math.ceil((0.5e-9 - delay) * LO_HZ) / LO_HZ
    assert starts[0] == pytest.approx(first, abs=0.05e-12)
    np.testing.assert_allclose(periods, 1 / LO_HZ, rtol=1e-4)
    np.testing.assert_allclose(amplitudes, 0.6, rtol=1e-3)
    assert len(starts) == math.floor((3.5e-9 - first) * LO_HZ)


def alternating_periods(t, period, depth, amplitude=0.3):
    """Rising crossings at known times with periods period*(1 +- depth) in turn."""
    count = int(t[-1] / period) + 2
    lengths = period * (1 + depth * (-1.0) ** np.arange(count))
    crossings = np.concatenate(([0.0], np.cumsum(lengths)))
    phase = np.interp(t, crossings, 2 * np.pi * np.arange(crossings.size))
    return amplitude * np.sin(phase), crossings


def test_ripple_known_answer():
    t = time_axis(10e-9, seed=7)
    v, crossings = alternating_periods(t, 1 / BAND_3_HZ, 0.006)
    inside = crossings[(crossings >= 2e-9) & (crossings <= 9e-9)]
    lengths = np.diff(inside)
    expected = np.max(np.abs(lengths - lengths.mean())) / lengths.mean()
    assert ripple(t, v, 2e-9, 9e-9) == pytest.approx(expected, abs=2e-5)


def spurred_carrier(t, lower_dbc, upper_dbc, amplitude=0.35):
    """4488 MHz with tones at 2376 and 6600 MHz.

    The lower tone is inverted, so the pair phase-modulates the carrier and moves the period most.
    """
    lower = -10 ** (lower_dbc / 20) * np.cos(2 * np.pi * 2376e6 * t)
    upper = 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * 6600e6 * t)
    return amplitude * (np.cos(2 * np.pi * BAND_3_HZ * t) + lower + upper)


def test_band_3_ripple_over_one_percent_never_settles():
    # IF at HD3 -18 and HD5 -20 dBc, the design review's finding 1
    t = time_axis(16e-9, seed=8)
    v = spurred_carrier(t, -34.7, -32.2)
    assert ripple(t, v, 8e-9, 16e-9) == pytest.approx(0.0136, abs=5e-4)
    result = settling(t, v, 8e-9, 16e-9, BAND_3_HZ)
    assert result.settled is False
    assert result.time_s == pytest.approx(8e-9, abs=1e-18)


def test_band_3_ripple_within_budget_settles():
    t = time_axis(16e-9, seed=8)
    v = spurred_carrier(t, -44.0, -42.0)
    assert ripple(t, v, 8e-9, 16e-9) == pytest.approx(0.0045, abs=3e-4)
    result = settling(t, v, 8e-9, 16e-9, BAND_3_HZ)
    assert result.settled is True
    assert 0 <= result.time_s < 1 / BAND_3_HZ


def hop(t, t_switch, f_from, f_to, tau_frequency, amplitude_step, tau_amplitude, final=0.3):
    """Carrier moving from f_from to f_to after t_switch, with exponential frequency and amplitude."""
    after = np.maximum(t - t_switch, 0.0)
    decay = np.exp(-after / tau_frequency)
    transient = (f_from - f_to) * tau_frequency * (1 - decay)
    cycles_done = np.where(t < t_switch, f_from * t, f_from * t_switch + f_to * after + transient)
    envelope = final * (1 + amplitude_step * np.exp(-after / tau_amplitude))
    return envelope * np.sin(2 * np.pi * cycles_done)


def expected_settling(t_switch, t_hop, f_from, f_to, tau_frequency, amplitude_step, tau_amplitude):
    # Period 1% long once f = f_to/1.01, amplitude 1 dB high once the excess is 10**(1/20) - 1
    frequency_time = tau_frequency * math.log(abs(f_from - f_to) / f_to / (1 - 1 / 1.01))
    amplitude_time = tau_amplitude * math.log(amplitude_step / (10 ** (1 / 20) - 1))
    return t_switch - t_hop + max(frequency_time, amplitude_time)


@pytest.mark.parametrize("tau_frequency, amplitude_step, tau_amplitude", [
    (0.5e-9, 0.3, 0.3e-9),
    (0.3e-9, 1.0, 0.8e-9),
], ids=["period-limited", "amplitude-limited"])
def test_settling_known_answer(tau_frequency, amplitude_step, tau_amplitude):
    t = time_axis(16.5e-9, seed=9)
    t_hop, t_switch = 8e-9, 8.45e-9
    v = hop(t, t_switch, LO_HZ, BAND_3_HZ, tau_frequency, amplitude_step, tau_amplitude)
    result = settling(t, v, t_hop, 16e-9, BAND_3_HZ)
    expected = expected_settling(t_switch, t_hop, LO_HZ, BAND_3_HZ, tau_frequency, amplitude_step,
                                 tau_amplitude)
    assert result.settled is True
    assert result.time_s == pytest.approx(expected, abs=1 / BAND_3_HZ)
    assert result.final_period_s == pytest.approx(1 / BAND_3_HZ, rel=1e-4)
    assert result.final_pp_v == pytest.approx(0.6, rel=1e-3)


def test_hop_to_wrong_carrier_is_not_settled():
    t = time_axis(16.5e-9, seed=10)
    v = 0.3 * np.sin(2 * np.pi * BAND_1_HZ * t)
    result = settling(t, v, 8e-9, 16e-9, BAND_3_HZ)
    assert result.settled is False
    assert result.time_s == pytest.approx(8e-9, abs=1e-18)
    assert result.final_period_s == pytest.approx(1 / BAND_1_HZ, rel=1e-4)


def test_settling_fails_on_truncated_or_short_segment():
    t = time_axis(12e-9, seed=11)
    v = 0.3 * np.sin(2 * np.pi * BAND_3_HZ * t)
    with pytest.raises(MeasurementError, match="truncated"):
        settling(t, v, 8e-9, 16e-9, BAND_3_HZ)
    with pytest.raises(MeasurementError, match="cycles"):
        settling(t, v, 8e-9, 10e-9, BAND_3_HZ, final_span=0.5e-9)
    with pytest.raises(MeasurementError, match="cycles"):
        ripple(t, v, 8e-9, 8.6e-9)


# Quadrature and harmonics

def if_pair(t, sequence, error_deg, amplitude_i=0.25, amplitude_q=0.24):
    """Differential IF_I and IF_Q at the RF port, with offsets and reverse-sequence HD3."""
    sign = 1.0 if sequence == "cw" else -1.0
    phase_q = math.radians(sign * 90.0 + error_deg)
    omega = 2 * np.pi * IF_HZ * t
    in_phase = amplitude_i * (np.cos(omega) + 0.04 * np.cos(3 * omega)) + 0.005
    quadrature = amplitude_q * (np.cos(omega + phase_q) + 0.04 * np.cos(3 * (omega + phase_q))) - 0.007
    ip, in_ = split(in_phase, common=1.05)
    qp, qn = split(quadrature, common=1.05)
    return ip, in_, qp, qn


@pytest.mark.parametrize("error_deg", [0.3, -0.3])
@pytest.mark.parametrize("sequence", ["cw", "ccw"])
def test_quadrature_error_signed(sequence, error_deg):
    t = time_axis(6e-9, seed=12)
    measured = quadrature_error(t, *if_pair(t, sequence, error_deg), 1.3e-9, sequence)
    assert measured == pytest.approx(error_deg, abs=0.01)


def test_quadrature_error_spread_over_both_sequences():
    t = time_axis(6e-9, seed=12)
    errors = [quadrature_error(t, *if_pair(t, sequence, error), 1.3e-9, sequence)
              for sequence in ("cw", "ccw") for error in (0.3, -0.3)]
    assert np.std(errors) == pytest.approx(0.3, abs=0.01)


def test_quadrature_error_wrong_sequence_wraps():
    t = time_axis(6e-9, seed=12)
    assert quadrature_error(t, *if_pair(t, "cw", 0.3), 1.3e-9, "ccw") == pytest.approx(-179.7, abs=0.01)
    with pytest.raises(MeasurementError, match="sequence"):
        quadrature_error(t, *if_pair(t, "cw", 0.3), 1.3e-9, "ccq")


def test_harmonics_known_answer():
    t = time_axis(6e-9, seed=13)
    omega = 2 * np.pi * IF_HZ * t
    v = 0.2 * (np.cos(omega) + 10 ** (-28 / 20) * np.cos(3 * omega + 0.4)
               + 10 ** (-32 / 20) * np.cos(5 * omega - 1.0)) - 0.003
    result = harmonics(t, v, 1.3e-9, IF_HZ, periods=1)
    assert result.hd3_dbc == pytest.approx(-28.0, abs=0.02)
    assert result.hd5_dbc == pytest.approx(-32.0, abs=0.02)
    assert result.offset_v == pytest.approx(-0.003, abs=1e-6)


# Worst pick

@pytest.mark.parametrize("values, key, expected", [
    ({"2-3": 1.2e-9, "3-1": 2.4e-9}, None, ("3-1", 2.4e-9)),
    ({"3-1": 2.4e-9, "2-3": 1.2e-9}, None, ("3-1", 2.4e-9)),
    ({"band 1": -41.0, "band 3": -38.5}, None, ("band 3", -38.5)),
    ({"band 3": -38.5, "band 1": -41.0}, None, ("band 3", -38.5)),
    ({"cw": -0.5, "ccw": 0.3}, abs, ("cw", -0.5)),
    ({"ccw": 0.3, "cw": -0.5}, abs, ("cw", -0.5)),
])
def test_worst_in_both_orders(values, key, expected):
    assert worst(values, key) == expected


@pytest.mark.parametrize("values", [{}, {"band 1": None}, {"band 1": -40.0, "band 3": math.nan}])
def test_worst_refuses_missing_values(values):
    with pytest.raises(MeasurementError):
        worst(values)


# A decaying LO line two bins from the image, as after a hop: the image still reads true
def test_image_ignores_a_decaying_line_two_bins_away():
    t = np.arange(0, 8e-9, 0.5e-12)
    carrier, image = 0.3, 0.3 * 10 ** (-57 / 20)
    drift = 0.3 * 10 ** (-38 / 20) * np.exp(-t / 3e-9)
    vdiff = (carrier * np.cos(2 * np.pi * 4.488e9 * t) + image * np.cos(2 * np.pi * 3.432e9 * t + 1.0)
             + drift * np.cos(2 * np.pi * 3.96e9 * t))
    for t0 in (0.5e-9, 1.0e-9, 2.0e-9):
        report = carrier_report(t, vdiff, np.zeros_like(t), t0, 4.488e9, 3.432e9)
        assert report.image_dbc == pytest.approx(-57.0, abs=1.0)


def test_unknown_window_is_an_error():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        spectrum(t, np.sin(2 * np.pi * 528e6 * t), 0.0, window="flat")
