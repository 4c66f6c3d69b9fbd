"""Figures of the hop testbench: settling of every hop, logic delay and steady ripple."""

import os
import sys

import numpy as np

from cicada.measure import ripple, settling
from cicada.waves import MeasurementError, run_post

CARRIER_HZ = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
LINES = ("v(xdut.div_cw)", "v(xdut.div_ccw)", "v(xdut.div_dc)", "v(xdut.cap_a)", "v(xdut.cap_b)")
SIGNALS = ("v(out_p)", "v(out_n)", "v(hop)", "v(band1)", "v(band0)") + LINES

# The last 3 ns of each segment are taken as steady for the ripple figure
STEADY_S = 3e-9


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def commanded_band(band1, band0):
    """BAND[1:0] as the testbench drove it: 01 is band 1, 11 band 3, 10 and 00 band 2."""
    if band0 and not band1:
        return 1
    if band0 and band1:
        return 3
    return 2


def hop_figures(t, waves, vdd):
    half = vdd / 2
    edges = crossings(t, waves["v(hop)"], half, True)
    if edges.size == 0:
        raise MeasurementError("no HOP edge in the waveform")
    ends = list(edges[1:]) + [t[-1]]
    vdiff = waves["v(out_p)"] - waves["v(out_n)"]
    line_edges = np.sort(np.concatenate([crossings(t, waves[name], half, rising)
                                         for name in LINES for rising in (True, False)]))

    hops = []
    for start, end in zip(edges, ends):
        bits = [np.interp(start, t, waves[name]) > half for name in ("v(band1)", "v(band0)")]
        band = commanded_band(*bits)
        result = settling(t, vdiff, start, end, CARRIER_HZ[band])
        delays = line_edges[(line_edges > start) & (line_edges < start + 3e-9)] - start
        if delays.size == 0:
            raise MeasurementError(f"no switch line moved after the HOP edge at {start * 1e9:.3f} ns")
        hops.append({
            "start": start,
            "band": band,
            "settling": result,
            "logic_ns": float(delays.max()) * 1e9,
            "ripple": ripple(t, vdiff, end - STEADY_S, end),
        })
    return hops


def print_figures(hops):
    previous = 2
    for number, entry in enumerate(hops, start=1):
        result = entry["settling"]
        label = f"hop{number}_{previous}to{entry['band']}"
        print(f"{label}_ns = {result.time_s * 1e9:.3f}")
        print(f"{label}_settled = {int(result.settled)}")
        print(f"{label}_logic_ns = {entry['logic_ns']:.3f}")
        previous = entry["band"]
    worst_ripple = 0.0
    for band in (1, 2, 3):
        worst = max(entry["ripple"] for entry in hops if entry["band"] == band)
        worst_ripple = max(worst_ripple, worst)
        print(f"ripple_band{band}_pct = {worst * 100:.3f}")
    print(f"ripple_pct = {worst_ripple * 100:.3f}")
    print(f"logic_ns = {max(entry['logic_ns'] for entry in hops):.3f}")
    print(f"settle_ns = {max(entry['settling'].time_s for entry in hops) * 1e9:.3f}")


def main():
    return run_post("hop", "hop.txt", SIGNALS,
                    lambda t, waves: print_figures(hop_figures(t, waves, float(os.environ["SIGNOFF_VDD"]))))


if __name__ == "__main__":
    sys.exit(main())
