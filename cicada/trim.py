"""The trim bench: the whole circuit on one mismatch draw, bands 1, 2 and 3, at a trim code.

For now the code is the untrimmed (8, 8); the model's one-code search is not built yet, so this
bench prints no image_dbc or agreement_db.
"""

import os
import re
import subprocess
import sys

from cicada.bands import SIGNALS, band_figures
from cicada.waves import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bands.sp")
UNTRIMMED = (8, 8)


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


def run_deck(folder, phase_code, gain_code):
    """Write and run the whole-circuit deck at one code; returns (t, waves) of bands.txt."""
    with open(DECK) as handle:
        text = handle.read()
    text = trim_pins(text, phase_code, gain_code)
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
    if status != 0 or re.search(r"^Error|no convergence|Timestep too small", output, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"ngspice failed at code ({phase_code}, {gain_code}); see {log}")
    return read_wrdata(os.path.join(folder, "bands.txt"), SIGNALS)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("trim: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    try:
        t, waves = run_deck(folder, *UNTRIMMED)
        figures = band_figures(t, waves)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    sidebands = [entry for entry in figures if entry["out"].image_dbc is not None]
    print(f"spur_dbc = {max(entry['out'].spur_dbc for entry in figures):.2f}")
    print(f"lo_feedthrough_dbc = {max(entry['out'].lo_feedthrough_dbc for entry in sidebands):.2f}")
    print(f"image_untrimmed_out_dbc = {max(entry['out'].image_dbc for entry in sidebands):.2f}")
    print(f"image_untrimmed_tank_dbc = {max(entry['tank'].image_dbc for entry in sidebands):.2f}")
    for entry in figures:
        band = entry["band"]
        print(f"spur_band{band}_dbc = {entry['out'].spur_dbc:.2f}")
        print(f"spur_band{band}_mhz = {entry['out'].spur_hz / 1e6:.0f}")
        if entry["out"].image_dbc is not None:
            print(f"image_untrimmed_band{band}_dbc = {entry['out'].image_dbc:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
