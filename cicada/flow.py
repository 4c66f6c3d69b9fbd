"""The flow bench: hop_logic through OpenROAD-flow-scripts on sky130hd, timed at each Liberty corner."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cicada.logic import LogicError, gate_level_sources, run_benches

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "hop_logic.sdc"
CORNER_SCRIPT = FLOW_DIR / "corner_sta.tcl"

DESIGN = "hop_logic"
PLATFORM = "sky130hd"
CORES = 2

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# Report parsers

def parse_slacks(text):
    """(setup, hold) in ns from report_worst_slack's two lines, each printed exactly once."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst {kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack unreadable: {value!r}") from None

        # INF means no path was timed at all
        if number != number or abs(number) > 1e6:
            raise FlowError(f"worst {kind} slack is {value}, so no path was timed")
        found[kind] = number
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no worst {' or '.join(missing)} slack in the timing report")
    return found["max"], found["min"]


def parse_check_setup(text):
    """Lines that check_setup printed between the script's markers. Any of them is an error."""
    begin = text.find("check_setup begin")
    end = text.find("check_setup end")
    if begin < 0 or end < begin:
        raise FlowError("the timing report has no check_setup section")
    body = text[begin + len("check_setup begin"):end]
    complaints = [line.strip() for line in body.splitlines() if line.strip()]
    if complaints:
        raise FlowError("constraints incomplete: " + "; ".join(complaints[:5]))


def parse_drc_report(text):
    """Violations in the detailed router's DRC report. An empty report is a clean route."""
    count = len(DRC_ENTRY.findall(text))
    if text.strip() and count == 0:
        raise FlowError("the DRC report has text but no violation entries")
    return count


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"the route log has no {what} line")
    return int(counts[-1])


def parse_route_log(text):
    """(DRC violations, antenna nets) from the last of each count in the detailed route log."""
    drc = last_count(ROUTE_VIOLATIONS, text, "DRT-0199 violation count")
    antennas = last_count(ANTENNA_NETS, text, "ANT-0002 antenna count")
    return drc, antennas


# Flow

def require_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")


def flow_environment():
    environment = dict(os.environ)

    # yosys-abc hangs with a long TMPDIR or a dumb terminal
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def make_command(work, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variable(work, name):
    """A variable as the flow sees it, by its print- target."""
    result = subprocess.run(make_command(work, f"print-{name}"), capture_output=True, text=True,
                            env=flow_environment())
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow could not give {name}")
    return lines[0][len(prefix):].split()


def corner_libraries(work):
    """{corner: [Liberty files]} from the flow's CORNERS, so the STA times what the flow repaired."""
    corners = flow_variable(work, "CORNERS")
    if not corners:
        raise FlowError("the flow config sets no CORNERS")
    libraries = {}
    for corner in corners:
        files = flow_variable(work, f"{corner.upper()}_LIB_FILES")
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"{corner}: {path}: no such Liberty file")
        if not files:
            raise FlowError(f"{corner}: no Liberty files")
        libraries[corner] = files
    return libraries


def run_flow(work, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(make_command(work), stdout=stream, stderr=subprocess.STDOUT,
                                env=flow_environment())
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode} ({log})")
    return cpu, wall


def time_corner(corner, libraries, results, folder):
    """Worst (setup, hold) slack at one corner, from its own openroad session."""
    if len(libraries) != 1:
        raise FlowError(f"{corner}: the corner script reads one Liberty file, got {len(libraries)}")
    environment = flow_environment()
    environment.update(HOP_LIBERTY=libraries[0], HOP_DB=str(results / "6_final.odb"),
                       HOP_SPEF=str(results / "6_final.spef"), HOP_SDC=str(SDC))
    for name in ("HOP_DB", "HOP_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]}: no such file")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(CORNER_SCRIPT)], capture_output=True, text=True, env=environment)
    report = folder / f"sta_{corner}.log"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{corner}: openroad exited with {result.returncode} ({report})")
    parse_check_setup(result.stdout)
    return parse_slacks(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    try:
        require_tools()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        libraries = corner_libraries(work)

        cpu, wall = run_flow(work, folder / "flow.log")
        base = Path(PLATFORM) / DESIGN / "base"
        results = work / "results" / base
        reports = work / "reports" / base
        logs = work / "logs" / base

        # timing, one corner per session
        slacks = {corner: time_corner(corner, files, results, folder) for corner, files in libraries.items()}

        # routing
        drc = parse_drc_report(read_text(reports / "5_route_drc.rpt"))
        logged_drc, antennas = parse_route_log(read_text(logs / "5_2_route.log"))
        read_text(reports / "drt_antennas.log")
        if drc != logged_drc:
            raise FlowError(f"the DRC report lists {drc} violations and the route log {logged_drc}")

        # gate level
        sources, defines = gate_level_sources(results / "6_final.v")
        gate = run_benches(sources, folder / "gate", defines)
    except (FlowError, LogicError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"gate_checks = {gate['checks']}")
    print(f"gate_failures = {gate['failures']}")
    print(f"gate_reset_unknowns = {gate['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
