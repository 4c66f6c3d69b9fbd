"""Waveform input from ngspice wrdata files and window handling."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# Window coverage slack, because ngspice prints times with 9 significant digits
TIME_SLACK_S = 1e-14


def read_wrdata(path, names):
    """Read the named vectors from a file written with wr_singlescale and wr_vecnames.

    Returns (t, {name: array}). Names match the header case-insensitively.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the writer was cut off
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: file ends mid-row")

    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: header does not start with 'time'")
    if header.count("time") > 1:
        raise MeasurementError(f"{path}: time repeats in the header (written without wr_singlescale)")

    columns = {}
    for name in names:
        key = name.lower()
        if header.count(key) != 1:
            found = "missing from" if key not in header else "repeated in"
            raise MeasurementError(f"{path}: vector {name!r} {found} the header")
        columns[name] = header.index(key)

    # Row shape and values
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(
                        f"{path}: line {number} has a non-numeric field {field!r}") from None
        raise MeasurementError(f"{path}: data rows do not parse as numbers") from None
    bad = ~np.isfinite(data)
    if bad.any():
        number = int(np.argmax(bad.any(axis=1))) + 2
        raise MeasurementError(f"{path}: line {number} holds NaN or inf")

    t = data[:, 0]
    check_waveform(t, *(data[:, column] for column in columns.values()))
    return t, {name: data[:, column].copy() for name, column in columns.items()}


def check_waveform(t, *signals):
    """Raise MeasurementError unless t is finite and strictly increasing and every signal matches it."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time holds NaN or inf")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasurementError(f"time is not strictly increasing at {t[index + 1]:.6e} s")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasurementError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds NaN or inf")


def require_window(t, t0, t1):
    """Raise MeasurementError unless the waveform covers [t0, t1]."""
    if not t1 > t0:
        raise MeasurementError(f"empty window [{t0:.6e}, {t1:.6e}] s")
    if t[0] > t0 + TIME_SLACK_S or t[-1] < t1 - TIME_SLACK_S:
        raise MeasurementError(
            f"waveform covers [{t[0]:.6e}, {t[-1]:.6e}] s, "
            f"window needs [{t0:.6e}, {t1:.6e}] s (truncated run?)")


def resample(t, v, t0, span, points):
    """Linear interpolation onto points uniform samples t0 + k*span/points, k < points."""
    grid = t0 + np.arange(points) * (span / points)
    return np.interp(grid, t, v)


def window_samples(t, v, t0, t1):
    """Raw samples inside [t0, t1] with interpolated end points, for time-domain extremes."""
    inside = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, v)
    return np.concatenate(([ends[0]], np.asarray(v)[inside], [ends[1]]))


def run_post(bench, filename, signals, report):
    """Read FILE from $SIGNOFF_DIR, hand the waveforms to report(t, waves), and return an exit code.

    Any MeasurementError, or a missing or garbled environment value, ends the run with status 1
    and a message, so signoff never sees a figure from a bad waveform.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, waves = read_wrdata(os.path.join(folder, filename), signals)
        report(t, waves)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0
