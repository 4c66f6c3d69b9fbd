"""The trim bench: the whole circuit on one mismatch draw at a trim code, hopping through every band.

Each draw hops from band 2 through the other two bands and back, in one of two orders, with
HOP placed at one of five offsets across the IF period. Over the 20 draws every one of the six
transitions meets every offset twice, so the same runs that give the spurs also give the hop
settling under mismatch. For now the code is the untrimmed (8, 8): the model's one-code search
is not built yet, so this bench prints no image_dbc or agreement_db.
"""

import os
import re
import subprocess
import sys

import numpy as np

from cicada.bands import SIGNALS
from cicada.measure import WINDOW_S, carrier_report, settling
from cicada.schedule import hop_offsets, segments, sources
from cicada.waves import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bands.sp")
UNTRIMMED = (8, 8)

CARRIER_HZ = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
IMAGE_HZ = {1: 4.488e9, 2: None, 3: 3.432e9}

# Odd draws hop 2-3-1-2, even draws 2-1-3-2: together they hold all six transitions
ORDERS = ((1, 3, 2), (3, 1, 2))
OFFSETS = 5
# The divider's coupling capacitors start charged from the latches' state at the operating
# point and take about 3 ns a time constant to let go; at 8 ns the first band's LO came through
# at -21 dBc on one draw at ss_hot, at 14 ns it is under -40 dBc.
FIRST_HOP_S = 14e-9
SEGMENT_S = 8.5e-9
WINDOW_DELAY_S = 4.5e-9
TAIL_S = 0.1e-9
# 7 ps against 5 ps: spurs within 0.2 dB (ff_cold draws 1 to 8, ss_hot draw 11), hop times
# within 1 ps, 20 % less CPU
STEP_S = 7e-12

# The divider's latches start off their metastable point
NODESET = ".nodeset v(xdut.xdiv.master_p)=1.8 v(xdut.xdiv.master_n)=1.3"


def plan(seed):
    """(band order, HOP offset in s) for a draw; seeds start at 1."""
    if seed < 1:
        raise MeasurementError(f"seed {seed} is not a draw number")
    order = ORDERS[seed % 2]
    offset = hop_offsets(OFFSETS)[((seed - 1) // 2) % OFFSETS]
    return order, offset


def schedule_for(seed):
    order, offset = plan(seed)
    first = segments(order, FIRST_HOP_S, SEGMENT_S, offset, 1.0)
    stop = first[-1].hop_s + WINDOW_DELAY_S + WINDOW_S + TAIL_S
    # The run goes a little past the last segment, so rounding of the stop time never cuts it
    return segments(order, FIRST_HOP_S, SEGMENT_S, offset, stop), stop + TAIL_S


def trim_pins(text, phase_code, gain_code):
    """The bands deck with its PH and GN sources set to the given codes."""
    for prefix, code in (("PH", phase_code), ("GN", gain_code)):
        for bit in range(4):
            level = "{vdd}" if code >> bit & 1 else "0"
            text, count = re.subn(rf"^V{prefix}{bit} (\S+) 0 \S+$", rf"V{prefix}{bit} \g<1> 0 {level}",
                                  text, flags=re.MULTILINE)
            if count != 1:
                raise MeasurementError(f"the bands deck has no single V{prefix}{bit} source")
    return text


def steady_start(text):
    """The deck with its supply and reference at their final values from t = 0.

    The start-up from the ramp is the bands bench's figure; here the transient starts from the
    operating point at full supply, so the hops can begin once the divider toggles.
    """
    for pattern, line in ((r"^VDD vdd 0 .*$", "VDD vdd 0 {vdd}"),
                          (r"^IREFSET pref 0 .*$", "IREFSET pref 0 100u")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"the bands deck has no single line matching {pattern}")
    return text.replace("\n.save ", "\n" + NODESET + "\n.save ", 1)


def band_select(text, schedule, stop_s):
    """The deck with its BAND and HOP sources and its run length taken from schedule."""
    for line in sources(schedule):
        name = line.split()[0]
        text, count = re.subn(rf"^{name} .*$", line, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"the bands deck has no single {name} source")
    step = f"{STEP_S * 1e12:.0f}p"
    text, count = re.subn(r"^tran \S+ \S+ 0 \S+$", f"tran {step} {stop_s * 1e9:.4f}n 0 {step}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError("the bands deck has no single tran line")
    return text


def run_deck(folder, phase_code, gain_code, schedule, stop_s):
    """Write and run the whole-circuit deck; returns (t, waves) of bands.txt."""
    with open(DECK) as handle:
        text = handle.read()
    text = band_select(trim_pins(steady_start(text), phase_code, gain_code), schedule, stop_s)
    text = re.sub(r"^\.include circuit/", f".include {ROOT}/circuit/", text, flags=re.MULTILINE)
    title, body = text.split("\n", 1)
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title} (trim code {phase_code}, {gain_code})\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    log = os.path.join(folder, "trim.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    # A failed operating point would quietly become a transient one, so any failed step fails
    if status != 0 or re.search(r"^Error|no convergence|Timestep too small|stepping failed", output,
                                re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"ngspice failed at code ({phase_code}, {gain_code}); see {log}")
    return read_wrdata(os.path.join(folder, "bands.txt"), SIGNALS)


def figures(t, waves, schedule):
    """Spectral figures of each band's window and the settling of each hop."""
    vdiff = waves["v(out_p)"] - waves["v(out_n)"]
    results = []
    previous = 2
    for segment in schedule:
        carrier, image = CARRIER_HZ[segment.band], IMAGE_HZ[segment.band]
        t0 = segment.hop_s + WINDOW_DELAY_S
        results.append({
            "band": segment.band,
            "from": previous,
            "out": carrier_report(t, waves["v(out_p)"], waves["v(out_n)"], t0, carrier, image),
            "tank": carrier_report(t, waves["v(xdut.tank_p)"], waves["v(xdut.tank_n)"], t0, carrier, image),
            "settling": settling(t, vdiff, segment.hop_s, segment.end_s, carrier),
        })
        previous = segment.band
    if sorted(entry["band"] for entry in results) != [1, 2, 3]:
        raise MeasurementError("a draw must visit bands 1, 2 and 3")
    return results


def print_figures(results, seed):
    order, offset = plan(seed)
    sidebands = [entry for entry in results if entry["out"].image_dbc is not None]
    print(f"spur_dbc = {max(entry['out'].spur_dbc for entry in results):.2f}")
    print(f"lo_feedthrough_dbc = {max(entry['out'].lo_feedthrough_dbc for entry in sidebands):.2f}")
    print(f"image_untrimmed_out_dbc = {max(entry['out'].image_dbc for entry in sidebands):.2f}")
    print(f"image_untrimmed_tank_dbc = {max(entry['tank'].image_dbc for entry in sidebands):.2f}")
    for entry in results:
        band = entry["band"]
        print(f"spur_band{band}_dbc = {entry['out'].spur_dbc:.2f}")
        print(f"spur_band{band}_mhz = {entry['out'].spur_hz / 1e6:.0f}")
        if entry["out"].image_dbc is not None:
            print(f"image_untrimmed_band{band}_dbc = {entry['out'].image_dbc:.2f}")
        label = f"hop_{entry['from']}to{band}"
        print(f"{label}_ns = {entry['settling'].time_s * 1e9:.3f}")
        print(f"{label}_settled = {int(entry['settling'].settled)}")
    print(f"hop_order = {order[0]}{order[1]}{order[2]}")
    print(f"hop_offset_ps = {offset * 1e12:.0f}")
    print(f"settle_ns = {max(entry['settling'].time_s for entry in results) * 1e9:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED")
    if not folder or any(name not in os.environ for name in needed):
        print("trim: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              "SIGNOFF_SEED", file=sys.stderr)
        return 2
    try:
        # A nominal run has no draw number and takes the first draw's schedule
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        schedule, stop = schedule_for(seed)
        t, waves = run_deck(folder, *UNTRIMMED, schedule, stop)
        results = figures(t, waves, schedule)
    except (MeasurementError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_figures(results, seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
