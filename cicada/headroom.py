"""The headroom bench: Vds - Vdsat of the mixer's RF halves and LO switches at the IF peak.

It runs the divider deck (the top-order prefix through the divider) with the mixer devices'
vds and vdsat saved. The devices are found in the netlist that signoff supplies, schematic or
extracted, by the port on their gate, so the same script serves both.
"""

import os
import re
import sys

import numpy as np

from cicada import spice
from cicada.divider import WINDOWS
from cicada.measure import WINDOW_S
from cicada.waves import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "divider.sp")
CORE_FILE = os.path.join(ROOT, "circuit", "mixer_core.spice")

CORE_INSTANCE = "xcore"
LO_HZ = 3.96e9
RF_MODEL = "sky130_fd_pr__nfet_01v8"
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# Gate port of each device kind, and the IF pair whose peak loads it
IF_PAIRS = {"if_ip": ("if_ip", "if_in"), "if_in": ("if_in", "if_ip"),
            "if_qp": ("if_qp", "if_qn"), "if_qn": ("if_qn", "if_qp")}
LO_CELL_PAIRS = {"lo_ip": ("if_ip", "if_in"), "lo_in": ("if_ip", "if_in"),
                 "lo_qp": ("if_qp", "if_qn"), "lo_qn": ("if_qp", "if_qn")}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} for every .subckt in text, names lower-cased."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasurementError(f"unreadable instance line: {line}")
            found[current][1].append((keyword, plain[:-1], plain[-1]))
    return found


def mixer_devices(netlist_text, top_ports):
    """(path, model, gate net) of every RF half and LO switch under mixer_core.

    top_ports maps mixer_core's ports to the deck's nets. Paths are ngspice instance paths
    below the deck's top, such as xcore.xmix.xcelli.xrfa.
    """
    cells = subcircuits(netlist_text)
    if "mixer_core" not in cells:
        raise MeasurementError("the netlist holds no mixer_core")
    devices = []

    def walk(name, path, nets):
        ports, instances = cells[name]
        for instance, connections, model in instances:
            local = [nets.get(net, f"{path}.{net}") for net in connections]
            if model in (RF_MODEL, SWITCH_MODEL):
                if len(local) != 4:
                    raise MeasurementError(f"{path}.{instance}: a MOSFET needs four nets")
                devices.append((f"{path}.{instance}", model, local[1]))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(local):
                    raise MeasurementError(f"{path}.{instance}: {model} has {len(inner_ports)} ports")
                walk(model, f"{path}.{instance}", dict(zip(inner_ports, local)))

    ports = cells["mixer_core"][0]
    walk("mixer_core", CORE_INSTANCE, {port: top_ports[port] for port in ports})
    rf = [device for device in devices if device[1] == RF_MODEL and device[2] in IF_PAIRS]
    switches = [device for device in devices if device[1] == SWITCH_MODEL and device[2] in LO_CELL_PAIRS]
    if len(rf) < 8 or len(switches) < 8:
        raise MeasurementError(f"found {len(rf)} RF devices and {len(switches)} LO switches, need 8 of each")
    return rf, switches


def vector(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def peak_margin(t, margin, pair_difference, t0, t1):
    """Worst LO-cycle mean of margin around each peak of pair_difference inside [t0, t1]."""
    inside = (t >= t0) & (t <= t1)
    times = t[inside]
    difference = pair_difference[inside]
    values = margin[inside]
    half_lo = 0.5 / LO_HZ
    # Each IF peak is the largest sample between zero crossings of its own half cycle
    positive = difference > 0
    edges = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    worst = None
    for start, stop in zip(np.concatenate(([0], edges)), np.concatenate((edges, [times.size]))):
        if not positive[start] or stop - start < 3:
            continue
        peak = start + int(np.argmax(difference[start:stop]))
        if times[peak] - half_lo < t0 or times[peak] + half_lo > t1:
            continue
        around = np.abs(times - times[peak]) <= half_lo
        value = float(values[around].mean())
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise MeasurementError("no whole IF peak in the window")
    return worst


def deck_text(devices):
    """The divider deck with the devices' vds and vdsat written out next to the IF pins."""
    with open(DECK) as handle:
        text = handle.read()
    names = ["v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "v(tail_i)", "v(tail_q)"]
    names += [vector(path, model, quantity) for path, model, _ in devices for quantity in ("vds", "vdsat")]
    text, saves = re.subn(r"^\.save .*$", ".save " + " ".join(names), text, flags=re.MULTILINE)
    text, writes = re.subn(r"^wrdata \S+ .*$", "wrdata headroom.txt " + " ".join(names), text,
                           flags=re.MULTILINE)
    if saves != 1 or writes != 1:
        raise MeasurementError("the divider deck needs exactly one .save and one wrdata line")
    text = re.sub(r"^\.include circuit/", f".include {ROOT}/circuit/", text, flags=re.MULTILINE)
    title, body = text.split("\n", 1)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    return f"{title} (mixer headroom)\n{header}{body}", names


def core_ports(deck):
    """mixer_core's port-to-net map, read from the XCORE line of the deck."""
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == CORE_INSTANCE:
            nets = [word.lower() for word in words[1:-1]]
            ports = subcircuits(open(CORE_FILE).read())["mixer_core"][0]
            if len(nets) != len(ports):
                raise MeasurementError("XCORE does not match mixer_core's ports")
            return dict(zip(ports, nets))
    raise MeasurementError("the divider deck has no XCORE line")


def run(folder):
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(DECK) as handle:
        ports = core_ports(handle.read())
    if "mixer_core" not in subcircuits(netlist):
        with open(CORE_FILE) as handle:
            netlist += "\n" + handle.read()
    rf, switches = mixer_devices(netlist, ports)
    text, names = deck_text(rf + switches)
    deck = os.path.join(folder, "headroom.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    spice.execute(folder, "headroom", deck)
    t, waves = read_wrdata(os.path.join(folder, "headroom.txt"), names)
    return figures(t, waves, rf, switches)


def figures(t, waves, rf, switches):
    results = {}
    for label, devices, pairs in (("rf", rf, IF_PAIRS), ("lo", switches, LO_CELL_PAIRS)):
        at_peak = []
        lowest = []
        for path, model, gate in devices:
            # An extracted device may name its drain and source either way round
            margin = np.abs(waves[vector(path, model, "vds")]) - waves[vector(path, model, "vdsat")]
            high, low = pairs[gate]
            difference = waves[f"v({high})"] - waves[f"v({low})"]
            for _, t0 in WINDOWS:
                t1 = t0 + WINDOW_S
                if label == "lo":
                    at_peak.append(min(peak_margin(t, margin, difference, t0, t1),
                                       peak_margin(t, margin, -difference, t0, t1)))
                else:
                    at_peak.append(peak_margin(t, margin, difference, t0, t1))
                inside = (t >= t0) & (t <= t1)
                lowest.append(float(margin[inside].min()))
        results[f"{label}_margin_v"] = min(at_peak)
        results[f"{label}_margin_lowest_v"] = min(lowest)
    for name in ("tail_i", "tail_q"):
        inside = np.zeros(t.size, dtype=bool)
        for _, t0 in WINDOWS:
            inside |= (t >= t0) & (t <= t0 + WINDOW_S)
        results[f"{name}_lowest_v"] = float(waves[f"v({name})"][inside].min())
    results["margin_v"] = min(results["rf_margin_v"], results["lo_margin_v"])
    results["lowest_v"] = min(results["rf_margin_lowest_v"], results["lo_margin_lowest_v"])
    return results


def main():
    try:
        results = run(spice.environment())
    except (MeasurementError, OSError, KeyError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
