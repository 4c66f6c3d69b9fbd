"""Writing and running the decks of the command benches under signoff's corner and netlist."""

import os
import re
import subprocess

from cicada.waves import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NEEDED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")

# A failed operating point quietly becomes a transient one, so any of these fails the run
FAILED = re.compile(r"^Error|no convergence|Timestep too small|stepping failed|simulation\(s\) aborted|"
                    r"Unable to open|Undefined parameter|Too (few|many) parameters",
                    re.MULTILINE | re.IGNORECASE)


def environment():
    """The run folder, after checking that signoff has set up the run.

    signoff's start-up file (found through SPICE_USERINIT_DIR) selects the kit's compatibility
    mode. A .spiceinit in the run folder would replace it, so none is written here.
    """
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"run by signoff, which sets {', '.join(NEEDED)}; missing {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    if os.path.exists(os.path.join(folder, ".spiceinit")):
        raise MeasurementError(f"{folder} holds a .spiceinit, which would replace signoff's start-up file")
    return folder


def write_deck(folder, name, text, title_note=""):
    """The deck text with signoff's header and netlist after its title line; returns its path."""
    text = re.sub(r"^\.include circuit/", f".include {ROOT}/circuit/", text, flags=re.MULTILINE)
    title, body = text.split("\n", 1)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}{title_note}\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body)
    return path


def run(folder, name, text, title_note=""):
    """Write and run one deck in folder; returns the log text. Any failed step raises."""
    return execute(folder, name, write_deck(folder, name, text, title_note))


def execute(folder, name, deck):
    """Run a written deck in folder; returns the log text. Any failed step raises."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    if status != 0 or FAILED.search(output):
        raise MeasurementError(f"ngspice failed on {name}; see {log}")
    if "No compatibility mode selected" in output:
        raise MeasurementError(f"{name} ran without the kit's compatibility mode; see {log}")
    return output


def replace_line(text, pattern, line, what):
    """text with the one line matching pattern replaced by line; what names it in the error."""
    text, count = re.subn(pattern, lambda _: line, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{what} has no single line matching {pattern}")
    return text


def set_sources(text, lines, what):
    """text with each source line of lines put in place of the line of the same name."""
    for line in lines:
        text = replace_line(text, rf"^{line.split()[0]} .*$", line, what)
    return text


def set_tran(text, step, stop_s, what):
    """text with its one tran line set to step and a stop time of stop_s."""
    return replace_line(text, r"^tran \S+ \S+ 0 \S+$", f"tran {step} {stop_s * 1e9:.4f}n 0 {step}", what)


def deck_text(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()
