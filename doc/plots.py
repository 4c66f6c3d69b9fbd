"""Datasheet plots from one signoff run's folders (PNG files in doc/plots/).

    python3 doc/plots.py BANDS_RUN_FOLDER HOP_RUN_FOLDER MODEL_BENCH_FOLDER TRIM_BENCH_FOLDER
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.bands import BANDS, SIGNALS as BAND_SIGNALS  # noqa: E402
from cicada.hop import SIGNALS as HOP_SIGNALS  # noqa: E402
from cicada.measure import GRID_HZ, spectrum  # noqa: E402
from cicada.waves import read_wrdata  # noqa: E402

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "plots")


def spectra(folder, note):
    t, waves = read_wrdata(os.path.join(folder, "bands.txt"), BAND_SIGNALS)
    vdiff = waves["v(out_p)"] - waves["v(out_n)"]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for axis, (band, carrier_hz, _, t0) in zip(axes, BANDS):
        frequencies, amplitudes = spectrum(t, vdiff, t0)
        keep = (frequencies > 0) & (frequencies <= 14e9)
        level = 20 * np.log10(np.maximum(np.abs(amplitudes[keep]), 1e-9) / np.abs(amplitudes).max())
        axis.vlines(frequencies[keep] / 1e9, -100, level, color="C0")
        axis.set_ylim(-80, 5)
        axis.set_ylabel("dBc")
        axis.set_title(f"Band {band}, carrier {carrier_hz / 1e6:.0f} MHz", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel(f"frequency (GHz), {GRID_HZ / 1e6:.0f} MHz bins")
    figure.suptitle(f"Output spectrum, {note}", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "spectrum.png"), dpi=90)


def hops(folder, note):
    t, waves = read_wrdata(os.path.join(folder, "hop.txt"), HOP_SIGNALS)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    keep = t < 64e-9
    axes[0].plot(t[keep] * 1e9, (waves["v(out_p)"] - waves["v(out_n)"])[keep], linewidth=0.3)
    axes[0].set_ylabel("OUT (V)")
    for name in ("v(hop)", "v(xdut.cap_a)", "v(xdut.cap_b)", "v(xdut.div_dc)"):
        axes[1].plot(t[keep] * 1e9, waves[name][keep], linewidth=0.8, label=name[2:-1].replace("xdut.", ""))
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=7, ncol=4, loc="upper right")
    figure.suptitle(f"Hops 2-3-1-2-1-3-2, {note}", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "hops.png"), dpi=90)


def figure_of(log, name):
    """A figure printed by a command bench, from its command.log; a missing one stops the plot."""
    with open(log) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{log}: no single line for {name}")
    return float(found[0])


def draws(folder, corner):
    """{draw: command.log} of one corner's mismatch runs in a bench folder."""
    logs = {}
    for path in glob.glob(os.path.join(folder, f"{corner}_sample_*", "command.log")):
        logs[int(path.split("_sample_")[1].split(os.sep)[0])] = path
    if not logs:
        raise SystemExit(f"{folder}: no {corner} draws")
    return dict(sorted(logs.items()))


def images(model_folder, trim_folder, note):
    corners = ("tt", "ss_cold", "ss_hot", "ff_cold")
    figure, axes = plt.subplots(1, len(corners), figsize=(8.0, 3.2), sharey=True)
    for axis, corner in zip(axes, corners):
        untrimmed = {draw: figure_of(log, "image_dbc") for draw, log in draws(model_folder, corner).items()
                     if draw <= 20}
        trimmed = {draw: figure_of(log, "image_dbc") for draw, log in draws(trim_folder, corner).items()}
        axis.plot(list(untrimmed), list(untrimmed.values()), "o", markersize=3, label="untrimmed, model")
        axis.plot(list(trimmed), list(trimmed.values()), "s", markersize=3, label="trimmed, transistors")
        axis.axhline(-38, color="C0", linewidth=0.6, linestyle="--")
        axis.axhline(-42, color="C1", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("draw")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("image, worse band (dBc)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Image before and after the model's code, {note}", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "images.png"), dpi=90)


def main():
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    os.makedirs(HERE, exist_ok=True)
    spectra(sys.argv[1], "mixer_core extracted, tt")
    hops(sys.argv[2], "mixer_core extracted, tt")
    images(sys.argv[3], sys.argv[4], "mixer_core extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
