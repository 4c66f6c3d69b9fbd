"""Known answers for the noise floor's arithmetic, and errors from a failed or garbled run."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.noise import (BANDS, CARRIER_HZ, OFFSET_HZ, RESISTOR_PROBES, band_densities,  # noqa: E402
                          floor_from_density, floors_from, lo_levels, runs)
from cicada.waves import MeasurementError  # noqa: E402

def write_run(folder, number, densities, names=("onoise_spectrum",), frequencies=None, text=None):
    band, _ = runs()[number - 1]
    carrier = CARRIER_HZ[band]
    frequencies = frequencies or (carrier - OFFSET_HZ, carrier + OFFSET_HZ)
    if text is None:
        rows = [" ".join(f"{value:.8e}" for value in (frequency,) + (density,) * len(names))
                for frequency, density in zip(frequencies, densities)]
        text = "frequency " + " ".join(names) + "\n" + "\n".join(rows) + "\n"
    with open(os.path.join(folder, f"noise_run{number}.txt"), "w") as handle:
        handle.write(text)


def write_all(folder, density_of_phase):
    for number, (_, phase) in enumerate(runs(), start=1):
        names = ("onoise_spectrum",) + (RESISTOR_PROBES if number == 1 else ())
        value = density_of_phase[phase]
        write_run(folder, number, (value, value), names)


# Arithmetic

def test_white_density_known_answer():
    # 1e-16 V^2/Hz on both sides of a 1 V peak carrier: half of it is phase, so -160 dBc/Hz
    assert floor_from_density(1e-16, 1e-16, 1.0) == pytest.approx(-160.0, abs=1e-9)


def test_amplitude_enters_squared():
    assert floor_from_density(1e-16, 1e-16, 0.5) == pytest.approx(-153.979, abs=1e-3)
    assert floor_from_density(4e-16, 4e-16, 2.0) == pytest.approx(-160.0, abs=1e-9)


def test_unequal_sidebands_average_in_either_order():
    expected = -156.990
    assert floor_from_density(1e-16, 3e-16, 1.0) == pytest.approx(expected, abs=1e-3)
    assert floor_from_density(3e-16, 1e-16, 1.0) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e-16, 1.0), (1e-16, -1e-16, 1.0), (1e-16, 1e-16, 0.0),
                                       (float("nan"), 1e-16, 1.0), (1e-16, 1e-16, float("inf"))])
def test_bad_values_are_errors(arguments):
    with pytest.raises(MeasurementError):
        floor_from_density(*arguments)


def test_lo_levels_follow_the_phase():
    at_zero = lo_levels(0.0)
    assert at_zero["VLOIP"] - at_zero["VLOIN"] == pytest.approx(0.5)
    assert at_zero["VLOQP"] - at_zero["VLOQN"] == pytest.approx(0.0, abs=1e-12)
    at_45 = lo_levels(45.0)
    assert at_45["VLOIP"] - at_45["VLOIN"] == pytest.approx(at_45["VLOQP"] - at_45["VLOQN"])
    assert at_45["VLOIP"] + at_45["VLOIN"] == pytest.approx(2.4)


# Files as ngspice writes them

def test_phases_are_averaged(tmp_path):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 3e-16})
    densities = band_densities(tmp_path)
    for band in BANDS:
        assert densities[band] == pytest.approx((2e-16, 2e-16))


@pytest.mark.parametrize("garble", ["truncated", "letters", "frequency", "missing", "extra_row", "nan"])
def test_garbled_run_file_is_an_error(tmp_path, garble):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 1e-16})
    path = os.path.join(tmp_path, "noise_run2.txt")
    text = open(path).read()
    if garble == "truncated":
        text = text[:-9]
    elif garble == "letters":
        text = text.replace("e-16", "e-1x", 1)
    elif garble == "frequency":
        text = text.replace("e+09", "e+08", 1)
    elif garble == "nan":
        text = text.replace("1.00000000e-16", "nan", 1)
    elif garble == "extra_row":
        text += text.splitlines()[-1] + "\n"
    if garble == "missing":
        os.remove(path)
    else:
        with open(path, "w") as handle:
            handle.write(text)
    with pytest.raises(MeasurementError):
        band_densities(tmp_path)


def test_noiseless_resistor_is_an_error(tmp_path):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 1e-16})
    names = ("onoise_spectrum",) + RESISTOR_PROBES
    rows = [f"{frequency:.8e} 1e-16 0 0" for frequency in (CARRIER_HZ[1] - OFFSET_HZ, CARRIER_HZ[1] + OFFSET_HZ)]
    write_run(tmp_path, 1, None, text="frequency " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="noiseless"):
        band_densities(tmp_path)


def test_missing_resistor_column_is_an_error(tmp_path):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 1e-16})
    write_run(tmp_path, 1, (1e-16, 1e-16))
    with pytest.raises(MeasurementError):
        band_densities(tmp_path)


# Floors from the densities

def test_floors_known_answer(tmp_path):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 3e-16})
    floors = floors_from(band_densities(tmp_path), {1: 1.0, 3: 2.0})
    # Mean density 2e-16 V^2/Hz in both bands
    assert floors[1] == pytest.approx(-156.990, abs=1e-3)
    assert floors[3] == pytest.approx(-163.010, abs=1e-3)


def test_missing_band_amplitude_is_an_error(tmp_path):
    write_all(tmp_path, {0.0: 1e-16, 45.0: 1e-16})
    with pytest.raises(MeasurementError):
        floors_from(band_densities(tmp_path), {1: 0.3})
