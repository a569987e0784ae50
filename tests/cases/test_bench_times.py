"""Bench times from a run folder and process accounting: matching, sums and garbled input."""

import os
import sys
from datetime import datetime
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))

import bench_times  # noqa: E402

START = datetime(2026, 12, 20, 17, 0, 0)


def line(command, user, system, elapsed, start):
    """A dump-acct line: times in ticks of 10 ms, start as the local clock prints it."""
    stamp = start.strftime("%a %b %d %H:%M:%S %Y")
    return (f"{command:<16}|v3|{user:9.2f}|{system:9.2f}|{elapsed:9.2f}|     0|     0| 17208.00|     0.00|"
            f"   22806|   22802|     |       0|__      |{stamp}")


def at(offset):
    return START.timestamp() + offset


def run_folder(path, name, begun, ended):
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{name}.cmd").write_text("cd . && ngspice -b run.sp\n")
    (path / name).write_text("done\n")
    os.utime(path / f"{name}.cmd", (at(begun), at(begun)))
    os.utime(path / name, (at(ended), at(ended)))


def test_processes_known_answer():
    found = bench_times.processes(line("ngspice", 12000, 50, 13000, START) + "\n\n")
    assert found == [("ngspice", pytest.approx(120.5), at(0), pytest.approx(at(130)))]


@pytest.mark.parametrize("text", ["", "ngspice |v3| 1.0 | 2.0\n", line("ngspice", 1, 1, 1, START).replace("Dec", "Foo")])
def test_processes_fail_on_garbled_accounting(text):
    with pytest.raises(SystemExit):
        bench_times.processes(text)


def test_seconds_known_answers():
    assert bench_times.seconds("4.45u") == pytest.approx(4.45e-6)
    assert bench_times.seconds("1.2100e-05") == pytest.approx(1.21e-5)
    assert bench_times.seconds("930n") == pytest.approx(0.93e-6)
    with pytest.raises(SystemExit):
        bench_times.seconds("{stop}")


def test_simulated_us_adds_every_transient(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "run.sp").write_text("title\n.control\ntran 1n 2.8u 0 1n\ntran 10p 0.52u 0 1n\n.endc\n")
    (tmp_path / "a/held.sp").write_text("title\n.control\n  tran 2.5000e-09 1.200000e-06 0 2.5000e-09\ndc v1 0 1 0.1\n.endc\n")
    assert bench_times.simulated_us(tmp_path) == pytest.approx(2.8 + 0.52 + 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_deck_cpus_take_each_run_its_own_process(tmp_path, order):
    first, second = tmp_path / "tt", tmp_path / "ff_hot"
    run_folder(first, "run.log", 10, 200)
    run_folder(second, "run.log", 11, 201)
    # two runs a second apart, each within reach of the other's process, and a process of another tool
    table = [("ngspice", 50.0, at(11), at(201)), ("ngspice", 180.0, at(10), at(200)), ("vvp", 99.0, at(10), at(200))]
    found = bench_times.deck_cpus([first, second][::order], table[::order])
    assert found == {str(first): 180.0, str(second): 50.0}


def test_deck_cpus_fail_without_a_process_for_every_run(tmp_path):
    run_folder(tmp_path / "a", "run.log", 10, 200)
    run_folder(tmp_path / "b", "run.log", 10, 200)
    with pytest.raises(SystemExit):
        bench_times.deck_cpus([tmp_path / "a"], [("ngspice", 1.0, at(10), at(150))])
    with pytest.raises(SystemExit):
        bench_times.deck_cpus([tmp_path / "a", tmp_path / "b"], [("ngspice", 1.0, at(10), at(200))])
    with pytest.raises(SystemExit):
        bench_times.deck_cpus([tmp_path / "missing"], [("ngspice", 1.0, at(10), at(200))])


def test_command_cpu_adds_printed_runs_and_its_own_tools(tmp_path):
    run_folder(tmp_path, "command.log", 10, 300)
    (tmp_path / "command.log").write_text("flow: routing\nngspice: held_1 took 141.6 s of CPU\n"
                                          "ngspice: conversions_1 took 213.1 s of CPU\n")
    os.utime(tmp_path / "command.log", (at(300), at(300)))
    table = [("openroad", 60.0, at(20), at(120)), ("yosys", 5.0, at(12), at(20)),
             ("openroad", 70.0, at(400), at(500)), ("ngspice", 30.0, at(20), at(50))]
    assert bench_times.command_cpu("flow", tmp_path, table) == pytest.approx(141.6 + 213.1 + 65.0)
    assert bench_times.command_cpu("transfer", tmp_path, table) == pytest.approx(141.6 + 213.1)
