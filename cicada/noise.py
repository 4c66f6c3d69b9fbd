"""Far-out phase-noise floor of each band, an estimate from .noise at frozen LO phases."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from cicada.waves import MeasurementError

CARRIER_HZ = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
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

DECK_BODY = """\
XBIAS iref tail_i tail_q tail_op tail_on ib_qbuf ib_div vdd 0 bias_tree
XCORE lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b 0 mixer_core
XQBUF loi_p loi_n loq_p loq_n ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0 lo_ip lo_in lo_qp lo_qn ib_qbuf vdd 0 quad_buffer
XDIV ck_p ck_n div_cw div_ccw div_dc if_ip if_in if_qp if_qn ib_div vdd 0 divider
XLOAD tank_p tank_n vdd 0 load_inductor
XOUT tank_p tank_n out_p out_n tail_op tail_on vdd 0 out_buffer

* wire estimates as in the top
CW_LOIP lo_ip 0 20f
CW_LOIN lo_in 0 20f
CW_LOQP lo_qp 0 20f
CW_LOQN lo_qn 0 20f
CW_IFIP if_ip 0 15f
CW_IFIN if_in 0 15f
CW_IFQP if_qp 0 15f
CW_IFQN if_qn 0 15f
CW_DIVCW div_cw 0 10f
CW_DIVCCW div_ccw 0 10f
CW_DIVDC div_dc 0 10f

COUTP out_p 0 100f
COUTN out_n 0 100f

VDD vdd 0 {vdd}

* LO and clock at their common mode through 50 ohm
VLOIP loi_p_s 0 dc 1.2 ac 1
VLOIN loi_n_s 0 1.2
VLOQP loq_p_s 0 1.2
VLOQN loq_n_s 0 1.2
RLOIP loi_p_s loi_p 50
RLOIN loi_n_s loi_n 50
RLOQP loq_p_s loq_p 50
RLOQN loq_n_s loq_n 50
VCKP ck_p_s 0 1.2
VCKN ck_n_s 0 1.2
RCKP ck_p_s ck_p 50
RCKN ck_n_s ck_n 50

* reference current from VDD through a pfet mirror, after the prefix
IREFSET pref 0 100u
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mode and band lines
VCW cw_s 0 0
VCCW ccw_s 0 0
VDC dc_s 0 0
VCA ca_s 0 0
VCB cb_s 0 0
RCW cw_s div_cw 200
RCCW ccw_s div_ccw 200
RDC dc_s div_dc 200
RCA ca_s cap_a 100
RCB cb_s cap_b 100

* trim pins at the untrimmed code (8, 8)
VPH3 ph3 0 {vdd}
VPH2 ph2 0 0
VPH1 ph1 0 0
VPH0 ph0 0 0
VGN3 gn3 0 {vdd}
VGN2 gn2 0 0
VGN1 gn1 0 0
VGN0 gn0 0 0
"""


# The out_buffer loads sit right at OUT; a resistor model that lost its noise would show here first
RESISTOR_PROBES = ("onoise_r.xout.xrlp.rbody", "onoise_r.xout.xrln.rbody")
LOG_FAILURES = re.compile(r"^\s*Error|aborted|no convergence|singular matrix|Timestep too small|"
                          r"stepping failed|no such vector", re.MULTILINE | re.IGNORECASE)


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
    return [(band, phase) for band in sorted(CARRIER_HZ) for phase in PHASES_DEG]


def control_lines(vdd, detail=False):
    """The .control lines of the noise runs, one wrdata file each (noise_run1.txt on).

    The first run also keeps every device's own density (pts_per_summary) for the resistor
    check, and with detail each band's first run writes all of them to noise_detail_bandN.txt.
    """
    # KLU gives wrong .noise results, so the sparse solver is set here. The direct Newton attempt
    # failed at every operating point of this deck at tt, so noopiter goes to gmin stepping at once.
    lines = ["set num_threads=1", "set sqrnoise", "option sparse", "option noopiter",
             "set wr_singlescale", "set wr_vecnames"]
    for number, (band, phase) in enumerate(runs(), start=1):
        for name, level in zip(LINE_SOURCES, LINES[band]):
            lines.append(f"alter {name} dc = {level * vdd:.4f}")
        for name, level in lo_levels(phase).items():
            lines.append(f"alter {name} dc = {level:.4f}")
        carrier = CARRIER_HZ[band]
        first_of_band = phase == PHASES_DEG[0]
        summary = " 1" if number == 1 or (detail and first_of_band) else ""
        lines.append(f"noise v(out_p,out_n) VLOIP lin 2 {carrier - OFFSET_HZ:.6g} {carrier + OFFSET_HZ:.6g}{summary}")

        # The density plot is the one before the totals that noise leaves current
        lines.append("setplot previous")
        vectors = "onoise_spectrum " + " ".join(RESISTOR_PROBES) if number == 1 else "onoise_spectrum"
        lines.append(f"wrdata noise_run{number}.txt {vectors}")
        if detail and first_of_band:
            lines.append(f"wrdata noise_detail_band{band}.txt all")
    return lines


def deck_text(vdd, detail=False):
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    title = "* noise: top-order prefix through out_buffer, .noise at OUT around each carrier\n"
    control = "\n".join([".control"] + control_lines(vdd, detail) + [".endc", ".end"])
    return f"{title}{header}\n{DECK_BODY}\n{control}\n"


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
    sums = {band: np.zeros(2) for band in CARRIER_HZ}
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


def run_deck(folder, vdd, detail=False):
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(vdd, detail))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    for number in range(1, len(runs()) + 1):
        stale = os.path.join(folder, f"noise_run{number}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    log = os.path.join(folder, "noise.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    if status != 0 or LOG_FAILURES.search(output):
        raise MeasurementError(f"ngspice failed in the noise deck; see {log}")
    if "Using SPARSE" not in output or "Using KLU" in output:
        raise MeasurementError(f"the noise deck did not run on the sparse solver; see {log}")


def floor_dbc_hz(folder, carrier_vpk, vdd=None, detail=False):
    """Phase-noise floor estimate (dBc/Hz) at 100 MHz offset for bands 1, 2 and 3.

    carrier_vpk maps each band to the differential carrier's peak amplitude at OUT in volts.
    Runs in folder under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.
    """
    if sorted(carrier_vpk) != sorted(CARRIER_HZ):
        raise MeasurementError(f"carrier amplitudes given for bands {sorted(carrier_vpk)}, need 1, 2 and 3")
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    run_deck(folder, vdd, detail)
    densities = band_densities(folder)
    return {band: floor_from_density(*densities[band], carrier_vpk[band]) for band in sorted(CARRIER_HZ)}


def block_shares(path):
    """Share of the output density at the lower offset per block instance, from a detail file."""
    with open(path) as handle:
        names = handle.readline().split()
        values = [float(field) for field in handle.readline().split()]
    if len(names) != len(values) or "onoise_spectrum" not in names:
        raise MeasurementError(f"{path}: unreadable detail file")
    densities = dict(zip(names, values))

    # Keep each device's total and drop its parts (onoise.m.X.id, onoise_r.X.rbody_thermal)
    totals = {name: value for name, value in densities.items()
              if name.startswith("onoise") and name != "onoise_spectrum"}
    parts = {name for name in totals for other in totals
             if name != other and (name.startswith(other + ".") or name.startswith(other + "_"))}
    shares = {}
    for name, value in totals.items():
        if name in parts:
            continue
        block = next((word for word in name.split(".")[1:] if word.startswith("x")), "bench")
        shares[block] = shares.get(block, 0.0) + value / densities["onoise_spectrum"]
    return shares


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if not folder or any(name not in os.environ for name in needed):
        print("noise: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              "SIGNOFF_VDD", file=sys.stderr)
        return 2

    # 300 mV peak differential at OUT stands in for the model's measured amplitude
    amplitude = {band: 0.3 for band in CARRIER_HZ}
    try:
        before = os.times()
        floors = floor_dbc_hz(folder, amplitude)
        after = os.times()
        floor_dbc_hz(folder, amplitude, detail=True)
        shares = {band: block_shares(os.path.join(folder, f"noise_detail_band{band}.txt"))
                  for band in CARRIER_HZ}
    except (MeasurementError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for band, value in floors.items():
        print(f"floor_band{band}_dbc_hz = {value:.2f}")
    for band, blocks in shares.items():
        for block, share in sorted(blocks.items(), key=lambda item: -item[1]):
            if share >= 0.005:
                print(f"share_band{band}_{block}_pct = {100 * share:.1f}")
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
