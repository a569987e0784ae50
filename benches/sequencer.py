"""GILFI logic bench: the checked conversions and the reset test, cocotb on Icarus."""

import json
import os
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sequencer_checks as checks  # noqa: E402

SOURCES = [ROOT / "rtl/gilfi_timing.sv", ROOT / "rtl/gilfi_column.sv", ROOT / "benches/sequencer_top.sv"]
RUNS = (
    ("checked_conversions", "failures"),
    ("reset_from_unknown", "unknown_outputs"),
)


def fail(message):
    print(f"sequencer: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("no iverilog or vvp on PATH")
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        fail(f"no cocotb runner: {error}")

    # Read the output ports of both blocks for the reset test
    try:
        ports = {
            "timing": checks.output_ports((ROOT / "rtl/gilfi_timing.sv").read_text(), "gilfi_timing"),
            "column": checks.output_ports((ROOT / "rtl/gilfi_column.sv").read_text(), "gilfi_column"),
        }
    except (OSError, ValueError) as error:
        fail(f"cannot read the logic's ports: {error}")
    width = sum(bits for names in ports.values() for _, bits in names)
    print(f"sequencer: {width} output bits in gilfi_timing and gilfi_column", flush=True)

    # Build once in Icarus
    runner = get_runner("icarus")
    build = folder / "sim_build"
    print(f"sequencer: building sequencer_top in {build}", flush=True)
    try:
        runner.build(sources=SOURCES, hdl_toplevel="sequencer_top", build_dir=build,
                     timescale=("1ns", "1ps"), always=True)
    except Exception as error:  # the runner raises on a failed iverilog, in its own types
        fail(f"Icarus build failed: {error}")

    # Run each case in its own simulation, so the reset test starts from unknown state
    counts = {}
    for case, figure in RUNS:
        result = folder / f"{case}.json"
        result.unlink(missing_ok=True)
        print(f"sequencer: running {case}", flush=True)
        try:
            xml = runner.test(test_module="sequencer_cases", hdl_toplevel="sequencer_top", testcase=case,
                              build_dir=build, test_dir=folder, results_xml=str(folder / f"{case}.xml"), seed=1,
                              extra_env={"SEQUENCER_RESULT": str(result),
                                         "SEQUENCER_PORTS": json.dumps(ports),
                                         "COCOTB_LOG_LEVEL": "INFO"})
            total, failed = get_results(xml)
        except (Exception, SystemExit) as error:
            fail(f"{case} did not run: {error!r}")
        if total != 1 or failed:
            fail(f"{case}: {failed} of {total} cocotb tests failed, see {folder}")
        try:
            counts[figure] = checks.read_counts(result, [figure])[figure]
        except ValueError as error:
            fail(str(error))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sequencer: {used.ru_utime + used.ru_stime:.1f} s of CPU in Icarus and cocotb", flush=True)
    for _, figure in RUNS:
        print(f"{figure} = {counts[figure]}", flush=True)


if __name__ == "__main__":
    main()
