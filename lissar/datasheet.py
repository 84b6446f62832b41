"""lissar datasheet"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lissar import frame_plot, logic, provenance

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"
ANALOG_TOP = ROOT / "spice" / "lissar_analog.sp"
CONTROL = ROOT / "rtl" / "lissar_ctrl.sv"
SPECTRUM = ROOT / "doc" / "model_spectrum.png"
LAYOUT = ROOT / "doc" / "sampler_layout.png"
TIMING = ROOT / "doc" / "frame_timing.png"
DEFAULT_RUNS = ["build/signoff/lissar"]

CLOCK_MHZ = 12
# A load on clk_logic that the converter bench leaves out, for the worked example in the text
CLK_LOGIC_LOAD_FF = 30
VDD_TYPICAL = 1.2
FRAME_CYCLES = 12
OSR = 8
CODES = 256

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POWER_PARTS = [
    ("buffer_uw", "residue buffer with its bias and divider, from VDD and VREF"),
    ("analog_rest_uw", "rest of the analog top, from VDD"),
    ("reference_uw", "DAC reference charge, from VREF"),
    ("logic_uw", "logic, routed, from OpenSTA with simulated activity"),
    ("total_uw", "total"),
    ("sleep_analog_uw", "asleep: analog top, from VDD and VREF"),
    ("sleep_logic_uw", "asleep: logic, clock running"),
    ("sleep_uw", "asleep: total"),
]
NOT_MEASURED = "not measured in this run"
NETLISTS = {"layout": "extracted layout"}

# Pins of the analog top, whose SPICE ports carry no direction
ANALOG_PINS = {
    "inp": ("input", "Positive input. Drive it through your source's own impedance about VCM."),
    "inn": ("input", "Negative input, as inp."),
    "vref": ("supply", "Reference. It charges the DAC and biases the residue buffer, and a divider on it gives the top-plate common mode Vct = VREF/2."),
    "clk": ("input", "Conversion clock from your clock source."),
    "clk_logic": ("output", "The clock after the analog top's buffer. Connect it to clk of lissar_ctrl."),
    "cmp_p": ("output", "Comparator decision, positive side, to lissar_ctrl."),
    "cmp_n": ("output", "Comparator decision, negative side, to lissar_ctrl."),
    "pd": ("input", "Power-down. While it is high, the analog top draws leakage only, apart from its clock buffer while the clock runs."),
    "vdd": ("supply", "Supply."),
    "vss": ("ground", "Ground."),
}
CONTROL_INPUT = "From the output of the same name of lissar_ctrl."

CONTROL_PINS = {
    "clk": "Clock, from clk_logic of lissar_analog. Both of its edges are used.",
    "rst_n": "Asynchronous reset, active low. Reset is the sleep state: while it is asserted, pd and hold are high and every other output is low. At its release the converter wakes unless sleep is high, so pd falls at the first rising clock edge and frame 0 starts WAKE_CYCLES cycles later.",
    "sleep": "Sleep request, synchronous to clk. It is sampled at rise 11, and when it is high there the frame ends with its word and the converter powers down at the next rising edge. In sleep, the first rising edge that finds it low wakes the converter, and frame 0 starts WAKE_CYCLES cycles later (a localparam of lissar_ctrl) without noise shaping.",
    "cmp_p": "Comparator decision from lissar_analog. A low cmp_p with a high cmp_n keeps the bit, and equal levels count as a low decision.",
    "cmp_n": "Comparator decision from lissar_analog.",
    "trk": "Track of the bottom plates. The analog top delays it, so the sampling switches open a few ns after the top plates are sampled.",
    "trk_top": "Track of the top plates. Its fall is the sampling instant.",
    "cr_on": "Joins the active residue capacitor to the top plates.",
    "ph": "Interleave phase. It chooses which residue capacitor is active and which is held on the buffer's input.",
    "buf_on": "Biases the residue buffer up.",
    "hold": "Holds the buffer's input and output and resets its feedback capacitors.",
    "dac_en": "Enables the MSB and dummy plate drivers. While it is low, both LSB arrays sit at ground.",
    "pd": "Power-down of lissar_analog, high in reset and in sleep. It rises at the rising edge after the last frame's rise 11 and falls at the rising edge that wakes the converter.",
    "cmp_clk": "Comparator clock, eight pulses a frame.",
    "msb": "MSB units, a thermometer code.",
    "lsb": "LSB capacitors, binary.",
    "data": "Output word, held from rise 11 until the next frame's rise 11.",
    "valid": "High for one cycle from rise 11, when data takes a new word.",
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    stretch: bool
    limit: tuple
    config: str
    table: dict = None
    values: list = field(default_factory=list)
    extracted: list = field(default_factory=list)


# Files of a run

def read_text(path, what):
    """Text of a file the datasheet needs, or a clear failure."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path.read_text()


def split_cells(line):
    stripped = line.strip()
    if not (stripped.startswith("|") and stripped.endswith("|")) or len(stripped) < 2:
        return None
    return [cell.strip() for cell in stripped[1:-1].split("|")]


def parse_table(text, source="table.md"):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    lines = text.splitlines()
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{source}: line 1 is not the header {' | '.join(TABLE_HEADER)}")
    if len(lines) < 2 or split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{source}: line 2 is not the table's rule")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{source}: line {number} is not a row of {len(TABLE_HEADER)} cells: {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{source}: line {number} has no row name or no status: {line!r}")
        for key in ("Worst", "Least", "Greatest"):
            if row[key] and not is_number(row[key]):
                raise DatasheetError(f"{source}: line {number}: {key} {row[key]!r} is not a number")
        rows.append(row)
    return rows


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def parse_values(text, source="values.csv"):
    """Each figure of signoff's spec/values.csv as (row, where, value, unit, netlist)."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{source}: line 1 is not the header {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{source}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row or not where or not netlist:
            raise DatasheetError(f"{source}: line {number} lacks a row, place or netlist")
        if not is_number(value):
            raise DatasheetError(f"{source}: line {number}: value {value!r} is not a number")
        values.append((row, where, float(value), unit, netlist))
    return values


def parse_pending(text, source="signoff/pending"):
    """Keys and reasons of the pending list."""
    pending = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise DatasheetError(f"{source}: line {number} has a key and no reason: {line!r}")
        pending.append((parts[0], parts[1].strip()))
    return pending


def pending_reason(pending, config, row):
    """Reason under which a row stands pending, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not (fnmatch.fnmatchcase(config, parts[0]) or config.startswith(parts[0] + "-")):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def parse_report(text, source="report.json"):
    """Verdict, name and any date or commit that signoff's report.json gives."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{source} is not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{source} holds no verdict")
    said = {key: report.get(key) for key in ("name", "verdict", "version", "commit", "date")}
    said["not_run"] = report.get("not_run") or []
    said["checks"] = []
    checks = report.get("checks") or {}
    if not isinstance(checks, dict):
        raise DatasheetError(f"{source}: checks is not a table")
    for check, result in checks.items():
        try:
            items = [(item["name"], item["status"], item.get("text", "")) for item in result.get("items", [])]
            said["checks"].append((check, result["status"], items))
        except (AttributeError, KeyError, TypeError):
            raise DatasheetError(f"{source}: check {check} has no status or a garbled item") from None
    return said


# The configuration's rows

def load_configuration(path):
    """The configuration with every included file merged into it."""
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    include = data.pop("include", [])
    for included in [include] if isinstance(include, str) else include:
        other = load_configuration(ROOT / included if not Path(included).is_absolute() else included)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def spec_rows(configuration, name):
    """The [[spec]] rows of a configuration, those of one bench together, in the order of each bench's first row."""
    rows = []
    for spec in configuration.get("spec", []):
        try:
            limit = (spec.get("min"), spec.get("max"))
            rows.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                            unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False)),
                            limit=limit, config=name))
        except KeyError as error:
            raise DatasheetError(f"a [[spec]] row of {name} has no {error.args[0]}") from None
    benches = list(dict.fromkeys(row.figure.split(".")[0] for row in rows))
    return sorted(rows, key=lambda row: benches.index(row.figure.split(".")[0]))


def attach(rows, table, values, source):
    """Join table.md's rows, labelled by their words, and values.csv's figures to the configuration's rows."""
    free = list(rows)
    for line in table:
        match = next((row for row in free if line["Row"] in (row.about, row.name)), None)
        if match is None:
            raise DatasheetError(f"{source}: row {line['Row']!r} is not a [[spec]] row of {rows[0].config if rows else 'the configuration'}")
        match.table = line
        free.remove(match)

    by_name = {row.name: row for row in rows}
    for entry in values:
        if entry[0] not in by_name:
            raise DatasheetError(f"{source}: values.csv names {entry[0]!r}, which is no [[spec]] row")
        by_name[entry[0]].values.append(entry)


# Words for the results table

def limit_text(row):
    low, high = row.limit
    unit = f" {row.unit}" if row.unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none, reported"


def source_text(row):
    if not row.values:
        return ""
    drawn = f", {' and '.join(row.extracted)} extracted" if row.extracted else ""
    if row.figure.startswith("model."):
        return f"model, parameters from schematics{drawn}"
    netlists = sorted({NETLISTS.get(entry[4], entry[4]) for entry in row.values})
    if netlists == ["schematic"]:
        return f"schematics{drawn}"
    return ", ".join(netlists)


def status_text(row, pending):
    """Met, unmet, pending or not measured, with signoff's words where they add to it."""
    said = row.table["Status"] if row.table else ""
    goal = " (stretch, gates nothing)" if row.stretch else ""
    if said.startswith("met"):
        return f"met{goal}"
    if said.startswith("measured"):
        return "reported, no limit"
    reason = pending_reason(pending, row.config, row.name)
    if reason:
        return f"pending{goal}: {reason}"
    if not said or said.startswith("not measured"):
        partly = " at every corner" if row.table and row.table["Worst"] else ""
        return f"{NOT_MEASURED}{partly}{goal}"
    if said.startswith("unmet"):
        return f"{said}{goal}"
    return f"unmet{goal}: {said}"


def worst_text(row):
    if not row.table or not row.table["Worst"]:
        return ""
    unit = f" {row.unit}" if row.unit else ""
    return f"{row.table['Worst']}{unit}"


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


# Ports and pins

def analog_ports(text):
    """Port names of the lissar_analog subcircuit, in order."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+lissar_analog\b", line, re.IGNORECASE):
            words = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = [word for word in words if "=" not in word]
            if not ports:
                raise DatasheetError("the lissar_analog subcircuit has no ports")
            return ports
    raise DatasheetError("no .subckt lissar_analog line in the analog top")


def control_ports(text):
    """(direction, width, name) of each port of lissar_ctrl, in order."""
    header = re.search(r"module\s+lissar_ctrl\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError("no module lissar_ctrl header in the control RTL")
    ports = []
    for item in header.group(1).split(","):
        words = re.sub(r"//.*", "", item).strip()
        if not words:
            continue
        match = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", words)
        if not match:
            raise DatasheetError(f"can't read the lissar_ctrl port {words!r}")
        direction, high, low, name = match.groups()
        width = int(high) - int(low) + 1 if high is not None else 1
        ports.append((direction, width, name))
    return ports


def group_buses(ports):
    """Numbered SPICE ports (msb14 ... msb0) gathered into buses."""
    grouped = []
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if match and grouped and grouped[-1][0] == match.group(1) and grouped[-1][2] == int(match.group(2)) + 1:
            grouped[-1][2] = int(match.group(2))
        elif match:
            grouped.append([match.group(1), int(match.group(2)), int(match.group(2))])
        else:
            grouped.append([port, None, None])
    return grouped


def analog_pin_rows(ports, control_outputs):
    rows = []
    for base, high, low in group_buses(ports):
        name = base if high is None else f"{base}{high} to {base}{low}"
        if base in control_outputs:
            rows.append((name, "input", CONTROL_INPUT))
        elif base in ANALOG_PINS and high is None:
            direction, words = ANALOG_PINS[base]
            rows.append((name, direction, words))
        else:
            raise DatasheetError(f"the datasheet has no words for port {name} of lissar_analog")
    return rows


def control_pin_rows(ports):
    rows = []
    for direction, width, name in ports:
        if name not in CONTROL_PINS:
            raise DatasheetError(f"the datasheet has no words for port {name} of lissar_ctrl")
        label = name if width == 1 else f"{name}[{width - 1}:0]"
        rows.append((label, direction, CONTROL_PINS[name]))
    return rows


# Power

def power_parts(run, config_rows):
    """Each part of the power bench's printout at tt, or None where it printed none."""
    parts = {key: None for key, _ in POWER_PARTS}
    log = Path(run) / "spec" / "power" / "tt" / "command.log"
    if log.is_file():
        for key, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE):
            if key in parts:
                if not is_number(value):
                    raise DatasheetError(f"{log}: {key} = {value!r} is not a number")
                parts[key] = float(value)
    for row in config_rows:
        if row.figure == "power.total_uw":
            for entry in row.values:
                if entry[1] == "tt":
                    parts["total_uw"] = entry[2]
    return parts, log.is_file()


# The run's identity

def tree_text(commit, changed):
    text = f"commit {commit[:12]}"
    if changed:
        text += f" with uncommitted changes to {', '.join(changed)}"
    return text


def run_identity(folder, allow_dirty):
    """The stamp of the run, refused where the run came from a tree that no commit holds."""
    try:
        stamp = provenance.check(folder)
    except provenance.ProvenanceError as error:
        raise DatasheetError(str(error)) from None
    if stamp["changed"] and not allow_dirty:
        raise DatasheetError(f"the run in {relative(folder)} was made from {tree_text(stamp['commit'], stamp['changed'])}. "
                             "Run `make signoff` on a clean clone of a commit, or pass --allow-dirty to write a "
                             "datasheet marked as not for release")
    return stamp


# Blocks simulated from their extracted layout

def extracted_cells(configuration):
    return {cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")}


def instantiated(text):
    """Subcircuit names that instance lines of a SPICE text call."""
    names = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1])
    return names


def bench_cells(configuration, bench):
    """Library cells that a bench simulates: a command bench's list, or those its deck and its project includes call."""
    entry = next((item for item in configuration.get("bench", []) if item.get("name") == bench), None)
    if entry is None:
        return set()
    if "command" in entry or "cell" in entry:
        return set(entry.get("cell", []))
    deck = ROOT / entry.get("deck", "")
    if not deck.is_file():
        raise DatasheetError(f"bench {bench}: no deck {relative(deck)}")
    texts, seen, queue = [], set(), [deck]
    while queue:
        path = queue.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        texts.append(text)
        for words in (line.split() for line in text.splitlines()):
            if len(words) == 2 and words[0].lower() == ".include" and "$" not in words[1]:
                included = Path(words[1]) if Path(words[1]).is_absolute() else ROOT / words[1]
                if ROOT in included.resolve().parents:
                    queue.append(included)
    library = set(configuration.get("library", {}).get("cells", []))
    return instantiated("\n".join(texts)) & library


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


@dataclass
class Run:
    folder: Path
    name: str
    config: Path
    rows: list
    report: dict
    date: str
    stamp: dict


def read_run(argument, configs=ROOT / "signoff", allow_dirty=False):
    """One run folder with its configuration's rows joined to its figures."""
    name, _, folder = argument.rpartition("=")
    folder = Path(folder)
    if not folder.is_absolute():
        folder = ROOT / folder
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}; run signoff first or give another with --run")

    report = None
    if (folder / "report.json").is_file():
        report = parse_report((folder / "report.json").read_text(), folder / "report.json")
    name = name or (report or {}).get("name") or folder.name.split(".")[0]
    config = Path(configs) / f"{name}.toml"
    if not config.is_file():
        raise DatasheetError(f"no configuration {config} for the run in {folder}; give it as NAME=FOLDER")

    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    table = parse_table(read_text(table_path, "signoff's spec table"), table_path)
    values = parse_values(read_text(values_path, "signoff's spec values"), values_path)
    configuration = load_configuration(config)
    rows = spec_rows(configuration, name)
    attach(rows, table, values, table_path)
    stamp = run_identity(folder, allow_dirty)
    drawn = extracted_cells(configuration)
    for row in rows:
        row.extracted = sorted(bench_cells(configuration, row.figure.split(".")[0]) & drawn)
    print(f"datasheet: {name}: {len(table)} rows in {table_path}, {len(values)} figures in {values_path}",
          flush=True)
    return Run(folder=folder, name=name, config=config, rows=rows, report=report, date=file_date(table_path),
               stamp=stamp)


# Writing

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def picture(path, caption, allow_missing, missing, folder):
    if Path(path).is_file():
        return f"![{caption}]({os.path.relpath(path, folder)})"
    if not allow_missing:
        raise DatasheetError(f"the plot {relative(path)} is missing (--allow-missing-plot writes the datasheet without it)")
    missing.append(relative(path))
    return f"The plot `{relative(path)}` was not there when this datasheet was generated, so it is not shown."


def conditions(configuration):
    corners = configuration.get("corner", [])
    if not corners:
        raise DatasheetError("the configuration has no corners")
    try:
        supplies = [float(corner["vdd"]) for corner in corners]
        temperatures = [float(corner["temp"]) for corner in corners]
        references = {float(corner["params"]["vref"]) for corner in corners}
        common = {float(corner["params"]["vcm"]) for corner in corners}
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"a corner lacks vdd, temp, vref or vcm: {error}") from None
    if len(references) != 1 or len(common) != 1:
        raise DatasheetError("the corners disagree on vref or vcm")
    return corners, min(supplies), max(supplies), min(temperatures), max(temperatures), references.pop(), common.pop()


def write(runs, pending, events, allow_missing, command, folder):
    """The whole datasheet as Markdown."""
    main = runs[0]
    configuration = load_configuration(main.config)
    corners, vdd_low, vdd_high, temp_low, temp_high, vref, vcm = conditions(configuration)
    rate_khz = 1000 * CLOCK_MHZ / FRAME_CYCLES
    band_khz = rate_khz / (2 * OSR)
    lsb_mv = 1000 * 2 * vref / CODES
    missing = []
    out = []

    # Heading and provenance
    run_rows = []
    for run in runs:
        said = run.report or {}
        run_rows.append((f"`{relative(run.folder)}`", f"signoff/{run.name}.toml", tree_text(run.stamp["commit"], []),
                         f"{run.stamp['started']} to {run.stamp['finished']}",
                         f"SIGNOFF {said['verdict']}" if said.get("verdict") else "none, no report.json"))
    out.append("# lissar datasheet\n")
    dirty = [run for run in runs if run.stamp["changed"]]
    for run in dirty:
        out.append(f"**Not for release.** The run in `{relative(run.folder)}` was made from "
                   f"{tree_text(run.stamp['commit'], run.stamp['changed'])}, a tree that no commit holds.\n")
    out.append(f"This datasheet is generated by `{command}` (`python3 -m lissar.datasheet`) from the signoff "
               "runs below, each made by `make signoff` from the commit it names. Edit its generator, not this file.\n")
    out.append(markdown_table(["run folder", "configuration", "tree", "run", "verdict"], run_rows) + "\n")
    try:
        commit, changed = provenance.tree_state()
        if changed or any(run.stamp["commit"] != commit for run in runs):
            out.append(f"The generator itself ran at {tree_text(commit, changed)}.\n")
    except provenance.ProvenanceError as error:
        out.append(f"git could not name the tree that the generator ran in ({error}).\n")

    # The converter
    out.append(f"lissar is a first-order noise-shaping SAR ADC for the sensor inputs of a microcontroller on "
               f"IHP SG13G2. Its 8-bit quantizer converts at {rate_khz / 1000:g} MS/s from a {CLOCK_MHZ} MHz clock, "
               f"and error feedback through two interleaved residue capacitors of the DAC shapes its quantization "
               f"noise. With an oversampling ratio of {OSR} it is designed for 64 dB SNDR in a {band_khz:g} kHz band. "
               "At the end of each conversion the residue on the DAC's top plates is held on one residue capacitor, "
               "and during the next track phase a low-gain residue buffer drives it back onto the top plates while "
               "the bottom plates track the input. The converter is two blocks: the analog top lissar_analog and "
               "the control logic lissar_ctrl, which you connect pin for pin.\n")

    # Operating conditions
    out.append("## Operating conditions\n")
    out.append(markdown_table(["quantity", "value"], [
        ("supply VDD", f"{vdd_low:g} to {vdd_high:g} V"),
        ("temperature", f"{temp_low:g} to {temp_high:g} C"),
        ("reference VREF", f"{vref:g} V"),
        ("input common mode VCM", f"{vcm:g} V, set by your source"),
        ("input range", f"{2 * vref:g} Vpp differential, LSB {lsb_mv:.2f} mV"),
        ("clock", f"{CLOCK_MHZ} MHz, {FRAME_CYCLES} cycles a conversion"),
        ("conversion rate, oversampling, band", f"{rate_khz / 1000:g} MS/s, {OSR}, {band_khz:g} kHz"),
    ]) + "\n")
    out.append("Every row in the results is judged at these corners, which span the ranges above.\n")
    corner_rows = []
    for corner in corners:
        passives = "/".join(corner[key] for key in ("res", "cap", "hbt") if key in corner) or "typical"
        corner_rows.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives))
    out.append(markdown_table(["corner", "process", "VDD", "temperature", "passives"], corner_rows) + "\n")

    # Pins
    control = control_ports(read_text(CONTROL, "the control RTL"))
    outputs = {name for direction, _, name in control if direction == "output"}
    analog = analog_ports(read_text(ANALOG_TOP, "the analog top"))
    out.append("## Pins\n")
    out.append("You connect every control output of lissar_ctrl to the input of the same name on lissar_analog, "
               "cmp_p and cmp_n back to the logic, and clk_logic to the logic's clk. The pins of lissar_analog "
               "are the ports of its SPICE subcircuit, in order.\n")
    out.append(markdown_table(["pin", "direction", "function"], analog_pin_rows(analog, outputs)) + "\n")
    out.append("The pins of lissar_ctrl are:\n")
    out.append(markdown_table(["pin", "direction", "function"], control_pin_rows(control)) + "\n")

    # Frame timing
    period = 1000 / CLOCK_MHZ
    out.append("## Timing of one frame\n")
    out.append(f"A conversion takes {FRAME_CYCLES} cycles of the clock (T = {period:.1f} ns). Rise k and fall k are "
               "the edges at the start and the middle of cycle k. The picture and the table come from an Icarus run "
               f"of rtl/lissar_ctrl.sv in which the comparator answers the eight decisions with {frame_plot.PATTERN}, "
               f"so the frame's word is {int(frame_plot.PATTERN, 2)} (hex {int(frame_plot.PATTERN, 2):02X}).\n")
    out.append(picture(TIMING, "Outputs of lissar_ctrl over one frame", False, missing, folder) + "\n")
    event_rows = []
    for edge, first, last, text in events:
        when = f"{first:.1f}" if abs(last - first) < 0.01 else f"{first:.1f} to {last:.1f}"
        event_rows.append((edge, when, text))
    out.append(markdown_table(["edge", "time from rise 0 (ns)", "outputs"], event_rows) + "\n")
    out.append("The analog top delays trk behind trk_top, so the sampling switches open after the top plates are "
               "sampled. After a code of 0 or 255, hold stays high across the ph toggle until the next rise 0, "
               "which resets the incoming residue capacitor, so the next conversion feeds back no residue. An input "
               "within one LSB of either end of the range is therefore converted without noise shaping.\n")

    # Results
    out.append("## Results\n")
    out.append("Each row gives the worst figure over its corners and samples and where it occurred. The source says "
               "whether the figure comes from schematics, an extracted layout or the real-number model. A row that "
               f"this run did not measure reads \"{NOT_MEASURED}\", or pending with its reason where "
               "signoff/pending lists it. A stretch row is printed and gates nothing.\n")
    result_rows, definitions = [], []
    for run in runs:
        for row in run.rows:
            where = row.table["Where"] if row.table else ""
            result_rows.append((f"`{row.name}`", limit_text(row), worst_text(row), where, source_text(row),
                                status_text(row, pending)))
            like = next((other for other in run.rows if other.figure == row.figure and other.about), None)
            about = row.about or (f"as `{like.name}`" if like else "")
            definitions.append((f"`{row.name}`", row.figure, about))
    out.append(markdown_table(["row", "limit", "worst", "where", "source", "status"], result_rows) + "\n")
    out.append("The sampler bench integrates at reltol = 1e-3, so its THD rows read the numerical floor of that "
               "tolerance more than the sampler's own distortion. doc/design_notes.md gives the same bench's "
               "figures at reltol = 1e-4.\n")
    out.append("The rows measure:\n")
    out.append(markdown_table(["row", "figure", "what is measured"], definitions) + "\n")

    # Other checks
    check_rows, silent = [], []
    for run in runs:
        if run.report is None:
            silent.append(relative(run.folder))
            continue
        for check, status, items in run.report["checks"]:
            if check == "spec":
                continue
            words = "; ".join(f"{name}: {text}" if text else name for name, _, text in items)
            check_rows.append((f"{run.name} {check}", status, words))
        for check in run.report["not_run"]:
            if check != "spec":
                check_rows.append((f"{run.name} {check}", NOT_MEASURED.replace("measured", "run"), ""))
    if check_rows or silent:
        out.append("## Other checks\n")
    if check_rows:
        out.append("signoff's other checks in these runs (layout, lock, planted faults and the rest) ended as "
                   "follows.\n")
        out.append(markdown_table(["check", "status", "items"], check_rows) + "\n")
    if silent:
        out.append(f"The run in {', '.join(f'`{folder}`' for folder in silent)} left no report.json, so its "
                   "other checks are not shown.\n")

    # Sleep and wake
    wake = logic.wake_cycles()
    out.append("## Sleep and wake\n")
    out.append("You put the converter to sleep by raising sleep. lissar_ctrl samples it at rise 11, so the frame "
               "in progress ends with its word and valid, and pd rises at the next rising edge instead of a new "
               "frame. In sleep the controls stand still with hold high, every register but the sleep sampler and "
               "the valid register is clock-gated, and pd opens every static current path of the analog top. You "
               "can leave the clock running.\n")
    out.append(f"The first rising edge that finds sleep low wakes the converter. pd falls on that edge, and frame 0 "
               f"starts {wake} cycles ({wake * 1000 / CLOCK_MHZ:g} ns) later, once the bias lines and Vct have "
               "settled. The residue capacitor that frame 0 feeds back was reset when sleep began, so frame 0 is "
               "converted without noise shaping, and shaping resumes from frame 1. Reset is the sleep state, so "
               "the release of reset is a wake unless sleep is high.\n")
    sleep_rows = []
    for row in main.rows:
        if row.figure == "converter.sleep_current_ua":
            for entry in row.values:
                sleep_rows.append((entry[1], f"{entry[2]:.3g} uA"))
    # fF x V x MHz is 1e-9 A
    clock_load_ua = CLK_LOGIC_LOAD_FF * VDD_TYPICAL * CLOCK_MHZ * 1e-3
    if sleep_rows:
        out.append("The table gives the analog top's current from VDD and VREF together in sleep "
                   "(`converter_sleep_current_ua`), with the clock running and no load on clk_logic. A load C on "
                   f"clk_logic adds about C x VDD x {CLOCK_MHZ} MHz, {clock_load_ua:.2f} uA for "
                   f"{CLK_LOGIC_LOAD_FF} fF at {VDD_TYPICAL} V.\n")
        out.append(markdown_table(["corner", "sleep current"], sleep_rows) + "\n")
    else:
        out.append(f"The sleep current was {NOT_MEASURED}.\n")

    # Power
    parts, printed = power_parts(main.folder, main.rows)
    out.append("## Power\n")
    out.append("Power is bounded at tt only. The analog parts come from a short transistor run of the converter, "
               "and the logic from OpenSTA on the routed netlist with its clock tree and extracted wiring, with "
               "activity from a simulation of that netlist. OpenSTA reads the kit's Liberty as it stands, which "
               "counts each flip-flop's unconditioned clock-pin table on top of its conditioned ones, so the logic "
               "figure is higher than the cells draw. Sleep is read late in reset with the clock running. The "
               "analog parts, awake and asleep, are read with no load on clk_logic; a load C there adds about "
               f"C x VDD^2 x {CLOCK_MHZ} MHz to the analog top, {clock_load_ua * VDD_TYPICAL:.2f} uW for "
               f"{CLK_LOGIC_LOAD_FF} fF at {VDD_TYPICAL} V.\n")
    power_rows = []
    for key, words in POWER_PARTS:
        value = parts[key]
        power_rows.append((words, f"{value:.1f} uW" if value is not None else NOT_MEASURED))
    out.append(markdown_table(["part", "power at tt"], power_rows) + "\n")
    if not printed:
        out.append(f"This run has no printout of the power bench ({relative(main.folder)}/spec/power/tt/command.log), "
                   "so its parts are not shown.\n")

    # Plots
    out.append("## Spectrum at tt\n")
    out.append("The spectrum of the real-number model at tt, from `make model`, with a -1 dBFS tone at bin 61 "
               "of 4096.\n")
    out.append(picture(SPECTRUM, "Spectrum of the model at tt", allow_missing, missing, folder) + "\n")
    out.append("## Sampler layout\n")
    out.append("The bootstrapped sampler pair with its booster is the drawn block, simulated from its extracted "
               "layout in every bench that uses it.\n")
    out.append(picture(LAYOUT, "Sampler layout, rendered from the GDS", allow_missing, missing, folder) + "\n")

    return "\n".join(out), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last signoff run.")
    parser.add_argument("--run", action="append", metavar="[NAME=]FOLDER",
                        help="signoff's output folder, first the converter's; NAME picks signoff/NAME.toml "
                             f"(default {DEFAULT_RUNS[0]})")
    parser.add_argument("--out", type=Path, default=DATASHEET, help="Markdown file to write")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list")
    parser.add_argument("--configs", type=Path, default=ROOT / "signoff", help="folder of the configurations")
    parser.add_argument("--allow-missing-plot", action="store_true",
                        help="write the datasheet even where the spectrum or layout picture is missing")
    parser.add_argument("--command", default="make datasheet", help="command named in the heading")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="accept a run made from a tree with uncommitted changes, and mark the datasheet "
                             "as not for release")
    args = parser.parse_args(argv)
    try:
        print("datasheet: simulating one frame of lissar_ctrl in Icarus", flush=True)
        *_, events = frame_plot.frame_events()
        print(f"datasheet: {len(events)} frame events")
        pending = parse_pending(read_text(args.pending, "the pending list"), args.pending)
        print(f"datasheet: {len(pending)} rows in {relative(args.pending)}")
        runs = [read_run(argument, args.configs, args.allow_dirty) for argument in (args.run or DEFAULT_RUNS)]
        text, missing = write(runs, pending, events, args.allow_missing_plot, args.command, args.out.resolve().parent)
        for path in missing:
            print(f"datasheet: {path} is missing, and the datasheet says so")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        partial = args.out.with_suffix(args.out.suffix + ".partial")
        partial.write_text(text)
        partial.replace(args.out)
        print(f"datasheet: wrote {relative(args.out)}")
    except (DatasheetError, frame_plot.FrameError, OSError, subprocess.TimeoutExpired) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
