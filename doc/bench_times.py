"""GILFI bench times

Reads a sign-off run folder and the machine's process accounting over that run (the text that
`dump-acct` prints), and writes the README's table of bench times: each bench's runs, simulated
microseconds, CPU time, and its longest run's wall time against its minutes.
Run with: python3 doc/bench_times.py RUN_FOLDER ACCOUNTING_TEXT [CONFIG]
"""

import re
import sys
import tomllib
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_MINUTES = 30
TICKS = 100.0

# A deck's own ngspice process starts in the second its command line is written and ends in the
# second its log is last written
SLACK = 2.0

# Tools that each command bench runs besides ngspice, whose runs print no CPU time of their own
# (process accounting names a wrapped tool by its binary, such as openroad.bin)
TOOLS = {"sequencer": ("iverilog", "ivl", "vvp"),
         "flow": ("yosys", "yosys-abc", "openroad", "openroad.bin", "sta", "sta.bin", "klayout", "klayout.bin")}
TOOK = re.compile(r"^ngspice: \S+ took ([\d.]+) s of CPU$", re.M)
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M | re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def processes(text):
    """[(command, cpu s, start s, end s)] of a dump-acct listing; a garbled line fails."""
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split("|")]
        try:
            if len(fields) < 15:
                raise ValueError(f"{len(fields)} fields")
            start = datetime.strptime(fields[14], "%a %b %d %H:%M:%S %Y").timestamp()
            cpu = (float(fields[2]) + float(fields[3])) / TICKS
            found.append((fields[0], cpu, start, start + float(fields[4]) / TICKS))
        except ValueError as problem:
            raise SystemExit(f"bench_times: garbled accounting line ({problem}): {line}") from None
    if not found:
        raise SystemExit("bench_times: the accounting holds no process")
    return found


def seconds(text):
    """A SPICE time such as 4.45u or 1.2e-05 in seconds."""
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise SystemExit(f"bench_times: unreadable time {text}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def simulated_us(folder):
    """Microseconds of transient analysis in every deck of a run folder and below it."""
    return sum(seconds(stop) for deck in Path(folder).rglob("*.sp") for stop in TRAN.findall(deck.read_text())) * 1e6


def stamps(folder, log):
    """When a run's command line and its log were last written, in seconds."""
    try:
        return (Path(folder) / f"{log}.cmd").stat().st_mtime, (Path(folder) / log).stat().st_mtime
    except OSError as problem:
        raise SystemExit(f"bench_times: {problem}") from None


def deck_cpus(folders, table):
    """{folder: CPU seconds} of the ngspice processes that ran the decks in folders, each matched by
    its start and end. Pairs are taken closest first, so that runs started a second apart with
    similar lengths do not take each other's process."""
    pairs = []
    for folder in folders:
        start, end = stamps(folder, "run.log")
        for index, (command, _, begun, ended) in enumerate(table):
            if command == "ngspice" and abs(begun - start) <= SLACK and abs(ended - end) <= SLACK:
                pairs.append((abs(begun - start) + abs(ended - end), str(folder), index))
    found, taken = {}, set()
    for _, folder, index in sorted(pairs):
        if folder not in found and index not in taken:
            found[folder] = table[index][1]
            taken.add(index)
    missing = [str(folder) for folder in folders if str(folder) not in found]
    if missing:
        raise SystemExit(f"bench_times: no ngspice process ran {missing[0]}")
    return found


def command_cpu(bench, folder, table):
    """CPU seconds of one command run: its simulations as it printed them, and its other tools."""
    start, end = stamps(folder, "command.log")
    log = (Path(folder) / "command.log").read_text()
    cpu = sum(float(value) for value in TOOK.findall(log))
    tools = TOOLS.get(bench, ())
    cpu += sum(used for command, used, begun, ended in table
               if command in tools and begun >= start - SLACK and ended <= end + SLACK)
    return cpu


def benches(config):
    """[(name, minutes, is a deck)] in the configuration's order."""
    data = tomllib.loads((ROOT / config).read_text())
    return [(bench["name"], bench.get("minutes", DEFAULT_MINUTES), "deck" in bench) for bench in data["bench"]]


def rows(run, text, config="signoff/gilfi.toml"):
    """(bench, runs, simulated us a run, CPU s, longest wall s, minutes) of each bench of the run, then
    of each planted fault's rerun, named "fault NAME (BENCH)"."""
    table, runs = processes(text), []
    for name, minutes, deck in benches(config):
        folders = sorted(path for path in (Path(run) / "spec" / name).glob("*") if path.is_dir())
        if not folders:
            raise SystemExit(f"bench_times: no runs of {name} in {run}")
        runs.append((name, name, minutes, deck, folders))
    kinds = {name: (minutes, deck) for name, minutes, deck in benches(config)}
    for fault in sorted(path for path in (Path(run) / "faults").glob("*") if path.is_dir()):
        for bench in sorted(path for path in (fault / "run/spec").glob("*") if path.is_dir()):
            if bench.name not in kinds:
                raise SystemExit(f"bench_times: fault {fault.name} ran an unknown bench {bench.name}")
            folders = sorted(path for path in bench.glob("*") if path.is_dir())
            runs.append((f"fault {fault.name} ({bench.name})", bench.name, *kinds[bench.name], folders))
    decks = deck_cpus([folder for _, _, _, deck, folders in runs if deck for folder in folders], table)
    found = []
    for label, name, minutes, deck, folders in runs:
        cpu, wall, simulated = 0.0, 0.0, []
        for folder in folders:
            start, end = stamps(folder, "run.log" if deck else "command.log")
            wall = max(wall, end - start)
            cpu += decks[str(folder)] if deck else command_cpu(name, folder, table)
            simulated.append(simulated_us(folder))
        found.append((label, len(folders), max(simulated), cpu, wall, minutes))
    return found


def markdown(found):
    lines = ["| bench | runs | simulated us a run | CPU (min) | longest run (min) | minutes |",
             "|---|---|---|---|---|---|"]
    for name, count, simulated, cpu, wall, minutes in found:
        label = f"`{name}`" if " " not in name else name
        lines.append(f"| {label} | {count} | {simulated:.1f} | {cpu / 60:.1f} | {wall / 60:.1f} | {minutes} |")
    total = sum(row[3] for row in found)
    lines.append(f"| all | {sum(row[1] for row in found)} | | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python3 doc/bench_times.py RUN_FOLDER ACCOUNTING_TEXT [CONFIG]")
    print(markdown(rows(sys.argv[1], Path(sys.argv[2]).read_text(), *sys.argv[3:])))


if __name__ == "__main__":
    main()
