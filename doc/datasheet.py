"""GILFI datasheet writer

Fills doc/datasheet.in.md with the results of a sign-off run: the rows from each configuration's
spec/values.csv, their limits from the configurations, and where each figure came from.
Run with: python3 doc/datasheet.py RUN_FOLDER INTEGRATOR_RUN_FOLDER
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc/datasheet.in.md"
OUTPUT = ROOT / "doc/datasheet.md"
COLUMNS = 7680

# Level shifters in the stage: nine switch lines, pd and pd_preamp
SHIFTERS = 11

# What each bench simulates: its figures come from the extracted integrator, the schematic cells
# alone, the model against the extracted stage, or the logic
SOURCES = {
    "stage": "extracted", "transfer": "extracted", "noise": "extracted, .noise estimate", "range": "extracted",
    "wake": "extracted", "sleep": "extracted", "power": "extracted", "loop": "extracted",
    "startup": "schematic", "comparator": "schematic", "ratio": "extracted",
    "sequencer": "logic, Icarus", "flow": "logic, routed", "integrator": "drawn layout",
}
EXTRACTED = "integrator, extracted by Magic"

# Rows of the error model inside the transfer bench: the model against the extracted stage, and the
# model alone over its ramp
ROW_SOURCES = {"model_low_noise": "model against extracted", "model_fast": "model against extracted",
               "model_ramp_low_noise": "model", "model_ramp_fast": "model", "model_residue_low": "model",
               "model_residue_high": "model"}


def load_rows(config):
    """{row: (limit text, about, figure, min, max)} of a configuration and the files it includes,
    the included rows first."""
    files, path = [], ROOT / config
    while path:
        data = tomllib.loads(path.read_text())
        files.insert(0, data)
        path = ROOT / data["include"] if "include" in data else None
    rows = {}
    for data in files:
        for spec in data.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            unit = spec.get("unit", "")
            if low is not None and high is not None:
                limit = f"{low:g} to {high:g} {unit}"
            elif low is not None:
                limit = f"at least {low:g} {unit}"
            elif high is not None:
                limit = f"at most {high:g} {unit}"
            else:
                limit = "reported"
            if spec.get("stretch") and limit != "reported":
                limit += " (stretch)"
            rows[spec["name"]] = (limit.strip(), spec.get("about", ""), spec["figure"], low, high)
    return rows


def load_values(folder):
    """[(row, where, value, unit)] from a run's spec/values.csv; a missing or garbled file fails."""
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}")
    found = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"datasheet: {path} has no row, where, value and unit columns")
        for line in reader:
            try:
                found.append((line["row"], line["where"], float(line["value"]), line["unit"]))
            except (TypeError, ValueError):
                raise SystemExit(f"datasheet: garbled line in {path}: {line}") from None
    if not found:
        raise SystemExit(f"datasheet: {path} holds no values")
    return found


def worst_of(values, low, high):
    """The (where, value) nearest its limit, or the largest for a row without one."""
    def margin(item):
        value = item[1]
        gaps = [value - low] if low is not None else []
        gaps += [high - value] if high is not None else []
        return min(gaps) if gaps else -abs(value)
    return min(values, key=margin)


def source_of(folder, bench, where):
    """The kind of netlist behind a bench's figure, checked against the run's own cells.spice."""
    kind = SOURCES.get(bench)
    if kind is None:
        raise SystemExit(f"datasheet: no source known for bench {bench}")
    cells = Path(folder) / "spec" / bench / re.sub(r"[ =]", "_", where) / "cells.spice"
    if kind.startswith("extracted") and cells.is_file() and EXTRACTED not in cells.read_text():
        raise SystemExit(f"datasheet: {cells} has no extracted integrator")
    return kind


def results_table(runs):
    lines = ["| row | limit | typical (tt) | worst | at | source | run |", "|---|---|---|---|---|---|---|"]
    for config, folder in runs:
        rows = load_rows(config)
        values = load_values(folder)
        for name, (limit, about, figure, low, high) in rows.items():
            mine = [(where, value, unit) for row, where, value, unit in values if row == name]
            bench = figure.split(".")[0]
            if not mine:
                lines.append(f"| {name} | {limit} | not measured | | | | `{bench}` |")
                continue
            unit = mine[0][2]
            typical = [value for where, value, _ in mine if where.split()[0] == "tt"]
            where, value = worst_of([(where, value) for where, value, _ in mine], low, high)
            typical_text = f"{typical[0]:.4g} {unit}" if typical else ""
            source = ROW_SOURCES.get(name) or source_of(folder, bench, where)
            lines.append(f"| {name} | {limit} | {typical_text} | {value:.4g} {unit} | {where} | {source} | `{bench}` |")
    return "\n".join(lines)


def value(folder, row):
    found = [number for name, _, number, _ in load_values(folder) if name == row]
    if not found:
        raise SystemExit(f"datasheet: no {row} in {folder}")
    return found[0]


def device_area(netlist):
    """Estimated area of a schematic cell in um2: each MOS finger as (W + 1 um) x (L + 1 um), each
    resistor and capacitor as its drawn rectangle plus a 1 um margin, all doubled for wiring."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        if not line[:1].upper() == "X":
            continue
        params = {key.lower(): value for key, value in re.findall(r"(\w+)=([\d.eE+-]+u?)", line)}

        def number(key, default=None):
            text = params.get(key)
            if text is None:
                if default is None:
                    raise SystemExit(f"datasheet: no {key} in '{line}'")
                return default
            if key in ("ng", "m"):
                return float(text)
            return float(text[:-1]) if text.endswith("u") else float(text) * 1e6

        fingers = number("ng", 1.0) * number("m", 1.0)
        if "mos" in line:
            total += fingers * (number("w") / number("ng", 1.0) + 1.0) * (number("l") + 1.0)
        elif "rppd" in line or "rhigh" in line or "cap_cmim" in line:
            total += number("m", 1.0) * (number("w") + 1.0) * (number("l") + 1.0)
    return 2.0 * total


def area_table(folder, integrator_folder):
    netlists = ROOT / "build/netlist"
    comparator = device_area(netlists / "comparator.spice")
    bias = device_area(netlists / "bias.spice")
    shifters = SHIFTERS * device_area(netlists / "lshift.spice")
    output = device_area(ROOT / "spice/gilfi.spice")
    integrator = value(integrator_folder, "integrator_area")
    column = value(folder, "logic_column_area")
    timing = value(folder, "logic_timing_area") / COLUMNS
    total = integrator + comparator + bias + shifters + output + column + timing
    rows = [
        ("integrator (OTA, capacitors, switches)", integrator, "drawn, bounding box", "`signoff run signoff/integrator.toml`"),
        ("comparator", comparator, "estimate from device areas", "`doc/datasheet.py`"),
        ("bias generator", bias, "estimate from device areas", "`doc/datasheet.py`"),
        (f"{SHIFTERS} level shifters", shifters, "estimate from device areas", "`doc/datasheet.py`"),
        ("output resistor", output, "estimate from device areas", "`doc/datasheet.py`"),
        ("column logic", column, "placed cells, routed", "`flow`"),
        (f"timing generator / {COLUMNS}", timing, "placed cells, routed, shared", "`flow`"),
    ]
    lines = ["| part | area (um2) | source | run |", "|---|---|---|---|"]
    lines += [f"| {part} | {area:,.0f} | {source} | {run} |" if area >= 10 else f"| {part} | {area:.2f} | {source} | {run} |"
              for part, area, source, run in rows]
    lines.append(f"| column stage | {total:,.0f} | sum, partly estimated | |")
    return "\n".join(lines)


def power_table(folder):
    analog = value(folder, "active_power")
    column = value(folder, "logic_column_power") * 1e-3
    timing = value(folder, "logic_timing_power") * 1e-3 / COLUMNS
    sleep_analog = value(folder, "sleep_current")
    sleep_logic = value(folder, "sleep_logic_leakage")
    leakage_nw = value(folder, "logic_column_leakage") + value(folder, "logic_timing_leakage") / COLUMNS
    rows = [
        ("analog and level shifters, both supplies, M = 6", f"{analog:.3f} mW", "extracted", "`power`, tt"),
        ("column logic at decision rate", f"{column:.4f} mW", "routed logic, typical Liberty", "`flow`"),
        (f"timing generator / {COLUMNS}", f"{timing:.5f} mW", "routed logic, typical Liberty", "`flow`"),
        ("active, column stage", f"{analog + column + timing:.3f} mW", "sum", ""),
        ("power-down, 3.3 V supply", f"{sleep_analog:.3f} uA", "extracted", "`sleep`, ff_hot"),
        ("power-down, 1.2 V supply of the stage", f"{sleep_logic:.3f} uA", "extracted", "`sleep`, ff_hot"),
        ("logic leakage, column and share of the generator", f"{leakage_nw / 1.2:.2f} nA at 1.2 V",
         "routed logic, typical Liberty", "`flow`"),
    ]
    lines = ["| part | value | source | run |", "|---|---|---|---|"]
    lines += [f"| {part} | {number} | {source} | {run} |" for part, number, source, run in rows]
    return "\n".join(lines)


# Input-referred allowance of each noise term at 85 C, in uV rms: kT/C and the OTA's noise held at
# INIT and at the integrations scaled from the 504 fF design by the square root of the capacitance,
# the transfer term with the output resistor's band limit, the next stage's 500 fF and flicker noise
# as they were
BUDGET = {"ktc": 66.9, "ota_init": 42.0, "ota_integrate": 43.8, "ota_transfer": 25.0, "next_stage": 35.2,
          "ota_flicker": 9.7}
NOISE_TERMS = {"ktc": "kT/C of Cs and Cint", "ota_init": "OTA, held at INIT", "ota_integrate": "OTA, held at the integrations",
               "ota_transfer": "OTA, sampled by the next stage", "next_stage": "kT/C of the next stage's 500 fF",
               "ota_flicker": "OTA flicker, through CMS"}


def noise_terms(folder):
    """{corner folder: {term: uV rms}} from each corner's noise log; a missing or garbled log fails."""
    found = {}
    for log in sorted((Path(folder) / "spec/noise").glob("*/command.log")):
        text = log.read_text()
        terms = {}
        for name, number in re.findall(r"^noise_(\w+)_uv = (\S+)$", text, re.M):
            try:
                terms[name] = float(number)
            except ValueError:
                raise SystemExit(f"datasheet: garbled noise term {name} in {log}") from None
        total = re.search(r"^cds_noise_uv = (\S+)$", text, re.M)
        if set(terms) != set(BUDGET) or not total:
            raise SystemExit(f"datasheet: {log} lacks noise terms or the total")
        try:
            terms["total"] = float(total[1])
        except ValueError:
            raise SystemExit(f"datasheet: garbled noise total in {log}") from None
        found[log.parent.name] = terms
    if not found:
        raise SystemExit(f"datasheet: no noise logs in {folder}")
    return found


def noise_table(folder):
    found = noise_terms(folder)
    corners = list(found)
    budget = dict(BUDGET, total=float(sum(value ** 2 for value in BUDGET.values()) ** 0.5))
    header = "| term | budget | " + " | ".join(corner.replace("_temp_", ", ").replace("85", "85 C") for corner in corners)
    lines = [header + " | largest against budget |", "|---|---" + "|---" * len(corners) + "|---|"]
    for term in [*BUDGET, "total"]:
        values = [found[corner][term] for corner in corners]
        over = round(100 * (max(values) / budget[term] - 1)) + 0
        name = NOISE_TERMS.get(term, "total after CDS")
        cells = " | ".join(f"{value:.1f}" for value in values)
        lines.append(f"| {name} | {budget[term]:.1f} | {cells} | {over:+d} % |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/datasheet.py RUN_FOLDER INTEGRATOR_RUN_FOLDER")
    folder, integrator_folder = sys.argv[1:]
    text = TEMPLATE.read_text()
    parts = {
        "{{results}}": results_table([("signoff/gilfi.toml", folder), ("signoff/integrator.toml", integrator_folder)]),
        "{{area}}": area_table(folder, integrator_folder),
        "{{power}}": power_table(folder),
        "{{noise}}": noise_table(folder),
    }
    for key, table in parts.items():
        if key not in text:
            raise SystemExit(f"datasheet: {TEMPLATE} has no {key}")
        text = text.replace(key, table)
    note = ("<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and the spec/values.csv of a sign-off "
            "run; edit the template, not this file. -->\n")
    OUTPUT.write_text(note + text)
    print(f"datasheet: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
