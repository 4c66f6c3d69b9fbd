"""The trim bench: the model's one code for both bands, then the whole circuit at that code on the same draw.

Each draw hops from band 2 through the other two bands and back, in one of two orders, with
HOP placed at one of five offsets across the IF period. Over the 20 draws every one of the six
transitions meets every offset twice, so the same runs that give the image and the spurs also
give the hop settling under mismatch.
"""

import os
import re
import sys

from cicada import model, spice
from cicada.bands import SIGNALS
from cicada.measure import carrier_report, settling
from cicada.schedule import WINDOW_DELAY_S, plan, schedule_for, sources
from cicada.waves import MeasurementError, read_wrdata


CARRIER_HZ = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
IMAGE_HZ = {1: 4.488e9, 2: None, 3: 3.432e9}

# 8 ps against 7 ps: spurs within 0.13 dB, images within 0.06 dB and hop times equal (ss_hot
# draws 3 and 11); 7 ps against 5 ps had moved spurs by up to 0.2 dB
STEP_S = 8e-12

# The divider's latches start off their metastable point
NODESET = ".nodeset v(xdut.xdiv.master_p)=1.8 v(xdut.xdiv.master_n)=1.3"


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
        text = spice.replace_line(text, pattern, line, "the bands deck")
    return text.replace("\n.save ", "\n" + NODESET + "\n.save ", 1)


def band_select(text, schedule, stop_s):
    """The deck with its BAND and HOP sources and its run length taken from schedule."""
    text = spice.set_sources(text, sources(schedule), "the bands deck")
    return spice.set_tran(text, f"{STEP_S * 1e12:.0f}p", stop_s, "the bands deck")


def run_deck(folder, phase_code, gain_code, schedule, stop_s):
    """Write and run the whole-circuit deck; returns (t, waves) of bands.txt."""
    text = band_select(trim_pins(steady_start(spice.deck_text("bands.sp")), phase_code, gain_code), schedule, stop_s)
    spice.run(folder, "trim", text, f" (trim code {phase_code}, {gain_code})")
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


def print_figures(results, seed, prediction):
    order, offset = plan(seed)
    sidebands = {entry["band"]: entry for entry in results if entry["out"].image_dbc is not None}
    print(f"spur_dbc = {max(entry['out'].spur_dbc for entry in results):.2f}")
    print(f"lo_feedthrough_dbc = {max(entry['out'].lo_feedthrough_dbc for entry in sidebands.values()):.2f}")

    # Model against transistors in the band whose transistor image is the worse one
    worse = max(sidebands, key=lambda band: sidebands[band]["out"].image_dbc)
    print(f"image_dbc = {sidebands[worse]['out'].image_dbc:.2f}")
    print(f"image_tank_dbc = {max(entry['tank'].image_dbc for entry in sidebands.values()):.2f}")
    print(f"agreement_db = {abs(prediction.trimmed[worse] - sidebands[worse]['out'].image_dbc):.2f}")
    print(f"agreement_band = {worse}")
    # The same gap as a vector error at the mixer, the model's budget being 0.03 deg
    shaping = prediction.shaping_db[worse]
    vectors = [model.equivalent_error_deg(image, shaping)
               for image in (prediction.trimmed[worse], sidebands[worse]["out"].image_dbc)]
    print(f"agreement_deg = {abs(vectors[0] - vectors[1]):.3f}")
    print(f"code_ph = {prediction.code[0]}")
    print(f"code_gn = {prediction.code[1]}")
    print(f"model_image_dbc = {max(prediction.trimmed.values()):.2f}")
    print(f"model_untrimmed_dbc = {max(prediction.untrimmed.values()):.2f}")
    for band in sorted(sidebands):
        print(f"image_band{band}_dbc = {sidebands[band]['out'].image_dbc:.2f}")
        print(f"image_tank_band{band}_dbc = {sidebands[band]['tank'].image_dbc:.2f}")
        print(f"model_image_band{band}_dbc = {prediction.trimmed[band]:.2f}")
    for entry in results:
        band = entry["band"]
        print(f"spur_band{band}_dbc = {entry['out'].spur_dbc:.2f}")
        print(f"spur_band{band}_mhz = {entry['out'].spur_hz / 1e6:.0f}")
        label = f"hop_{entry['from']}to{band}"
        print(f"{label}_ns = {entry['settling'].time_s * 1e9:.3f}")
        print(f"{label}_settled = {int(entry['settling'].settled)}")
    print(f"hop_order = {order[0]}{order[1]}{order[2]}")
    print(f"hop_offset_ps = {offset * 1e12:.0f}")
    print(f"settle_ns = {max(entry['settling'].time_s for entry in results) * 1e9:.3f}")


def main():
    try:
        folder = spice.environment()
        if "SIGNOFF_SEED" not in os.environ:
            raise MeasurementError("run by signoff, which sets SIGNOFF_SEED")
        # A nominal run has no draw number and takes the first draw's schedule
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        schedule, stop = schedule_for(seed)
        prediction = model.predict(model.run_blocks(folder, seed))
        t, waves = run_deck(folder, *prediction.code, schedule, stop)
        results = figures(t, waves, schedule)
    except (MeasurementError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_figures(results, seed, prediction)
    return 0


if __name__ == "__main__":
    sys.exit(main())
