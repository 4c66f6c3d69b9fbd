"""Error and noise model of cicada-hop, fed by block decks of one mismatch draw.

Each band's image follows the sideband-rejection equation of Lee, "A 3-to-8-GHz Fast-Hopping
Frequency Synthesizer in 0.18-um CMOS Technology", Section III-A, equation (10), with

    gain error  = LO path gain error (code, image sideband) + IF gain error (band's sequence)
    phase error = LO path phase error (code, image sideband) + s * IF phase error (band's sequence)

where s is +1 in band 1 (counter-clockwise, lower sideband wanted) and -1 in band 3 (clockwise,
upper sideband wanted). The LO path is measured through the mixer with an exact 528 MHz IF on
one cell at a time, so the mixer's own errors, including the RF side's, are in it; its error is
taken at the image's sideband. The trim code scales the I cell's gain as measured bit by bit at a
DC IF. The image is then shaped by the tank and out_buffer, taken from an AC run.
"""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from cicada import noise, spice
from cicada.measure import WINDOW_S, image_rejection_dbc, spectrum, tone
from cicada.schedule import TAIL_S, WINDOW_DELAY_S, mode_sources, schedule_for
from cicada.waves import MeasurementError, read_wrdata

LO_HZ = 3.96e9
IF_HZ = 528e6
CARRIER_HZ = {1: 3.432e9, 3: 4.488e9}
IMAGE_HZ = {1: 4.488e9, 3: 3.432e9}
SEQUENCE = {1: "ccw", 3: "cw"}
IF_SIGN = {1: +1, 3: -1}
BANDS = (1, 3)

UNTRIMMED = (8, 8)
CODES = range(16)
TRIMMED_PASS_DBC = -45.0

# IF deck: the divider follows the trim bench's hops for the draw, and each sideband band is
# measured over the trim bench's window, so the IF has the same history in both
IF_SIGNALS = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)")
# 30 ps against 20 ps moved the IF phase by 0.0014 deg (ss_hot, draw 4)
IF_STEP = "30p"
IF_HARMONICS = (2, 3, 4, 5)

# LO deck: trim segments of 0.75 ns at a DC IF, each measured over its last two LO periods,
# then a 528 MHz IF on the I cell and on the Q cell, each measured over one 3.788 ns window
LO_SIGNALS = ("i(vtp)", "i(vtn)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)",
              "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)")
LO_SEGMENTS = ("zero", "i88", "ph9", "ph10", "ph12", "ph0", "gn9", "gn10", "gn12", "gn0")
LO_SEGMENT_S = 0.75e-9
LO_PERIODS = 2
GRID_PERIOD_S = 1 / 264e6
SIDEBAND_WINDOWS = {"i": 8.0e-9, "q": 8.5e-9 + GRID_PERIOD_S}
SIDEBAND_HZ = {"usb": LO_HZ + IF_HZ, "lsb": LO_HZ - IF_HZ, "3usb": 3 * LO_HZ + IF_HZ, "3lsb": 3 * LO_HZ - IF_HZ}
# The image of band 1 is the upper sideband, that of band 3 the lower one
IMAGE_SIDEBAND = {1: "usb", 3: "lsb"}
CARRIER_SIDEBAND = {1: "lsb", 3: "usb"}
# Below these the LO deck has measured no cell at all
MIN_CELL_A = 1e-5
MIN_SIDEBAND_A_PER_V = 1e-4
# The I cell's step for each trim bit: the segment that flips it from the code (8, 8)
BIT_SEGMENTS = {("ph", 0): "ph9", ("ph", 1): "ph10", ("ph", 2): "ph12", ("ph", 3): "ph0",
                ("gn", 0): "gn9", ("gn", 1): "gn10", ("gn", 2): "gn12", ("gn", 3): "gn0"}

# The DC step on one cell is half the IF's differential amplitude, near the middle of its swing
IF_DRIVE_FRACTION = 0.5

# Frequency of each predicted line
SPUR_HZ = {"lo": LO_HZ, "3lo_plus_if": SIDEBAND_HZ["3usb"], "3lo_minus_if": SIDEBAND_HZ["3lsb"]}
SPUR_HZ.update({f"lo_plus_{n}if": LO_HZ + n * IF_HZ for n in IF_HARMONICS})
SPUR_HZ.update({f"lo_minus_{n}if": LO_HZ - n * IF_HZ for n in IF_HARMONICS})

TANK_FILES = {1: "model_tank_band1.txt", 3: "model_tank_band3.txt"}
AC_POINTS = 50


class ModelError(MeasurementError):
    pass


# Block results

@dataclass(frozen=True)
class IfPort:
    """IF at the RF port in one sequence: fundamentals and harmonics in V, phasors at the window."""
    i: complex
    q: complex
    harmonics_i: dict
    harmonics_q: dict
    offset_i: float
    offset_q: float
    common_mode: float

    @property
    def amplitude(self):
        return 0.5 * (abs(self.i) + abs(self.q))


@dataclass(frozen=True)
class LoPath:
    """The LO through the mixer.

    fundamental: output current (A) at the LO in each DC segment, the I cell driven by drive_v.
    sideband: each cell's output current at a sideband per volt of its own 528 MHz port
    voltage, by (cell, sideband); a lower sideband is taken against the conjugate port phasor.
    port: LO_Q over LO_I at the mixer's LO port in each DC segment.
    """
    drive_v: float
    fundamental: dict
    sideband: dict
    port: dict

    def cell(self, segment):
        return self.fundamental[segment] - self.fundamental["zero"]


@dataclass(frozen=True)
class Response:
    """AC response of one band's bank setting to a differential test current at TANK."""
    frequencies: np.ndarray
    tank: np.ndarray
    out: np.ndarray

    def at(self, f_hz, node="out"):
        index = int(round(f_hz / self.frequencies[0])) - 1
        if index < 0 or index >= self.frequencies.size or abs(self.frequencies[index] - f_hz) > 1e3:
            raise ModelError(f"the AC run has no point at {f_hz / 1e6:.0f} MHz")
        return complex((self.out if node == "out" else self.tank)[index])


@dataclass(frozen=True)
class Blocks:
    if_ports: dict
    lo_path: LoPath
    responses: dict
    noise: dict = None


# Parsing

def phasor(t, v, t0, f_hz, periods):
    """Complex amplitude of v at f_hz over whole periods from t0, phase against absolute time."""
    period = 1.0 / f_hz
    if t0 < t[0] or t0 + periods * period > t[-1]:
        raise ModelError(f"the run does not cover {t0 * 1e9:.3f} to {(t0 + periods * period) * 1e9:.3f} ns")
    samples = t0 + np.arange(1024 * periods) * (period / 1024)
    values = np.interp(samples, t, v)
    return complex(2.0 * np.mean(values * np.exp(-2j * np.pi * f_hz * samples)))


def if_windows(schedule):
    """{sequence: window start} of bands 1 and 3 in a trim schedule."""
    windows = {SEQUENCE[segment.band]: segment.hop_s + WINDOW_DELAY_S for segment in schedule if segment.band in BANDS}
    if len(windows) != 2:
        raise ModelError("the schedule must visit bands 1 and 3")
    return windows


def if_deck(schedule, stop_s):
    """The IF deck with the mode lines and run length of a trim schedule."""
    text = spice.set_sources(spice.deck_text("model_if.sp"), mode_sources(schedule), "the IF deck")
    return spice.set_tran(text, IF_STEP, stop_s, "the IF deck")


def if_ports(t, waves, windows):
    ports = {}
    in_phase = waves["v(if_ip)"] - waves["v(if_in)"]
    quadrature = waves["v(if_qp)"] - waves["v(if_qn)"]
    for sequence, t0 in windows.items():
        _, spectrum_i = spectrum(t, in_phase, t0)
        _, spectrum_q = spectrum(t, quadrature, t0)
        pins = [spectrum(t, waves[name], t0)[1][0].real for name in IF_SIGNALS]
        ports[sequence] = IfPort(
            i=complex(tone(spectrum_i, IF_HZ)), q=complex(tone(spectrum_q, IF_HZ)),
            harmonics_i={n: complex(tone(spectrum_i, n * IF_HZ)) for n in IF_HARMONICS},
            harmonics_q={n: complex(tone(spectrum_q, n * IF_HZ)) for n in IF_HARMONICS},
            offset_i=float(spectrum_i[0].real), offset_q=float(spectrum_q[0].real),
            common_mode=float(np.mean(pins)))
        if ports[sequence].amplitude < 0.02:
            raise ModelError(f"no IF at the RF port in the {sequence} window")
    return ports


def lo_path(t, waves, drive_v):
    current = waves["i(vtp)"] - waves["i(vtn)"]
    port_i = waves["v(lo_ip)"] - waves["v(lo_in)"]
    port_q = waves["v(lo_qp)"] - waves["v(lo_qn)"]
    fundamental, port = {}, {}
    for index, name in enumerate(LO_SEGMENTS):
        t0 = (index + 1) * LO_SEGMENT_S - LO_PERIODS / LO_HZ
        fundamental[name] = phasor(t, current, t0, LO_HZ, LO_PERIODS)
        drive_i = phasor(t, port_i, t0, LO_HZ, LO_PERIODS)
        if abs(drive_i) < 0.05:
            raise ModelError(f"no LO at the mixer's LO port in the {name} segment")
        port[name] = phasor(t, port_q, t0, LO_HZ, LO_PERIODS) / drive_i

    # Each cell against its own port voltage, over one whole 264 MHz grid period
    sideband = {}
    for cell, t0 in SIDEBAND_WINDOWS.items():
        drive = phasor(t, waves[f"v(if_{cell}p)"] - waves[f"v(if_{cell}n)"], t0, IF_HZ, 2)
        if abs(drive) < 0.02:
            raise ModelError(f"no 528 MHz IF at the {cell} cell's RF port in its window")
        for name, f_hz in SIDEBAND_HZ.items():
            reference = drive if name.endswith("usb") else np.conj(drive)
            periods = int(round(f_hz * GRID_PERIOD_S))
            sideband[cell, name] = phasor(t, current, t0, f_hz, periods) / reference

    # A working cell gives about 1 mA at the LO and 4 mA/V at each sideband at tt
    path = LoPath(drive_v=drive_v, fundamental=fundamental, sideband=sideband, port=port)
    if any(abs(path.cell(name)) < MIN_CELL_A for name in LO_SEGMENTS[1:]):
        raise ModelError("a trim segment of the LO deck passes almost no LO")
    for cell in ("i", "q"):
        if min(abs(sideband[cell, "usb"]), abs(sideband[cell, "lsb"])) < MIN_SIDEBAND_A_PER_V:
            raise ModelError(f"the {cell} cell passes almost no sideband at 528 MHz")
    return path


def read_response(path):
    """An AC wrdata file of two complex vectors (tank, out) against frequency."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if data.shape != (AC_POINTS, 6) or not np.allclose(data[:, 0], data[:, 3]):
        raise ModelError(f"{path} is not {AC_POINTS} rows of frequency, tank and out")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    return Response(frequencies=data[:, 0], tank=data[:, 1] + 1j * data[:, 2], out=data[:, 4] + 1j * data[:, 5])


# Equations

def bits_changed(code):
    """Bits of a 4-bit code that differ from 8, the untrimmed value."""
    if code not in CODES:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    return [bit for bit in range(4) if (code ^ 8) >> bit & 1]


def lo_gain(path, code):
    """The I cell's LO-to-output gain at a DC IF and a (PH, GN) code: (8, 8) plus each flipped bit's step."""
    base = path.cell("i88")
    gain = base
    for axis, value in zip(("ph", "gn"), code):
        for bit in bits_changed(value):
            gain += path.cell(BIT_SEGMENTS[axis, bit]) - base
    return gain


def trim_factor(path, code):
    """How the code scales the I cell against (8, 8)."""
    return lo_gain(path, code) / path.cell("i88")


def lo_ratio(path, code, sideband):
    """Q cell over I cell at a sideband and code."""
    return path.sideband["q", sideband] / (path.sideband["i", sideband] * trim_factor(path, code))


def lo_error(path, code, sideband):
    """(gain dB, phase deg) of the LO path through the mixer, Q against I, less the ideal 90 deg lag."""
    ratio = lo_ratio(path, code, sideband)
    return 20 * math.log10(abs(ratio)), wrap(math.degrees(np.angle(ratio)) + 90.0)


def port_error(path, segment="i88"):
    """(gain dB, phase deg) at the mixer's LO port itself, for the record."""
    ratio = path.port[segment]
    return 20 * math.log10(abs(ratio)), wrap(math.degrees(np.angle(ratio)) + 90.0)


def if_error(port, sequence):
    """(gain dB, phase deg) of IF_Q against IF_I, less the sequence's ideal +90 or -90 deg."""
    expected = 90.0 if sequence == "cw" else -90.0
    return 20 * math.log10(abs(port.q / port.i)), wrap(math.degrees(np.angle(port.q / port.i)) - expected)


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def band_error(lo, if_, band):
    """Combined (gain dB, phase deg) of band 1 or 3: the IF phase enters with the band's sign."""
    return lo[0] + if_[0], lo[1] + IF_SIGN[band] * if_[1]


def suppression_db(response, carrier_hz, image_hz):
    """Image against carrier through a response (a callable of frequency), in dB."""
    carrier, image = abs(response(carrier_hz)), abs(response(image_hz))
    if carrier == 0.0:
        raise ModelError(f"no response at the carrier, {carrier_hz / 1e6:.0f} MHz")
    return 20 * math.log10(max(image, 1e-30) / carrier)


def parallel_tank(q, f0_hz):
    """Impedance of a parallel RLC tank of quality factor q, normalised to its peak."""
    return lambda f_hz: 1.0 / (1.0 + 1j * q * (f_hz / f0_hz - f0_hz / f_hz))


def shaping_db(blocks, band, node="out"):
    """Image against carrier through the tank (node "tank") or the tank and out_buffer ("out")."""
    response = blocks.responses[band]
    return suppression_db(lambda f: response.at(f, node), CARRIER_HZ[band], IMAGE_HZ[band])


def band_image(blocks, code, band, node="out"):
    """Image against carrier of band 1 or 3 at TANK or OUT, dBc."""
    sequence = SEQUENCE[band]
    gain_db, phase_deg = band_error(lo_error(blocks.lo_path, code, IMAGE_SIDEBAND[band]),
                                    if_error(blocks.if_ports[sequence], sequence), band)
    return image_rejection_dbc(gain_db, phase_deg) + shaping_db(blocks, band, node)


def worse_image(blocks, code, node="out"):
    return max(band_image(blocks, code, band, node) for band in BANDS)


def all_codes():
    return [(phase, gain) for phase in CODES for gain in CODES]


def search(objective, codes=None):
    """The (PH, GN) code with the lowest objective, of all 256 unless codes are given.

    A tie goes to the code nearest (8, 8), then the lower PH, then the lower GN, so the choice
    never depends on the order in which codes are tried.
    """
    scored = []
    for phase, gain in all_codes() if codes is None else codes:
        score = objective((phase, gain))
        if not math.isfinite(score):
            raise ModelError(f"code ({phase}, {gain}) has no finite figure")
        scored.append((score, abs(phase - 8) + abs(gain - 8), phase, gain))
    if not scored:
        raise ModelError("no codes to search")
    best = min(scored)
    return best[2], best[3]


def equivalent_error_deg(image_dbc, shaping_db):
    """The vector error, in degrees, that gives image_dbc after shaping_db of tank and out_buffer."""
    return math.degrees(2.0 * 10 ** ((image_dbc - shaping_db) / 20.0))


def spurs(blocks, code, band):
    """Predicted spurs of band 1 or 3 at OUT against the carrier, dBc, by name.

    Products: the LO (cell feedthrough plus the RF port's offsets), the IF's 2nd to 5th
    harmonics, and the LO's third harmonic mixed with the IF. The IF harmonics go through each
    cell's LO-to-output gain at a DC IF.
    """
    path = blocks.lo_path
    port = blocks.if_ports[SEQUENCE[band]]
    response = blocks.responses[band]
    carrier = carrier_current(blocks, code, band)
    # DC gain per volt; the Q cell's from the I cell's and the sidebands' ratio
    gain_i = lo_gain(path, code) / path.drive_v
    gain_q = gain_i * 0.5 * (lo_ratio(path, code, "usb") + lo_ratio(path, code, "lsb"))
    lines = {"lo": (path.fundamental["zero"] + gain_i * port.offset_i + gain_q * port.offset_q, LO_HZ)}
    for n in IF_HARMONICS:
        h_i, h_q = port.harmonics_i[n], port.harmonics_q[n]
        lines[f"lo_plus_{n}if"] = (0.5 * (gain_i * h_i + gain_q * h_q), LO_HZ + n * IF_HZ)
        lines[f"lo_minus_{n}if"] = (0.5 * (gain_i * np.conj(h_i) + gain_q * np.conj(h_q)), LO_HZ - n * IF_HZ)
    lines["3lo_plus_if"] = (sideband_current(path, code, "3usb", port.i, port.q), SIDEBAND_HZ["3usb"])
    lines["3lo_minus_if"] = (sideband_current(path, code, "3lsb", port.i, port.q), SIDEBAND_HZ["3lsb"])

    reference = abs(carrier) * abs(response.at(CARRIER_HZ[band]))
    if reference == 0.0:
        raise ModelError(f"no carrier predicted in band {band}")
    return {name: 20 * math.log10(max(abs(current) * abs(response.at(f_hz)), 1e-30) / reference)
            for name, (current, f_hz) in lines.items()}


# Block decks

def run_blocks(folder, seed):
    """Run the IF, LO and AC decks of draw seed in folder and read them back."""
    schedule, _ = schedule_for(seed)
    windows = if_windows(schedule)
    stop = max(windows.values()) + WINDOW_S + TAIL_S
    spice.run(folder, "model_if", if_deck(schedule, stop))
    t, waves = read_wrdata(os.path.join(folder, "model_if.txt"), IF_SIGNALS)
    ports = if_ports(t, waves, windows)

    # The LO deck's RF ports sit at the IF common mode, stepped by half the IF amplitude
    common_mode = 0.5 * (ports["cw"].common_mode + ports["ccw"].common_mode)
    drive = IF_DRIVE_FRACTION * 0.5 * (ports["cw"].amplitude + ports["ccw"].amplitude)
    amplitude_i = 0.5 * (abs(ports["cw"].i) + abs(ports["ccw"].i))
    amplitude_q = 0.5 * (abs(ports["cw"].q) + abs(ports["ccw"].q))
    parameters = (f".param if_cm={common_mode:.5f} if_dv={drive:.5f} if_amp_i={amplitude_i:.5f} "
                  f"if_amp_q={amplitude_q:.5f}")
    text = spice.replace_line(spice.deck_text("model_lo.sp"), r"^\.param if_cm=\S+ if_dv=\S+ if_amp_i=\S+ if_amp_q=\S+$",
                              parameters, "the LO deck")
    spice.run(folder, "model_lo", text)
    t, waves = read_wrdata(os.path.join(folder, "model_lo.txt"), LO_SIGNALS)
    path = lo_path(t, waves, drive)

    # The tank deck also holds the noise runs, so the netlist is read once for both
    text = spice.deck_text("model_tank.sp")
    lines = "\n".join(noise.control_lines(float(os.environ["SIGNOFF_VDD"])))
    if text.count("* noise runs\n") != 1:
        raise ModelError("the tank deck has no single place for the noise runs")
    output = spice.run(folder, "model_tank", text.replace("* noise runs\n", lines + "\n"))
    if "Using SPARSE" not in output or "Using KLU" in output:
        raise ModelError("the tank deck's noise runs did not use the sparse solver")
    responses = {band: read_response(os.path.join(folder, name)) for band, name in TANK_FILES.items()}
    return Blocks(if_ports=ports, lo_path=path, responses=responses, noise=noise.band_densities(folder))


@dataclass(frozen=True)
class Prediction:
    untrimmed: dict
    code: tuple
    trimmed: dict
    trimmed_tank: dict
    spurs: dict
    carrier_vpk: dict
    floor_dbc_hz: dict
    shaping_db: dict


def sideband_current(path, code, sideband, x_i, x_q):
    """Output current phasor (A) at a sideband with the IF phasors x_i and x_q at the ports."""
    if sideband.endswith("lsb"):
        x_i, x_q = np.conj(x_i), np.conj(x_q)
    return path.sideband["i", sideband] * trim_factor(path, code) * x_i + path.sideband["q", sideband] * x_q


def carrier_current(blocks, code, band):
    """The carrier's output current phasor (A) of band 1 or 3 with the real IF."""
    port = blocks.if_ports[SEQUENCE[band]]
    return sideband_current(blocks.lo_path, code, CARRIER_SIDEBAND[band], port.i, port.q)


def predict(blocks):
    untrimmed = {band: band_image(blocks, UNTRIMMED, band) for band in BANDS}
    code = search(lambda candidate: worse_image(blocks, candidate))
    amplitude = {band: abs(carrier_current(blocks, code, band)) * abs(blocks.responses[band].at(CARRIER_HZ[band]))
                 for band in BANDS}
    return Prediction(
        untrimmed=untrimmed,
        code=code,
        trimmed={band: band_image(blocks, code, band) for band in BANDS},
        trimmed_tank={band: band_image(blocks, code, band, "tank") for band in BANDS},
        spurs={band: spurs(blocks, code, band) for band in BANDS},
        carrier_vpk=amplitude,
        shaping_db={band: shaping_db(blocks, band) for band in BANDS},
        floor_dbc_hz=noise.floors_from(blocks.noise, amplitude) if blocks.noise is not None else None,
    )


def print_blocks(blocks):
    path = blocks.lo_path
    for sideband in ("usb", "lsb"):
        gain, phase = lo_error(path, UNTRIMMED, sideband)
        print(f"lo_path_{sideband}_gain_db = {gain:.4f}")
        print(f"lo_path_{sideband}_phase_deg = {phase:.4f}")
    # Vector error of the LO path at the untrimmed code, gain folded in as radians of amplitude
    vector = max(math.hypot(math.degrees(10 ** (gain / 20) - 1), phase)
                 for gain, phase in (lo_error(path, UNTRIMMED, sideband) for sideband in ("usb", "lsb")))
    print(f"lo_path_error_deg = {vector:.4f}")
    gain, phase = port_error(path)
    print(f"lo_port_gain_db = {gain:.4f}")
    print(f"lo_port_phase_deg = {phase:.4f}")
    errors = {sequence: if_error(blocks.if_ports[sequence], sequence) for sequence in ("cw", "ccw")}
    for sequence, (gain, phase) in errors.items():
        print(f"if_{sequence}_gain_db = {gain:.4f}")
        print(f"if_{sequence}_phase_deg = {phase:.4f}")
    print(f"if_shared_phase_deg = {0.5 * (errors['cw'][1] + errors['ccw'][1]):.4f}")
    print(f"if_own_phase_deg = {0.5 * (errors['cw'][1] - errors['ccw'][1]):.4f}")
    print(f"if_amplitude_mv = {1e3 * blocks.if_ports['cw'].amplitude:.1f}")
    base = lo_error(path, UNTRIMMED, "usb")
    for axis, index, unit in (("ph", 1, "deg"), ("gn", 0, "db")):
        steps = []
        for bit in range(4):
            code = (8 ^ (1 << bit), 8) if axis == "ph" else (8, 8 ^ (1 << bit))
            steps.append((lo_error(path, code, "usb")[index] - base[index]) * (1 if bit < 3 else -1))
        for bit, step in enumerate(steps):
            print(f"{axis}{bit}_weight_{unit} = {step:.4f}")
    for band in BANDS:
        print(f"tank_band{band}_suppression_db = {shaping_db(blocks, band, 'tank'):.2f}")
        print(f"out_band{band}_suppression_db = {shaping_db(blocks, band):.2f}")


def print_prediction(prediction):
    print(f"image_dbc = {max(prediction.untrimmed.values()):.2f}")
    for band in BANDS:
        print(f"image_band{band}_dbc = {prediction.untrimmed[band]:.2f}")
    print(f"code_ph = {prediction.code[0]}")
    print(f"code_gn = {prediction.code[1]}")
    worse = max(prediction.trimmed.values())
    for band in BANDS:
        print(f"trimmed_band{band}_dbc = {prediction.trimmed[band]:.2f}")
        print(f"trimmed_tank_band{band}_dbc = {prediction.trimmed_tank[band]:.2f}")
    print(f"trimmed_dbc = {worse:.2f}")
    print(f"trimmed_pass = {int(worse < TRIMMED_PASS_DBC)}")
    for band in BANDS:
        name, value = max(prediction.spurs[band].items(), key=lambda item: item[1])
        print(f"spur_band{band}_dbc = {value:.2f}")
        print(f"spur_band{band}_mhz = {SPUR_HZ[name] / 1e6:.0f}")
        print(f"lo_feedthrough_band{band}_dbc = {prediction.spurs[band]['lo']:.2f}")
    print(f"spur_dbc = {max(max(lines.values()) for lines in prediction.spurs.values()):.2f}")
    for band in BANDS:
        print(f"carrier_band{band}_mvpk = {1e3 * prediction.carrier_vpk[band]:.1f}")
    # ngspice has no periodic noise analysis: this floor is an estimate from .noise at frozen LO phases
    for band in BANDS:
        print(f"noise_floor_estimate_band{band}_dbc_hz = {prediction.floor_dbc_hz[band]:.1f}")


def main():
    try:
        folder = spice.environment()
        # A nominal run has no draw number and takes the first draw's schedule
        blocks = run_blocks(folder, int(os.environ.get("SIGNOFF_SEED") or 1))
        prediction = predict(blocks)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_blocks(blocks)
    print_prediction(prediction)
    return 0


if __name__ == "__main__":
    sys.exit(main())
