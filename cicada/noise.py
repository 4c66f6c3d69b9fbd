"""Far-out phase-noise floor of each band, an estimate from .noise at frozen LO phases."""

import math
import os
import re

import numpy as np

from cicada.waves import MeasurementError

CARRIER_HZ = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
# The model predicts the sideband bands only
BANDS = (1, 3)
OFFSET_HZ = 100e6

# DIV_CW, DIV_CCW, DIV_DC, CAP_A, CAP_B as hop_logic drives them for each band
LINES = {1: (0, 1, 0, 1, 1), 2: (0, 0, 1, 1, 0), 3: (1, 0, 0, 0, 0)}
LINE_SOURCES = ("VCW", "VCCW", "VDC", "VCA", "VCB")

LO_COMMON_V = 1.2
LO_PEAK_V = 0.25

# ngspice has no periodic noise analysis, so the mixer's switching is taken as a time average
# of .noise with the LO inputs frozen at phases over the LO cycle (I = cos, Q = sin at the
# inputs). At 0 degrees both Gilbert cells are switched most of the way, and at 45 degrees
# LO_I is balanced while LO_Q is fully switched. White noise under a periodic gain g(t)
# reaches the tank with the mean of g^2, so the two densities get equal weights. 90 and 135
# degrees are the mirror images and gave the same densities within 0.03 % at tt, so they are
# not run. This is an estimate. It leaves out the noise that the IF and LO ports carry near
# their own frequencies and the mixer converts to the carrier.
#
# The clock stays at its common mode, so the divider's latches rest at balance and the IF
# port, which is AC-coupled into the selector, sits at its zero crossing in bands 1 and 3.
# Pushing the latches 40 mV apart moved the densities by under 0.01 % at tt.
PHASES_DEG = (0.0, 45.0)

# The out_buffer loads sit right at OUT; a resistor model that lost its noise would show here first
RESISTOR_PROBES = ("onoise_r.xout.xrlp.rbody", "onoise_r.xout.xrln.rbody")

def floor_from_density(lower_v2_hz, upper_v2_hz, carrier_vpk):
    """L(f) in dBc/Hz from the output noise density (V^2/Hz) on both sides of a carrier of carrier_vpk.

    Additive noise splits evenly into amplitude and phase, so the phase part gives
    L = (S(fc - f) + S(fc + f)) / (2 A^2) for a carrier of peak amplitude A.
    """
    densities = (lower_v2_hz, upper_v2_hz)
    if not all(math.isfinite(value) and value > 0 for value in densities):
        raise MeasurementError(f"noise densities {densities} are not positive numbers")
    if not (math.isfinite(carrier_vpk) and carrier_vpk > 0):
        raise MeasurementError(f"carrier amplitude {carrier_vpk} V is not a positive number")
    return 10 * math.log10((lower_v2_hz + upper_v2_hz) / (2 * carrier_vpk ** 2))


def lo_levels(phase_deg):
    """DC levels of the LO input sources frozen at phase_deg (I = cos, Q = sin)."""
    swing_i = LO_PEAK_V * math.cos(math.radians(phase_deg))
    swing_q = LO_PEAK_V * math.sin(math.radians(phase_deg))
    return {"VLOIP": LO_COMMON_V + swing_i, "VLOIN": LO_COMMON_V - swing_i,
            "VLOQP": LO_COMMON_V + swing_q, "VLOQN": LO_COMMON_V - swing_q}


def runs():
    """(band, phase) of every noise run, in the order the deck makes them."""
    return [(band, phase) for band in BANDS for phase in PHASES_DEG]


def control_lines(vdd):
    """The .control lines of the noise runs, one wrdata file each (noise_run1.txt on).

    The first run also keeps every device's own density (pts_per_summary) for the resistor check.
    """
    # KLU gives wrong .noise results, so the sparse solver is set here
    lines = ["set sqrnoise", "option sparse", "set wr_singlescale", "set wr_vecnames"]
    for number, (band, phase) in enumerate(runs(), start=1):
        for name, level in zip(LINE_SOURCES, LINES[band]):
            lines.append(f"alter {name} dc = {level * vdd:.4f}")
        for name, level in lo_levels(phase).items():
            lines.append(f"alter {name} dc = {level:.4f}")
        carrier = CARRIER_HZ[band]
        summary = " 1" if number == 1 else ""
        lines.append(f"noise v(out_p,out_n) VLOIP lin 2 {carrier - OFFSET_HZ:.6g} {carrier + OFFSET_HZ:.6g}{summary}")

        # The density plot is the one before the totals that noise leaves current
        lines.append("setplot previous")
        vectors = "onoise_spectrum " + " ".join(RESISTOR_PROBES) if number == 1 else "onoise_spectrum"
        lines.append(f"wrdata noise_run{number}.txt {vectors}")
    return lines


def read_densities(path, names, frequencies):
    """{name: array of V^2/Hz} from a noise wrdata file, checked against the expected frequencies."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: file ends mid-row")
    lines = text.splitlines()
    if len(lines) != len(frequencies) + 1:
        raise MeasurementError(f"{path}: {len(lines) - 1} rows, expected {len(frequencies)}")
    header = [name.lower() for name in lines[0].split()]
    if header[:1] != ["frequency"] or header.count("frequency") != 1:
        raise MeasurementError(f"{path}: header must start with a single frequency column")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape != (len(frequencies), len(header)) or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: rows do not match the header or hold NaN or inf")
    if not np.allclose(rows[:, 0], frequencies, rtol=1e-6):
        raise MeasurementError(f"{path}: frequencies {rows[:, 0]} are not {frequencies}")
    densities = {}
    for name in names:
        if header.count(name.lower()) != 1:
            raise MeasurementError(f"{path}: vector {name} missing from the header or repeated")
        densities[name] = rows[:, header.index(name.lower())]
    return densities


def band_densities(folder):
    """{band: (lower, upper)} output densities in V^2/Hz, averaged over the frozen LO phases."""
    sums = {band: np.zeros(2) for band in BANDS}
    for number, (band, phase) in enumerate(runs(), start=1):
        carrier = CARRIER_HZ[band]
        names = ("onoise_spectrum",) + (RESISTOR_PROBES if number == 1 else ())
        densities = read_densities(os.path.join(folder, f"noise_run{number}.txt"), names,
                                   [carrier - OFFSET_HZ, carrier + OFFSET_HZ])
        spectrum = densities["onoise_spectrum"]
        if np.any(spectrum <= 0):
            raise MeasurementError(f"run {number} (band {band}, {phase:g} deg) gave no output noise")
        for name in RESISTOR_PROBES if number == 1 else ():
            if np.any(densities[name] <= 0):
                raise MeasurementError(f"{name} makes no noise, so the resistor model is noiseless")
        sums[band] += spectrum
    return {band: tuple(total / len(PHASES_DEG)) for band, total in sums.items()}


def floors_from(densities, carrier_vpk):
    """Phase-noise floor estimate (dBc/Hz) at 100 MHz offset for bands 1 and 3.

    densities come from band_densities; carrier_vpk maps each band to the differential carrier's
    peak amplitude at OUT in volts.
    """
    if sorted(carrier_vpk) != list(BANDS) or sorted(densities) != list(BANDS):
        raise MeasurementError(f"densities and carrier amplitudes are needed for bands {list(BANDS)}")
    return {band: floor_from_density(*densities[band], carrier_vpk[band]) for band in BANDS}
