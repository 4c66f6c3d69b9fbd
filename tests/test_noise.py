"""Known answers for the noise floor's arithmetic, and errors from a failed or garbled run."""

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada import noise  # noqa: E402
from cicada.noise import (CARRIER_HZ, OFFSET_HZ, RESISTOR_PROBES, band_densities,  # noqa: E402
                          floor_dbc_hz, floor_from_density, lo_levels, runs)
from cicada.waves import MeasurementError  # noqa: E402

AMPLITUDES = {1: 0.3, 2: 0.3, 3: 0.3}

# Stands in for ngspice: writes each run's file from the deck's own noise and wrdata lines, with
# the density given by DENSITY[phase], or the output named by MODE.
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os, re, sys
deck = open(sys.argv[-1]).read()
mode = os.environ["FAKE_MODE"]
if mode == "error":
    print("Error: could not find a valid modelname")
    sys.exit(0)
print("Using SPARSE 1.3 as Direct Linear Solver")
sweeps = re.findall(r"^noise \S+ \S+ lin 2 (\S+) (\S+)", deck, re.M)
writes = re.findall(r"^wrdata (noise_run\d+\.txt) (.*)$", deck, re.M)
phases = [float(x) for x in os.environ["FAKE_PHASES"].split()]
density = {0.0: 1e-16, 45.0: 3e-16}
for number, ((low, high), (name, vectors)) in enumerate(zip(sweeps, writes)):
    value = density[phases[number % len(phases)]]
    rows = [f"{float(low):.8e} " + " ".join(f"{value:.8e}" for _ in vectors.split()),
            f"{float(high):.8e} " + " ".join(f"{value:.8e}" for _ in vectors.split())]
    if mode == "garbled" and number == 3:
        rows[1] = rows[1].replace("e-16", "e-1#")
    with open(name, "w") as handle:
        handle.write("frequency " + vectors + "\n" + "\n".join(rows) + "\n")
'''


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
    for band in CARRIER_HZ:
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


# The whole call with ngspice replaced

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("FAKE_PHASES", " ".join(str(phase) for phase in noise.PHASES_DEG))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


def test_whole_call_known_answer(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    floors = floor_dbc_hz(str(fake_ngspice), {1: 1.0, 2: 0.5, 3: 2.0})
    # Mean density 2e-16 V^2/Hz at every band
    assert floors[1] == pytest.approx(-156.990, abs=1e-3)
    assert floors[2] == pytest.approx(-150.969, abs=1e-3)
    assert floors[3] == pytest.approx(-163.010, abs=1e-3)


def test_ngspice_error_is_raised(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "error")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        floor_dbc_hz(str(fake_ngspice), AMPLITUDES)


def test_garbled_ngspice_output_is_raised(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "garbled")
    with pytest.raises(MeasurementError, match="noise_run4.txt"):
        floor_dbc_hz(str(fake_ngspice), AMPLITUDES)


def test_missing_band_amplitude_is_an_error(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    with pytest.raises(MeasurementError):
        floor_dbc_hz(str(fake_ngspice), {1: 0.3, 3: 0.3})
