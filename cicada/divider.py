"""Figures of the divider testbench: quadrature error, harmonics and offset at the RF port."""

import sys

from cicada.measure import harmonics, quadrature_error
from cicada.waves import run_post

IF_HZ = 528e6
SIGNALS = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)")

# Window starts in the divider deck, two IF periods each
WINDOWS = (("cw", 10e-9), ("ccw", 20e-9))


def divider_figures(t, waves):
    figures = {}
    for sequence, t0 in WINDOWS:
        figures[f"phase_error_{sequence}_deg"] = quadrature_error(
            t, waves["v(if_ip)"], waves["v(if_in)"], waves["v(if_qp)"], waves["v(if_qn)"], t0, sequence)
        for path in ("i", "q"):
            result = harmonics(t, waves[f"v(if_{path}p)"] - waves[f"v(if_{path}n)"], t0, IF_HZ)
            figures[f"hd3_{path}_{sequence}_dbc"] = result.hd3_dbc
            figures[f"hd5_{path}_{sequence}_dbc"] = result.hd5_dbc
            figures[f"offset_{path}_{sequence}_mv"] = result.offset_v * 1e3
            figures[f"amplitude_{path}_{sequence}_mv"] = result.fundamental_v * 1e3
    figures["hd3_dbc"] = max(value for name, value in figures.items() if name.startswith("hd3_"))
    figures["hd5_dbc"] = max(value for name, value in figures.items() if name.startswith("hd5_"))
    figures["offset_mv"] = max(abs(value) for name, value in figures.items() if name.startswith("offset_"))
    return figures


def print_figures(t, waves):
    for name, value in divider_figures(t, waves).items():
        print(f"{name} = {value:.4f}")


def main():
    return run_post("divider", "divider.txt", SIGNALS, print_figures)


if __name__ == "__main__":
    sys.exit(main())
