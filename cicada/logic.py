"""The logic bench: Verilator lint of hop_logic, then its testbench and reset test in Icarus.

run_benches() takes any list of sources, so a gate-level netlist can be run through the same
two benches with the kit's cell models (gate_level_sources).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "hop_logic"
RTL = [ROOT / "rtl" / "hop_logic.sv", ROOT / "rtl" / "hop_line_register.sv"]
BENCH = ROOT / "benches" / "hop_logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "hop_logic_reset_tb.sv"

BENCH_FIGURES = ("checks", "failures")
RESET_FIGURES = ("reset_samples", "reset_unknowns")

CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

WARNING = re.compile(r"^%Warning\b", re.MULTILINE)
ERROR = re.compile(r"^%Error\b", re.MULTILINE)


class LogicError(Exception):
    pass


def gate_level_sources(netlist):
    """Sources and defines that run a sky130_fd_sc_hd netlist on the kit's own cell models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models can't be found")
    models = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [Path(netlist), models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source}: no such file")
    return sources, CELL_DEFINES


def run_tool(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not installed")
    result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / log_name
    log.write_text(" ".join(str(word) for word in command) + "\n" + result.stdout + result.stderr)
    return result


def count_lint_warnings(text):
    """Warnings in Verilator's output. Any error line is a failed lint, never a count."""
    error = ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0]
        raise LogicError(f"verilator: {line}")
    return len(WARNING.findall(text))


def lint(sources, folder, top=TOP):
    # -Wno-fatal keeps warnings from stopping the run, so they are counted and the exit code means errors
    sources = [Path(source).resolve() for source in sources]
    result = run_tool(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", top, *sources],
                      folder, "lint.log")
    warnings = count_lint_warnings(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"verilator exited with {result.returncode} (lint.log)")
    return warnings


def read_figures(text, names):
    """{name: count} from exactly one line 'name = N' for each name.

    A line that starts with a name but isn't that form is an error, as is a missing or repeated one.
    """
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        for name in names:
            if not re.match(rf"{re.escape(name)}\b", stripped):
                continue
            match = re.fullmatch(rf"{re.escape(name)} = (\d+)", stripped)
            if match is None:
                raise LogicError(f"unreadable line: {line!r}")
            if name in values:
                raise LogicError(f"{name} printed twice")
            values[name] = int(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return values


def simulate(bench, sources, folder, names, defines=()):
    """Compile bench with sources in Icarus, run it, and read the named figures from its output."""
    bench = Path(bench).resolve()
    sources = [Path(source).resolve() for source in sources]
    top = bench.stem
    image = Path(folder).resolve() / f"{top}.vvp"

    # The bench goes first because its timescale then carries over to sources that have none
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines]
    command += [bench, *sources]
    compiled = run_tool(command, folder, f"{top}.compile.log")
    if compiled.returncode != 0:
        raise LogicError(f"iverilog could not compile {bench.name} ({top}.compile.log)")

    ran = run_tool(["vvp", "-n", image], folder, f"{top}.log")
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode} on {bench.name} ({top}.log)")
    return read_figures(ran.stdout, names)


def run_benches(sources, folder, defines=()):
    """Both benches on sources, in folder. Returns checks, failures, reset_samples, reset_unknowns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = simulate(BENCH, sources, folder, BENCH_FIGURES, defines)
    figures.update(simulate(RESET_BENCH, sources, folder, RESET_FIGURES, defines))
    if figures["checks"] == 0 or figures["reset_samples"] == 0:
        raise LogicError("a bench ran without checking anything")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: run by signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        warnings = lint(RTL, folder)
        figures = run_benches(RTL, folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Lint warnings count as failures of the bench
    print(f"lint_warnings = {warnings}")
    print(f"checks = {figures['checks']}")
    print(f"bench_failures = {figures['failures']}")
    print(f"failures = {figures['failures'] + warnings}")
    print(f"reset_samples = {figures['reset_samples']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
