"""Figures of the bands testbench: carrier, swing and power of each band."""

import sys

import numpy as np

from cicada.measure import WINDOW_S, carrier_report, spectrum, tone
from cicada.waves import resample, run_post

# Window starts in the bands deck: each band has 6 ns after its HOP edge to settle
BANDS = (
    (1, 3.432e9, 4.488e9, 14e-9),
    (2, 3.960e9, None, 24e-9),
    (3, 4.488e9, 3.432e9, 34e-9),
)
SIGNALS = ("v(out_p)", "v(out_n)", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(vdd)", "i(vdd)")

# A band counts as produced when every other line, the image included, is 10 dB down
CLEAN_DBC = -10.0


def band_figures(t, waves):
    """One dict of figures for each band, from the output and tank waveforms."""
    figures = []
    for band, carrier_hz, image_hz, t0 in BANDS:
        out = carrier_report(t, waves["v(out_p)"], waves["v(out_n)"], t0, carrier_hz, image_hz)
        tank = carrier_report(t, waves["v(xdut.tank_p)"], waves["v(xdut.tank_n)"], t0, carrier_hz,
                              image_hz)
        _, amplitudes = spectrum(t, waves["v(out_p)"] - waves["v(out_n)"], t0)
        third = 20 * np.log10(abs(tone(amplitudes, 3 * carrier_hz)) / out.carrier_v)
        supply = resample(t, waves["v(vdd)"] * waves["i(vdd)"], t0, WINDOW_S, 4096)
        clean = out.spur_dbc <= CLEAN_DBC and (out.image_dbc is None or out.image_dbc <= CLEAN_DBC)
        figures.append({
            "band": band,
            "ok": clean,
            "out": out,
            "tank": tank,
            "hd3_dbc": float(third),
            "power_mw": -1e3 * float(np.mean(supply)),
        })
    return figures


def print_figures(figures):
    for entry in figures:
        band = entry["band"]
        out = entry["out"]
        print(f"out_mvpp_band{band} = {out.swing_mvpp:.1f}")
        print(f"tank_mvpp_band{band} = {entry['tank'].swing_mvpp:.1f}")
        print(f"spur_band{band}_dbc = {out.spur_dbc:.2f}")
        print(f"spur_band{band}_mhz = {out.spur_hz / 1e6:.0f}")
        if out.image_dbc is not None:
            print(f"image_band{band}_dbc = {out.image_dbc:.2f}")
        print(f"power_band{band}_mw = {entry['power_mw']:.2f}")
        print(f"out_hd3_band{band}_dbc = {entry['hd3_dbc']:.2f}")
    print(f"bands_ok = {sum(entry['ok'] for entry in figures)}")
    print(f"swing_mvpp = {min(entry['out'].swing_mvpp for entry in figures):.1f}")
    print(f"power_mw = {max(entry['power_mw'] for entry in figures):.2f}")
    print(f"out_hd3_dbc = {max(entry['hd3_dbc'] for entry in figures):.2f}")


def main():
    return run_post("bands", "bands.txt", SIGNALS, lambda t, waves: print_figures(band_figures(t, waves)))


if __name__ == "__main__":
    sys.exit(main())
