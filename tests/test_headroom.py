"""Known answers for the headroom bench's device search and peak margin."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.headroom import LO_HZ, mixer_devices, peak_margin  # noqa: E402
from cicada.waves import MeasurementError  # noqa: E402

PORTS = "lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b vss"
TOP = {port: port for port in PORTS.split()}
TOP["vss"] = "0"

HIERARCHY = """
.subckt cell LO_P LO_N IF_P IF_N OUT_P OUT_N TAIL VSS
XRFA swa IF_P sra VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6
XRFB swb IF_P srb VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6
XRFC swc IF_N src VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6
XRFD swd IF_N srd VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6
XLOA OUT_P LO_P swa VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
XLOB OUT_N LO_N swb VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
XLOC OUT_N LO_P swc VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
+ nf=8
XLOD OUT_P LO_N swd VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
.ends cell
.subckt mixer_core LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q CAP_A CAP_B VSS
XCELLI LO_IP LO_IN IF_IP IF_IN TANK_P TANK_N TAIL_I VSS cell
XCELLQ LO_QP LO_QN IF_QP IF_QN TANK_P TANK_N TAIL_Q VSS cell
XSW a CAP_A b VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15
.ends mixer_core
"""


def flat_netlist():
    lines = [".subckt mixer_core " + PORTS.upper()]
    number = 0
    for cell, (lo_p, lo_n, if_p, if_n) in (("i", ("LO_IP", "LO_IN", "IF_IP", "IF_IN")),
                                            ("q", ("LO_QP", "LO_QN", "IF_QP", "IF_QN"))):
        for half, gate in zip("abcd", (if_p, if_p, if_n, if_n)):
            for finger in range(2):
                lines.append(f"X{number} xcell{cell}_sw{half} {gate} xcell{cell}_sr{half} VSS "
                             "sky130_fd_pr__nfet_01v8 w=24 l=0.15")
                number += 1
        for half, gate in zip("abcd", (lo_p, lo_n, lo_p, lo_n)):
            lines.append(f"X{number} TANK_P {gate} xcell{cell}_sw{half} VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15")
            number += 1
    lines.append(f"X{number} a VSS b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    lines.append(".ends")
    return "\n".join(lines)


def test_devices_found_through_the_hierarchy():
    rf, switches = mixer_devices(HIERARCHY, TOP)
    assert len(rf) == 8 and len(switches) == 8
    assert ("xcore.xcelli.xrfa", "sky130_fd_pr__nfet_01v8", "if_ip") in rf
    assert ("xcore.xcellq.xrfd", "sky130_fd_pr__nfet_01v8", "if_qn") in rf
    assert ("xcore.xcellq.xloc", "sky130_fd_pr__nfet_01v8_lvt", "lo_qp") in switches
    assert not any(path.endswith("xsw") for path, _, _ in rf)


def test_devices_found_in_a_flat_extraction():
    rf, switches = mixer_devices(flat_netlist(), TOP)
    assert len(rf) == 16 and len(switches) == 8
    assert {gate for _, _, gate in rf} == {"if_ip", "if_in", "if_qp", "if_qn"}
    assert ("xcore.x0", "sky130_fd_pr__nfet_01v8", "if_ip") in rf


def test_missing_core_or_devices_fail():
    with pytest.raises(MeasurementError):
        mixer_devices(".subckt other a b\n.ends\n", TOP)
    with pytest.raises(MeasurementError):
        mixer_devices(HIERARCHY.replace("nfet_01v8_lvt", "pfet_01v8"), TOP)


def test_peak_margin_takes_the_lo_cycle_mean_at_each_if_peak():
    t = np.arange(0, 4e-9, 1e-12)
    if_difference = 0.3 * np.cos(2 * np.pi * 528e6 * t)
    # margin falls by 0.1 V at the IF peak and carries an LO ripple of +-0.05 V
    margin = 0.2 - 0.1 * np.clip(if_difference / 0.3, 0, None) + 0.05 * np.sin(2 * np.pi * LO_HZ * t)
    assert peak_margin(t, margin, if_difference, 0.5e-9, 3.8e-9) == pytest.approx(0.1, abs=3e-3)
    # the other half of the pair peaks half an IF period later, where the margin is whole
    assert peak_margin(t, margin, -if_difference, 0.5e-9, 3.8e-9) == pytest.approx(0.2, abs=3e-3)


def test_peak_margin_needs_a_whole_peak():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError):
        peak_margin(t, np.ones_like(t), -np.ones_like(t), 0.5e-9, 3.8e-9)
