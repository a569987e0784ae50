"""Whole-stage conversion runs for the command benches."""

import os
import re
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOW_NOISE_SLOT, FAST_SLOT = 0.93e-6, 0.465e-6
LINE = re.compile(r"^conversion (\d+) before (\S+) column (\S+) code (\S+) residue (\S+)$", re.M)


def signoff_paths():
    """Work folder, corner header and cell netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def integrator_source(netlist):
    """Where the integrator in the netlist came from: the extracted layout or the schematic."""
    text = Path(netlist).read_text()
    match = re.search(r"^\*[^\n]*\n\.subckt integrator ", text, re.M | re.I)
    return "extracted layout" if match and "extracted" in match[0].lower() else "schematic"


# ngspice processes still running, so that a failed run can stop the runs beside it
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()


class Stopped(SystemExit):
    """A run stopped, or never started, because a run beside it failed."""


def run_ngspice(deck, folder, name):
    """Run one deck in folder (made if missing) and print the CPU time it took; any ngspice error
    ends the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log_file:
        with RUNNING_LOCK:
            if STOPPING.is_set():
                raise Stopped(f"{name} not run: a run beside it failed")
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log_file,
                                       stderr=subprocess.STDOUT, text=True)
            RUNNING.add(process)
        # Reap the run here, so that its own CPU time is known even while other runs go on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with RUNNING_LOCK:
            RUNNING.discard(process)
    print(f"ngspice: {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    log = (folder / f"{name}.log").read_text()
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|failed!$", line)]
    if process.returncode != 0 and STOPPING.is_set():
        raise Stopped(f"ngspice stopped on {path}: a run beside it failed")
    if process.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed on {path}: {errors[:3] or process.returncode}")
    return log


def run_concurrently(jobs, workers=None):
    """Run independent jobs, each (name, function, arguments), on workers threads (every job side
    by side if None, in the order given if 1); return {name: result}.

    Each job's simulations run in a folder of their own, one ngspice process at a time, so the jobs
    share nothing but the corner's header and netlist. The first job that fails stops every
    simulation still running and ends the bench with its own error, not with those of the runs it
    stopped.
    """
    names = [name for name, _, _ in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"jobs need distinct names, not {names}")
    if workers is not None and workers < 1:
        raise ValueError(f"jobs need at least one worker, not {workers}")
    with ThreadPoolExecutor(max_workers=workers or max(1, len(jobs))) as pool:
        futures = {pool.submit(function, *arguments): name for name, function, arguments in jobs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        if any(future.exception() is not None for future in done):
            with RUNNING_LOCK:
                STOPPING.set()
                for process in RUNNING:
                    process.terminate()
            # The others end at once: their simulations are stopped and no new one starts
            wait(futures)
            failures = [future.exception() for future in futures if future.exception() is not None]
            raise next((error for error in failures if not isinstance(error, Stopped)), failures[0])
        return {name: future.result() for future, name in futures.items()}


def floating_diffusion(folder, header, targets, name="calibration"):
    """Gate levels of the bench pixel that put the column at each target, from a DC sweep at this corner."""
    deck = "\n".join([
        "GILFI pixel calibration",
        f".include {header}",
        "vdda vdda 0 {vdd}",
        "vfd fd 0 2.5",
        f".include {ROOT}/benches/pixel.spice",
        ".control",
        "dc vfd 1.5 3.8 0.0005",
        f"wrdata {name}.txt v(col)",
        ".endc",
        ".end",
    ])
    run_ngspice(deck, folder, name)
    table = np.loadtxt(folder / f"{name}.txt")
    gate, column = table[:, 0], table[:, 1]
    targets = np.asarray(targets, dtype=float)
    if np.any(np.diff(column) <= 0) or targets.min() < column[0] or targets.max() > column[-1]:
        raise SystemExit(f"the bench pixel cannot reach columns {targets.min():.3f} to {targets.max():.3f} V")
    return np.interp(targets, column, gate)


def pulses(times, width=5e-9):
    """PWL points of one start pulse at each time."""
    points = ["0 0"]
    for time in times:
        points.append(f"{time:.9e} 0 {time + 0.1e-9:.9e} {{vddd}} {time + width:.9e} {{vddd}} {time + width + 0.1e-9:.9e} 0")
    return " ".join(points)


def convert(folder, header, netlist, columns, modes, lead=0.6e-6, settle=0.2e-6, name="conversions"):
    """Convert column levels (V) one after another, each in its mode (6 or 1); return the measured table.

    The first start comes after the timing generator's wake count of 0.5 us from reset. Every later
    start follows the slot before it by 20 ns, and the pixel moves to its next level during the
    previous transfer, 200 ns before the start.
    """
    gates = floating_diffusion(folder, header, columns, f"{name}_calibration")
    starts, time = [], lead
    for samples in modes:
        starts.append(time)
        time += (LOW_NOISE_SLOT if samples == 6 else FAST_SLOT) + 20e-9
    stop = time + 20e-9

    fd = [f"0 {gates[0]:.5f}"]
    for start, gate, before in zip(starts[1:], gates[1:], gates[:-1]):
        fd.append(f"{start - settle:.9e} {before:.5f} {start - settle + 20e-9:.9e} {gate:.5f}")
    mode = ["0 {vddd}" if modes[0] == 6 else "0 0"]
    for start, samples, previous in zip(starts[1:], modes[1:], modes[:-1]):
        if samples != previous:
            level_before, level_after = ("{vddd}", "0") if previous == 6 else ("0", "{vddd}")
            mode.append(f"{start - 50e-9:.9e} {level_before} {start - 49.9e-9:.9e} {level_after}")

    rig = (ROOT / "benches/rig.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / f"{name}_rig.spice").write_text(rig.replace(".include pixel.spice", f".include {ROOT}/benches/pixel.spice")
                                         .replace(".include ../spice/", f".include {ROOT}/spice/"))
    count = len(modes)
    deck = "\n".join([
        f"GILFI conversions: {count}",
        f".include {header}",
        f".include {netlist}",
        f".include {name}_rig.spice",
        "vfd fd 0 pwl(" + " ".join(fd) + ")",
        "vmode mode_a 0 pwl(" + " ".join(mode) + ")",
        "vsleep sleep_a 0 0",
        "vstart start_a 0 pwl(" + pulses(starts) + ")",
        ".save v(col) v(vns) v(fin) v(xfer) v(dout0) v(dout1) v(dout2)",
        ".control",
        f"tran 1n {stop:.4e} 0 0.5n",
        "let k = 1",
        f"while k le {count}",
        "  meas tran tinit when v(fin)=0.6 rise=$&k",
        "  meas tran before find v(col) at=$&tinit",
        "  meas tran tfin when v(fin)=0.6 fall=$&k",
        "  meas tran txfer when v(xfer)=0.6 fall=$&k",
        "  meas tran colv find v(col) at=$&tfin",
        "  meas tran resv find v(vns) at=$&txfer",
        "  meas tran b0 find v(dout0) at=$&txfer",
        "  meas tran b1 find v(dout1) at=$&txfer",
        "  meas tran b2 find v(dout2) at=$&txfer",
        "  let code = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6)",
        "  echo conversion $&k before $&before column $&colv code $&code residue $&resv",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ])
    log = run_ngspice(deck, folder, name)
    return read_conversions(log, count)


def read_conversions(log, count):
    """(column before INIT, column at the end of INIT, code, residue) of each conversion, in order;
    anything missing or garbled ends the bench."""
    rows = {}
    for match in LINE.finditer(log):
        try:
            rows[int(match[1])] = (float(match[2]), float(match[3]), int(float(match[4])), float(match[5]))
        except ValueError:
            raise SystemExit(f"garbled conversion line: {match[0]}") from None
    if sorted(rows) != list(range(1, count + 1)):
        raise SystemExit(f"the run reported conversions {sorted(rows)}, not 1 to {count}")
    return [rows[k] for k in range(1, count + 1)]
