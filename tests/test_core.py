"""Known answers for the mixer_core bench script."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.core import CARRIER_HZ, IMAGE_HZ, WINDOW_START_S, core_figures, main  # noqa: E402
from cicada.waves import MeasurementError  # noqa: E402


def tank(first_v, second_v, stop_s=7.8e-9):
    t = np.arange(0.0, stop_s, 0.5e-12)
    vdiff = first_v * np.cos(2 * np.pi * CARRIER_HZ * t) + second_v * np.cos(2 * np.pi * IMAGE_HZ * t + 0.7)
    return t, {"v(tank_p)": 1.8 + vdiff / 2, "v(tank_n)": 1.8 - vdiff / 2}


def test_known_image_and_carrier():
    figures = core_figures(*tank(0.5, 0.5 * 10 ** (-40 / 20)))
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["carrier_mvpp"] == pytest.approx(1000.0, rel=0.002)


def test_carrier_and_image_in_the_other_order():
    figures = core_figures(*tank(0.5 * 10 ** (-40 / 20), 0.5))
    assert figures["image_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["carrier_mvpp"] == pytest.approx(10.0, rel=0.002)


def test_truncated_run_fails():
    with pytest.raises(MeasurementError):
        core_figures(*tank(0.5, 0.005, stop_s=WINDOW_START_S + 2e-9))


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


def test_garbled_waveform_file_fails(tmp_path, monkeypatch):
    (tmp_path / "core.txt").write_text("time v(tank_p) v(tank_n)\n0 1.8 1.8\n1e-12 1.8 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
