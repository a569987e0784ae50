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
TOOLS = {"sequencer": ("iverilog", "ivl", "vvp"), "flow": ("yosys", "yosys-abc", "openroad", "sta", "klayout")}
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


def deck_cpu(folder, table, taken):
    """CPU seconds of the ngspice process that ran one deck, matched by its start and end."""
    start, end = stamps(folder, "run.log")
    best, miss = None, None
    for index, (command, cpu, begun, ended) in enumerate(table):
        if command != "ngspice" or index in taken:
            continue
        error = abs(begun - start) + abs(ended - end)
        if abs(begun - start) <= SLACK and abs(ended - end) <= SLACK and (miss is None or error < miss):
            best, miss = index, error
    if best is None:
        raise SystemExit(f"bench_times: no ngspice process ran {folder}")
    taken.add(best)
    return table[best][1]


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
    """(bench, runs, simulated us a run, CPU s, longest wall s, minutes) of each bench of the run."""
    table, taken, found = processes(text), set(), []
    for name, minutes, deck in benches(config):
        folders = sorted(path for path in (Path(run) / "spec" / name).glob("*") if path.is_dir())
        if not folders:
            raise SystemExit(f"bench_times: no runs of {name} in {run}")
        cpu, wall, simulated = 0.0, 0.0, []
        for folder in folders:
            start, end = stamps(folder, "run.log" if deck else "command.log")
            wall = max(wall, end - start)
            cpu += deck_cpu(folder, table, taken) if deck else command_cpu(name, folder, table)
            simulated.append(simulated_us(folder))
        found.append((name, len(folders), max(simulated), cpu, wall, minutes))
    return found


def markdown(found):
    lines = ["| bench | runs | simulated us a run | CPU (min) | longest run (min) | minutes |",
             "|---|---|---|---|---|---|"]
    for name, count, simulated, cpu, wall, minutes in found:
        lines.append(f"| `{name}` | {count} | {simulated:.1f} | {cpu / 60:.1f} | {wall / 60:.1f} | {minutes} |")
    total = sum(row[3] for row in found)
    lines.append(f"| all | {sum(row[1] for row in found)} | | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python3 doc/bench_times.py RUN_FOLDER ACCOUNTING_TEXT [CONFIG]")
    print(markdown(rows(sys.argv[1], Path(sys.argv[2]).read_text(), *sys.argv[3:])))


if __name__ == "__main__":
    main()
