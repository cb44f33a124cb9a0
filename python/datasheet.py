#!/usr/bin/env python3
# Datasheet results tables

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- begin results: written by python/datasheet.py, edit the script and not this part -->"
END = "<!-- end results -->"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Source of a figure, by the bench that measured it
SOURCES = {
    "ramp": "extracted",
    "startup": "extracted",
    "ripple": "extracted",
    "efficiency": "extracted",
    "low_input": "extracted",
    "quiescent": "extracted",
    "droop": "extracted",
    "stage": "extracted",
    "reset_change": "extracted",
    "reset_change_logic": "extracted",
    "range_detector": "schematic",
    "range_hysteresis": "schematic",
    "level_shifters": "schematic",
    "clock_delay": "schematic",
    "por": "schematic",
    "trip": "schematic",
    "noise": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "routed",
}

# Condition names as the tables print them
CONDITION_UNITS = {"iload": "A", "vin": "V"}
SCALE_SUFFIXES = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m", "k": "k", "meg": "M"}


class DatasheetError(Exception):
    pass


# Configuration

def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: configuration not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_config(path, root):
    """Corners, rows and goals of a sign-off configuration and the file that it includes."""
    own = read_toml(path)
    included = []
    if "include" in own:
        names = own["include"] if isinstance(own["include"], list) else [own["include"]]
        included = [read_toml(os.path.join(root, name)) for name in names]

    corners, specification, project, goals = [], [], [], []
    for part in included:
        corners += part.get("corner", [])
        specification += part.get("spec", [])
        goals += part.get("goal", [])
    corners += own.get("corner", [])
    project += own.get("spec", [])
    goals += own.get("goal", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners in the configuration or its include")
    for row in specification + project:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
    return {"corners": [corner["name"] for corner in corners], "corner_table": corners,
            "specification": specification, "project": project, "goals": goals}


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: pending list not found")
    reasons = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


# Sign-off run

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: not found; the tables need a finished sign-off run")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks or "figures" not in report:
        raise DatasheetError(f"{path}: no spec check or no figures; not a report of a models configuration")
    return report


def read_values(folder):
    """Figures of every row: {row: [(where, value, unit)]} in the order of the file."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: not found; the tables need a finished sign-off run")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header must be {','.join(VALUE_COLUMNS)}, found {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: line {number} holds a value that is not a number ({text!r})") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number} holds nan or inf")
            values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


# Statuses as the sign-off gave them

STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured|not measured)\b")
ITEM_STATUS = {"pass": "met", "fail": "missed", "error": "missed"}


def spec_statuses(report):
    """{row: (status, pending reason from the run, text)} of every row that the run judged."""
    spec = report["checks"]["spec"]
    statuses = {}
    for item in spec.get("items", []):
        if item.get("status") not in ITEM_STATUS:
            raise DatasheetError(f"report.json: row {item.get('name')} has status {item.get('status')!r}")
        statuses[item["name"]] = (ITEM_STATUS[item["status"]], item.get("pending"), item.get("text", ""))
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match.group(1)] = (match.group(2), None, note.partition(": ")[2])
    return statuses


def goal_statuses(report):
    goals = report["checks"].get("goals", {})
    statuses = {}
    for item in goals.get("items", []):
        if item.get("status") not in ITEM_STATUS:
            raise DatasheetError(f"report.json: goal {item.get('name')} has status {item.get('status')!r}")
        statuses[item["name"]] = (ITEM_STATUS[item["status"]], item.get("pending"), item.get("text", ""))
    return statuses


# Numbers

def number(value):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    decimals = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == high:
        text = f"equal to {with_unit(f'{low:g}', unit)}"
    elif low is not None and high is not None:
        text = f"{with_unit(f'{low:g}', unit)} to {with_unit(f'{high:g}', unit)}"
    elif low is not None:
        text = f"at least {with_unit(f'{low:g}', unit)}"
    elif high is not None:
        text = f"at most {with_unit(f'{high:g}', unit)}"
    else:
        text = "none"
    return text + " (stretch)" if row.get("stretch") else text


def condition_label(text):
    """'iload=20u' as '20 uA', 'case=5' as 'case 5'."""
    name, equals, value = text.partition("=")
    if not equals:
        return text
    if name in CONDITION_UNITS:
        match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", value)
        if match:
            prefix = SCALE_SUFFIXES.get(match.group(2) or "", "")
            return f"{match.group(1)} {prefix}{CONDITION_UNITS[name]}"
    return f"{name} {value}"


def split_where(where, corners, row):
    """Corner and the condition words of one figure, from the run's 'where' field."""
    head, _, rest = where.replace(",", " ").partition(" ")
    if head not in corners:
        raise DatasheetError(f"values.csv: row {row} names corner {head!r}, which the configuration lacks")
    words = rest.split()

    # join 'sample 11' and 'sigma of 30 samples' into labels
    labels = []
    index = 0
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words):
            labels.append(f"sample {words[index + 1]}")
            index += 2
        elif words[index] == "sigma":
            labels.append(" ".join(words[index:]))
            break
        else:
            labels.append(words[index])
            index += 1
    return head, labels


def margin(value, row):
    """Distance inside the limit, so that the least margin is the worst figure."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def corner_cells(row, figures, corners):
    """Text of each corner's cell: every figure when there are two or fewer, else the worst."""
    unit = row.get("unit", "")
    parsed = [(split_where(where, corners, row["name"]), value) for where, value, _ in figures]

    # drop the conditions that every figure of the row shares
    shared = set.intersection(*(set(labels) for (_, labels), _ in parsed))
    entries = {}
    for (corner, labels), value in parsed:
        label = ", ".join(condition_label(word) for word in labels if word not in shared)
        shown = with_unit(number(value), unit)
        if (label, shown) not in [(old_label, old_shown) for old_label, old_shown, _ in entries.get(corner, [])]:
            entries.setdefault(corner, []).append((label, shown, value))

    cells = {}
    for corner, items in entries.items():
        if len(items) == 1 or (len(items) == 2 and all(label for label, _, _ in items)):
            cells[corner] = ", ".join(f"{shown} ({label})" if label else shown for label, shown, _ in items)
            continue
        if margin(items[0][2], row) is None:
            low = min(items, key=lambda item: item[2])
            high = max(items, key=lambda item: item[2])
            cells[corner] = f"{low[1]} to {high[1]}, {len(items)} values"
            continue
        label, shown, _ = min(items, key=lambda item: margin(item[2], row))
        where = f"{label}, " if label else ""
        cells[corner] = f"{shown} ({where}worst of {len(items)})"
    return cells


# Tables

def bench_of(row):
    bench = row["figure"].partition(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no source marking in python/datasheet.py")
    return bench


def row_status(row, statuses, figures, pending, name):
    """Status word of a row, and the reason to print under the table, if any."""
    key = f"{name}:spec:{row['name']}"
    bench = row["figure"].partition(".")[0]
    if row["name"] not in statuses:
        if figures:
            raise DatasheetError(f"report.json gives no status for row {row['name']}, which has figures")
        return "not measured", pending.get(key) or pending.get(bench) or "the run neither judged nor measured it"
    status, run_reason, text = statuses[row["name"]]
    if status == "not measured" or (status == "missed" and not figures):
        return "not measured", pending.get(key) or pending.get(bench) or run_reason or text
    if not figures:
        raise DatasheetError(f"report.json judges row {row['name']} as {status}, but values.csv has no figure")
    if status == "missed" and (key in pending or run_reason):
        return "pending", pending.get(key) or run_reason
    if status == "missed" and row.get("stretch"):
        return status, "a stretch row, which gates nothing"
    if status == "missed":
        return status, "not in signoff/pending, so the sign-off run fails"
    return status, None


def results_table(rows, values, statuses, pending, corners, name):
    header = ["Row", "Limit"] + corners + ["Status", "Source"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    reasons = []
    for row in rows:
        bench = bench_of(row)
        figures = values.get(row["name"], [])
        status, reason = row_status(row, statuses, figures, pending, name)
        cells = corner_cells(row, figures, corners) if figures else {}
        source = SOURCES[bench]
        if bench == "noise":
            source += ", estimate"
        about = row.get("about", row["name"])
        lines.append("| " + " | ".join([f"{about} (`{row['name']}`)", limit_text(row)]
                                       + [cells.get(corner, "") for corner in corners]
                                       + [status, source]) + " |")
        if reason:
            reasons.append(f"- `{row['name']}` ({status}): {reason}")
    return lines, reasons


def goals_table(goals, report, statuses, pending, name):
    lines = ["| Goal | Formula | Limit | Figure | Status |", "|---|---|---|---|---|"]
    reasons = []
    known = {goal["figure"] for goal in goals}
    for figure in report["figures"]:
        if not figure.startswith("spec.") and figure not in known:
            raise DatasheetError(f"report.json has goal figure {figure}, which the configuration lacks")
    for goal in goals:
        figure = goal["figure"]
        value = report["figures"].get(figure)
        status, run_reason, text = statuses.get(figure, ("not measured", None, ""))
        key = f"{name}:goals:{figure}"
        reason = None
        if value is None:
            status, reason = "not measured", pending.get(key) or run_reason or text or "no figure in the run"
        elif status == "missed" and (key in pending or run_reason):
            status, reason = "pending", pending.get(key) or run_reason
        elif status == "missed":
            reason = "not in signoff/pending, so the sign-off run fails"
        formula = f"`{goal['value']}`" if "value" in goal else ""
        shown = number(value) if value is not None else ""
        lines.append(f"| `{figure}` | {formula} | {limit_text(goal)} | {shown} | {status} |")
        if reason:
            reasons.append(f"- `{figure}` ({status}): {reason}")
    return lines, reasons


def corner_text(corner):
    words = [corner.get("process", corner["name"])]
    words += [f"{corner[part]} {name}" for part, name in (("res", "resistance"), ("cap", "capacitance"))
              if part in corner]
    if "temp" in corner:
        words.append(f"{corner['temp']:g} C")
    return f"{corner['name']} ({', '.join(words)})"


def render(folder, run, config, pending):
    report = read_report(folder)
    values = read_values(folder)
    name = report.get("name") or "anchor_ratio"
    corners = config["corners"]

    # every figure of the run must belong to a row of the configuration
    rows = config["specification"] + config["project"]
    known = {row["name"] for row in rows}
    for row in values:
        if row not in known:
            raise DatasheetError(f"values.csv has row {row}, which the configuration lacks; "
                                 "is the configuration that of the run?")

    statuses = spec_statuses(report)
    specification, specification_reasons = results_table(config["specification"], values, statuses, pending,
                                                         corners, name)
    project, project_reasons = results_table(config["project"], values, statuses, pending, corners, name)
    goals, goal_reasons = goals_table(config["goals"], report, goal_statuses(report), pending, name)

    corner_words = ", ".join(corner_text(corner) for corner in config["corner_table"])
    text = [f"These tables are generated by `python/datasheet.py` from {run}, whose sign-off verdict is "
            f"{report.get('verdict', 'not given')}.", ""]
    if corner_words:
        text += [f"Corners: {corner_words}.", ""]
    text += [
        "### Rows of the specification",
        "",
        *specification,
        "",
        "### Rows of the project",
        "",
        *project,
        "",
        "A figure marked extracted comes from a testbench of the whole converter or of the power stage, "
        "in which the power stage is simulated from its extracted layout (capacitance only) and every other "
        "block from its schematic. A figure marked schematic comes from a block testbench. "
        "Where a row runs at more than two conditions at one corner, the cell gives the worst of them.",
        "",
        "The output noise is an estimate. ngspice has no periodic noise analysis, so the figure is the "
        "regulation comparator's `.noise` at its decision point, referred to the output.",
        "",
        "### Goals",
        "",
        *goals,
        "",
    ]
    reasons = specification_reasons + project_reasons + goal_reasons
    if reasons:
        text += ["### Rows not met or not measured", "",
                 "A pending row is measured and not met, and stands in `signoff/pending`.", "", *reasons, ""]
    return "\n".join(text) + "\n"


def splice(path, generated):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: datasheet not found")
    with open(path) as handle:
        text = handle.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path}: needs one line {BEGIN!r} and, after it, one line {END!r}")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    return head + BEGIN + "\n" + generated + END + tail


def parse(arguments):
    parser = argparse.ArgumentParser(description="Write the results tables of doc/datasheet.md from a sign-off run.")
    parser.add_argument("run", help="name of the run, as the datasheet cites it (for example 'run C')")
    parser.add_argument("--signoff-dir", default="build/signoff/anchor_ratio",
                        help="folder of the finished sign-off run (default build/signoff/anchor_ratio)")
    parser.add_argument("--config", default="signoff/anchor_ratio.toml", help="configuration of the run")
    parser.add_argument("--pending", default="signoff/pending", help="pending list")
    parser.add_argument("--root", default=ROOT, help="project root, against which includes are read")
    parser.add_argument("--datasheet", default="doc/datasheet.md", help="datasheet to update")
    parser.add_argument("--print", dest="print_only", action="store_true",
                        help="print the generated part and leave the datasheet alone")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        if not options.run.strip():
            raise DatasheetError("the run name is empty")
        if not os.path.isdir(options.signoff_dir):
            raise DatasheetError(f"{options.signoff_dir}: no such sign-off folder")

        # read the run and render the tables
        print(f"datasheet: reading {options.signoff_dir}", file=sys.stderr)
        config = read_config(options.config, options.root)
        generated = render(options.signoff_dir, options.run, config, read_pending(options.pending))

        # write them between the markers
        if options.print_only:
            sys.stdout.write(generated)
            return 0
        text = splice(options.datasheet, generated)
        with open(options.datasheet, "w") as handle:
            handle.write(text)
        print(f"datasheet: wrote the tables of {options.run} into {options.datasheet}", file=sys.stderr)
        return 0
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
