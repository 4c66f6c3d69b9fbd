import math

import numpy as np
import pytest

from cicada import model
from cicada.measure import image_rejection_dbc
from cicada.model import Blocks, IfPort, LoPath, ModelError, Response


def flat_response():
    frequencies = np.arange(1, model.AC_POINTS + 1) * 264e6
    ones = np.ones(frequencies.size, dtype=complex)
    return Response(frequencies=frequencies, tank=ones, out=ones)


def port(sequence, phase_deg=0.0, gain_db=0.0, amplitude=0.2):
    ideal = 90.0 if sequence == "cw" else -90.0
    q = amplitude * 10 ** (gain_db / 20) * np.exp(1j * math.radians(ideal + phase_deg))
    zeros = {n: 0j for n in model.IF_HARMONICS}
    return IfPort(i=complex(amplitude), q=complex(q), harmonics_i=zeros, harmonics_q=dict(zeros),
                  offset_i=0.0, offset_q=0.0, common_mode=1.15)


def lo_path(phase_step_deg=-0.55, gain_step_db=-0.05, phase_deg=0.0, gain_db=0.0, rf_phase_deg=0.0):
    """An LO path whose PH and GN bits have binary weights; (phase_deg, gain_db) at (8, 8).

    rf_phase_deg is an RF-side error of the Q cell: +rf in the upper sideband, -rf in the lower.
    """
    base = 1e-3
    fundamental = {"zero": 0j, "i88": base}
    for bit in range(4):
        sign = 1 if bit < 3 else -1
        weight = sign * (1 << bit)
        fundamental[model.BIT_SEGMENTS["ph", bit]] = base * np.exp(-1j * math.radians(weight * phase_step_deg))
        fundamental[model.BIT_SEGMENTS["gn", bit]] = base * 10 ** (-weight * gain_step_db / 20)
    q = -1j * 1e-3 * 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    sideband = {("i", name): 1e-3 + 0j for name in model.SIDEBAND_HZ}
    sideband.update({("q", "usb"): q * np.exp(1j * math.radians(rf_phase_deg)),
                     ("q", "lsb"): q * np.exp(-1j * math.radians(rf_phase_deg)),
                     ("q", "3usb"): q, ("q", "3lsb"): q})
    port_ratio = {name: -1j for name in fundamental}
    return LoPath(drive_v=0.1, fundamental=fundamental, sideband=sideband, port=port_ratio)


def blocks(path, cw, ccw):
    return Blocks(if_ports={"cw": cw, "ccw": ccw}, lo_path=path, responses={1: flat_response(), 3: flat_response()})


# Sideband-rejection equation (Lee, Section III-A, equation (10)), as in test_measure
def test_one_degree_and_a_tenth_of_a_db():
    assert image_rejection_dbc(0.1, 1.0) == pytest.approx(-39.6, abs=0.05)


# Design review finding 2: a Q 5 tank 6.5 % low, carrier at 4488 MHz
def test_detuned_tank_suppression():
    tank = model.parallel_tank(5.0, 4488e6 * (1 - 0.065))
    assert model.suppression_db(tank, 4488e6, 3432e6) == pytest.approx(-5.5, abs=0.1)


def test_lo_errors_follow_the_bits():
    path = lo_path(phase_deg=0.3, gain_db=0.02)
    assert model.lo_error(path, (8, 8), "usb") == pytest.approx((0.02, 0.3), abs=1e-9)
    assert model.lo_error(path, (9, 8), "usb")[1] == pytest.approx(0.3 - 0.55, abs=1e-9)
    assert model.lo_error(path, (0, 8), "usb")[1] == pytest.approx(0.3 + 8 * 0.55, abs=1e-9)
    # Bits add as currents, not as angles
    assert model.lo_error(path, (15, 8), "lsb")[1] == pytest.approx(0.3 - 7 * 0.55, abs=0.01)
    assert model.lo_error(path, (8, 12), "lsb")[0] == pytest.approx(0.02 - 4 * 0.05, abs=0.001)


def test_if_phase_enters_the_bands_with_opposite_signs():
    both = blocks(lo_path(), port("cw", phase_deg=0.5), port("ccw", phase_deg=0.5))
    assert model.band_image(both, (8, 8), 1) == pytest.approx(image_rejection_dbc(0.0, 0.5), abs=0.01)
    assert model.band_error(model.lo_error(both.lo_path, (8, 8), "usb"), model.if_error(both.if_ports["ccw"], "ccw"),
                            1)[1] == pytest.approx(0.5)
    assert model.band_error(model.lo_error(both.lo_path, (8, 8), "lsb"), model.if_error(both.if_ports["cw"], "cw"),
                            3)[1] == pytest.approx(-0.5)


# An RF-side error of the mixer enters the bands like an IF error
def test_rf_side_error_is_left_in_both_bands():
    draw = blocks(lo_path(rf_phase_deg=0.8), port("cw"), port("ccw"))
    code = model.search(lambda candidate: model.worse_image(draw, candidate))
    assert code == (8, 8)
    for band in model.BANDS:
        assert model.band_image(draw, code, band) == pytest.approx(image_rejection_dbc(0.0, 0.8), abs=0.01)


# Design review finding 8: a pure Q-path delay in the IF stays whole in both bands
def test_q_path_delay_is_left_in_both_bands():
    delay_deg = 1.0
    draw = blocks(lo_path(), port("cw", phase_deg=-delay_deg), port("ccw", phase_deg=-delay_deg))
    code = model.search(lambda candidate: model.worse_image(draw, candidate))
    assert code == (8, 8)
    for band in model.BANDS:
        assert model.band_image(draw, code, band) == pytest.approx(image_rejection_dbc(0.0, delay_deg), abs=0.01)


def test_lo_error_is_trimmed_out():
    draw = blocks(lo_path(phase_deg=1.1, gain_db=0.1), port("cw"), port("ccw"))
    code = model.search(lambda candidate: model.worse_image(draw, candidate))
    assert code == (10, 10)
    assert model.worse_image(draw, code) < model.worse_image(draw, (8, 8)) - 15


def test_search_finds_a_planted_code():
    planted = (3, 12)
    objective = lambda code: -60.0 if code == planted else -40.0 + 0.01 * (code[0] + code[1])
    assert model.search(objective) == planted
    assert model.search(objective, list(reversed(model.all_codes()))) == planted


@pytest.mark.parametrize("pair", [((6, 9), (12, 12)), ((12, 12), (6, 9))])
def test_search_tie_goes_to_the_code_nearest_untrimmed(pair):
    objective = lambda code: -55.0 if code in pair else -40.0
    for codes in (model.all_codes(), list(reversed(model.all_codes()))):
        assert model.search(objective, codes) == (6, 9)


def test_search_stops_on_a_figure_that_is_not_finite():
    with pytest.raises(ModelError):
        model.search(lambda code: math.nan if code == (4, 4) else -50.0)


def test_code_outside_the_range_is_an_error():
    with pytest.raises(ModelError):
        model.lo_gain(lo_path(), (16, 8))


def test_missing_response_is_an_error(tmp_path):
    with pytest.raises(ModelError):
        model.read_response(str(tmp_path / "model_tank_band1.txt"))


def test_garbled_response_is_an_error(tmp_path):
    path = tmp_path / "model_tank_band1.txt"
    path.write_text("264e6 1 0 264e6 1 0\nnot a number\n")
    with pytest.raises(ModelError):
        model.read_response(str(path))
    rows = "\n".join(f"{k * 264e6} 1 0 {k * 264e6 + 5e3} 1 0" for k in range(1, model.AC_POINTS + 1))
    path.write_text(rows + "\n")
    with pytest.raises(ModelError):
        model.read_response(str(path))


def test_lo_deck_without_signal_is_an_error():
    t = np.linspace(0, 17e-9, 40001)
    quiet = {name: np.zeros_like(t) for name in model.LO_SIGNALS}
    with pytest.raises(ModelError):
        model.lo_path(t, quiet, 0.1)


def test_short_lo_run_is_an_error():
    t = np.linspace(0, 2e-9, 2001)
    waves = {name: np.sin(2 * np.pi * model.LO_HZ * t) for name in model.LO_SIGNALS}
    with pytest.raises(ModelError):
        model.lo_path(t, waves, 0.1)


def test_model_outside_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_equivalent_error():
    assert model.equivalent_error_deg(image_rejection_dbc(0.0, 1.0), 0.0) == pytest.approx(1.0, abs=0.01)
