"""GILFI logic flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
BLOCKS = {"gilfi_timing": "timing", "gilfi_column": "column"}
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Power conditions: clk at 400 MHz (its SDC period), the strobe at 6 a 930 ns slot, and every data
# input at one transition a strobe (column) or two a slot (timing generator, one start pulse)
SLOT_NS = 930.0
STROBES = 6
STROBE_PERIOD_NS = SLOT_NS / STROBES
INPUT_DENSITY = {"gilfi_timing": 2 / SLOT_NS, "gilfi_column": STROBES / SLOT_NS}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Take each named figure from exactly one `name = number` line."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} lines where one was expected")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{name}: '{found[0]}' is not a number")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name}: {value} is not a finite figure, so nothing was timed")
        figures[name] = value
    return figures


def matching_lines(text, start, pattern, what):
    """Every line that begins with start, each of which must match pattern in full."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(start)]
    found = []
    for line in lines:
        match = re.fullmatch(pattern, line)
        if match is None:
            raise FlowError(f"unreadable {what} line: '{line}'")
        found.append(match)
    if not found:
        raise FlowError(f"no {what} line")
    return found


def design_area(text):
    """Cell area from the last report_design_area of the final report."""
    found = matching_lines(text, "Design area", rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.",
                           "design area")
    area = float(found[-1].group(1))
    if area <= 0:
        raise FlowError(f"design area {area} um^2")
    return area


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = matching_lines(text, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                            "violation count")
    last = text.rfind(counts[-1].group(0))
    if text.find("[INFO DRT-0198] Complete detail routing.", last) < 0:
        raise FlowError("detailed routing did not complete after its last violation count")
    return int(counts[-1].group(1))


def unannotated(text):
    """Drivers that the SPEF left without parasitics, from report_parasitic_annotation."""
    whole = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.MULTILINE)
    if len(whole) != 1 or len(partial) != 1:
        raise FlowError("no single parasitic annotation report")
    return int(whole[0]) + int(partial[0])


def power(text):
    """Total and leakage power in watts from OpenSTA's report_power in JSON."""
    try:
        total = json.loads(text)["Total"]
        values = float(total["total"]), float(total["leakage"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable power report: {error}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values) or values[1] > values[0]:
        raise FlowError(f"power report gives total {values[0]} W and leakage {values[1]} W")
    return values


def judge_timing(text, where):
    """Slack figures of one block at one corner, once every net is annotated and check_setup is clean."""
    if unannotated(text):
        raise FlowError(f"{where}: nets without parasitics")
    figures = read_figures(text, ("check_setup_clean", "setup_slack_ns", "hold_slack_ns", "electrical_violations"))
    if figures["check_setup_clean"] != 1:
        raise FlowError(f"{where}: check_setup found unclocked registers or unconstrained endpoints")
    return figures


def worst(figures, name):
    """The least value of a figure over every block and corner."""
    values = [run[name] for run in figures]
    if not values:
        raise FlowError(f"no {name} to take the worst of")
    return min(values)


def run(command, log, env, cwd=BUILD):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def check_tools():
    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME '{flow_home}'")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    for name in LIBERTY.values():
        if not (library / name).is_file():
            raise FlowError(f"no Liberty {library / name}")
    return Path(flow_home), library


def build_block(block, flow_home, env):
    print(f"flow: running the ORFS flow on {block}", flush=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / (block + '.mk')}",
               f"WORK_HOME={BUILD}", "finish"]
    run(command, BUILD / f"{block}.make.log", env)

    results = BUILD / "results" / PLATFORM / block / "base"
    logs = BUILD / "logs" / PLATFORM / block / "base"
    for path in (results / "6_final.v", results / "6_final.spef", logs / "6_report.log", logs / "5_2_route.log"):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")
    return {
        "netlist": results / "6_final.v",
        "spef": results / "6_final.spef",
        "area": design_area((logs / "6_report.log").read_text(errors="replace")),
        "violations": route_violations((logs / "5_2_route.log").read_text(errors="replace")),
    }


def time_block(block, built, library, env):
    runs = []
    for corner in ("slow", "fast"):
        print(f"flow: timing {block} at the {corner} corner", flush=True)
        env_sta = dict(env, FLOW_LIBERTY=str(library / LIBERTY[corner]), FLOW_NETLIST=str(built["netlist"]),
                       FLOW_DESIGN=block, FLOW_SDC=str(FLOW / f"{block}.sdc"), FLOW_SPEF=str(built["spef"]))
        log = BUILD / f"{block}.{corner}.sta.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")], log, env_sta)
        figures = judge_timing(text, f"{block} at {corner}, see {log}")
        figures["corner"] = corner
        runs.append(figures)
    return runs


def power_block(block, built, library, env):
    print(f"flow: power of {block} at the typical corner", flush=True)
    report = BUILD / f"{block}.power.json"
    report.unlink(missing_ok=True)
    env_power = dict(env, FLOW_LIBERTY=str(library / LIBERTY["typical"]), FLOW_NETLIST=str(built["netlist"]),
                     FLOW_DESIGN=block, FLOW_SDC=str(FLOW / f"{block}.sdc"), FLOW_SPEF=str(built["spef"]),
                     FLOW_INPUT_DENSITY=f"{INPUT_DENSITY[block]:.6g}", FLOW_POWER_REPORT=str(report))
    if block == "gilfi_column":
        env_power["FLOW_STROBE_PERIOD"] = f"{STROBE_PERIOD_NS:.6g}"
    log = BUILD / f"{block}.power.log"
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")], log, env_power)
    if unannotated(text):
        raise FlowError(f"{block}: nets without parasitics in the power run, see {log}")
    if not report.is_file():
        raise FlowError(f"{block}: OpenSTA wrote no {report}")
    return power(report.read_text(errors="replace"))


def main():
    start_wall = time.monotonic()
    start_cpu = os.times()
    flow_home, library = check_tools()

    # Start from an empty build folder, since ORFS would reuse any stage it finds there
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(BUILD), NUM_CORES="1")

    figures = {}
    timing_runs = []
    violations = 0
    for block, short in BLOCKS.items():
        built = build_block(block, flow_home, env)
        runs = time_block(block, built, library, env)
        total, leakage = power_block(block, built, library, env)
        violations += built["violations"]
        timing_runs += runs
        for corner_run in runs:
            corner = corner_run["corner"]
            figures[f"{short}_setup_slack_{corner}_ns"] = corner_run["setup_slack_ns"]
            figures[f"{short}_hold_slack_{corner}_ns"] = corner_run["hold_slack_ns"]
        figures[f"{short}_route_violations"] = built["violations"]
        figures[f"{short}_area_um2"] = built["area"]
        figures[f"{short}_power_uw"] = total * 1e6
        figures[f"{short}_leakage_nw"] = leakage * 1e9

    figures["setup_slack_ns"] = worst(timing_runs, "setup_slack_ns")
    figures["hold_slack_ns"] = worst(timing_runs, "hold_slack_ns")
    figures["route_violations"] = violations
    figures["electrical_violations"] = sum(corner_run["electrical_violations"] for corner_run in timing_runs)

    end_cpu = os.times()
    figures["flow_wall_s"] = time.monotonic() - start_wall
    figures["flow_cpu_s"] = (end_cpu.children_user - start_cpu.children_user
                             + end_cpu.children_system - start_cpu.children_system)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
