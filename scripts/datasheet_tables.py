#!/usr/bin/env python3
"""Results tables of the datasheet and the README from one sign-off run.

Reads the rows and limits of each configuration in signoff/, the figures that a run wrote
(build/signoff/NAME/spec/values.csv) and signoff/pending, and rewrites the text between the markers
<!-- NAME --> and <!-- end NAME --> in doc/datasheet.md (rows, key_parameters) and README.md (results).

    python3 scripts/datasheet_tables.py --run build/signoff --run-name "clean-clone CI run of commit abc1234"
"""

import argparse
import collections
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["salvage_frontend", "rectifier", "limiter"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# what each bench simulates
VIEWS = {
    "frontend": "extracted core",
    "supply_low": "extracted core",
    "supply_min": "extracted core",
    "supply_high": "extracted core",
    "pce": "extracted core",
    "limiter_loop": "extracted core",
    "backscatter": "extracted core",
    "notch": "extracted core",
    "tank_tune": "extracted core",
    "testpin": "extracted core, routed controller",
    "quiescent": "extracted core, routed controller",
    "powerup": "extracted core, routed controller",
    "limiter_clamp": "extracted limiter",
    "rectifier_budget": "extracted rectifier",
    "slicer_offset": "schematic",
    "model": "model",
    "model_divider": "model",
    "logic_bench": "RTL",
    "logic_reset": "RTL and gate netlist",
    "logic_flow": "routed controller",
}

# figures of the key-parameter table: row, with a name for the table
KEY_PARAMETERS = [
    ("supply_at_low_input", "VDD at 0.6 V input, 40 uA"),
    ("supply_at_high_input", "Peak VDD at 2.4 V input, 5 uA"),
    ("startup", "Start-up from cold to 1.2 V"),
    ("notch_supply_floor", "Lowest VDD in a notch"),
    ("notch_pulse_width", "Schmitt pulse width, 3 us notch"),
    ("backscatter_depth", "Backscatter depth"),
    ("quiescent_current", "Quiescent current at 1.5 V"),
    ("limiter_forced_supply_current", "Limiter current, VDD forced to 1.95 V"),
    ("limiter_clamp_mismatch", "Limiter clamp at 3 mA, 30 samples"),
    ("limiter_stability", "Limiter loop phase margin"),
    ("slicer_trip_offset", "Slicer trip point below its average, 30 samples"),
    ("test_pin_error", "Test pin against VDD/4, 30 samples"),
    ("tank_resonance", "Tank resonance"),
    ("conversion_efficiency", "Conversion efficiency"),
    ("model_agreement", "Model against the transistors at 0.6 V input"),
    ("logic_setup_slack", "Controller setup slack"),
    ("logic_hold_slack", "Controller hold slack"),
]

# rows of the README's table, the specification's own list first
README_ROWS = [
    "supply_at_low_input", "supply_at_high_input", "startup", "first_command", "backscatter_depth",
    "notch_pulse_count", "notch_pulse_width", "notch_supply_floor", "notch_rectifier_current",
    "test_pin_error", "quiescent_current",
    "model_agreement", "limiter_stability", "limiter_clamp_mismatch", "slicer_trip_offset",
    "logic_bench_mismatches", "logic_reset_unknowns", "logic_route_violations", "logic_setup_slack",
    "logic_hold_slack", "drawn_rectifier_budget", "drawn_clamp_at_3ma", "conversion_efficiency",
    "supply_at_lowest_input",
]


def fail(message):
    sys.exit("datasheet_tables: " + message)


def load_rows(name, path=None):
    """The [[spec]] rows of one configuration, those of the files it includes first."""
    path = path or os.path.join(ROOT, "signoff", name + ".toml")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include", [])
    rows = []
    for item in [include] if isinstance(include, str) else include:
        rows += load_rows(name, os.path.join(ROOT, item))
    rows += [dict(row, config=name) for row in config.get("spec", [])]
    return rows


def load_values(run, name):
    """Figures of one configuration's run: row -> corner -> list of (drive, value)."""
    path = os.path.join(run, name, "spec", "values.csv")
    if not os.path.exists(path):
        fail("missing " + path)
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["value"] in ("", None):
                continue
            where = record["where"].split()
            drive = next((item.split("=")[1] for item in where if item.startswith("drive=")), None)
            try:
                values[record["row"]][where[0]].append((drive, float(record["value"])))
            except ValueError:
                fail("%s: unparsed value '%s' of %s" % (path, record["value"], record["row"]))
    return values


def load_pending():
    keys = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    return "%.4g" % value


def margin(row, value):
    """Distance from value to the nearer limit, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if row.get("min") == row.get("max"):
        return "exactly %s%s" % (number(row["min"]), unit)
    if "min" in row and "max" in row:
        return "%s to %s%s" % (number(row["min"]), number(row["max"]), unit)
    if "min" in row:
        return "at least %s%s" % (number(row["min"]), unit)
    return "at most %s%s" % (number(row["max"]), unit)


def corner_text(row, entries):
    """One corner's figures: the worst of the samples, each drive apart."""
    by_drive = collections.OrderedDict()
    for drive, value in sorted(entries, key=lambda item: (item[0] or "")):
        by_drive.setdefault(drive, []).append(value)
    parts = []
    for drive, values in by_drive.items():
        if len(values) > 1 and "min" in row and "max" in row:
            text = "%s to %s" % (number(min(values)), number(max(values)))
        else:
            text = number(min(values, key=lambda value: margin(row, value)))
        parts.append(text)
    return " and ".join(parts)


def status(row, worst, pending):
    key = "%s:spec:%s" % (row["config"], row["name"])
    if worst is None:
        text = "not measured"
    elif worst >= 0:
        text = "met"
    else:
        text = "missed, pending" if key in pending else "missed"
    return text + (" (stretch)" if row.get("stretch") else "")


def row_table(rows, values, pending):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Margin | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = values[row["config"]].get(row["name"], {})
        cells = [corner_text(row, figures[corner]) if corner in figures else "" for corner in CORNERS]
        every = [value for entries in figures.values() for _, value in entries]
        worst = min((margin(row, value) for value in every), default=None)
        drives = sorted({drive for entries in figures.values() for drive, _ in entries if drive})
        about = row.get("about", row["name"])
        if drives:
            about += " (drive %s)" % " and ".join(drives)
        view = VIEWS.get(row["figure"].split(".")[0])
        if view is None:
            fail("no view is known for bench %s" % row["figure"].split(".")[0])
        unit = " " + row["unit"] if row.get("unit") else ""
        margin_text = "" if worst is None else number(worst) + unit
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
            about, limit_text(row), *cells, margin_text, view, status(row, worst, pending)))
    return lines


def key_table(rows, values):
    by_name = {row["name"]: row for row in rows}
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | View |", "|---|---|---|---|---|---|"]
    for name, title in KEY_PARAMETERS:
        row = by_name[name]
        figures = values[row["config"]].get(name)
        if not figures:
            fail("the run has no figure of " + name)
        every = [value for entries in figures.values() for _, value in entries]
        typical = [value for _, value in figures.get("tt", [])]
        typical_text = number(sum(typical) / len(typical)) if len(typical) == 1 else (
            "%s to %s" % (number(min(typical)), number(max(typical))) if typical else "")
        lines.append("| %s | %s | %s | %s | %s | %s |" % (
            title, number(min(every)), typical_text, number(max(every)), row.get("unit", ""),
            VIEWS[row["figure"].split(".")[0]]))
    return lines


def readme_table(rows, values, pending):
    by_name = {row["name"]: row for row in rows}
    table = row_table([by_name[name] for name in README_ROWS], values, pending)
    # the README keeps the figures and the status, and leaves the margin and view to the datasheet
    lines = []
    for line in table:
        cells = line.split("|")[1:-1]
        lines.append("|" + "|".join(cells[:5] + cells[7:]) + "|")
    return lines


def replace(path, marker, lines, source):
    with open(path) as handle:
        text = handle.read()
    start = "<!-- %s -->" % marker
    end = "<!-- end %s -->" % marker
    if text.count(start) != 1 or text.count(end) != 1:
        fail("%s must hold %s and %s once each" % (path, start, end))
    block = "%s\n%s\n\n%s\n%s" % (start, source, "\n".join(lines), end)
    text = re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)
    with open(path, "w") as handle:
        handle.write(text)
    print("datasheet_tables: wrote %s into %s" % (marker, os.path.relpath(path, ROOT)))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--run-name", required=True, help="the run, as the documents name it")
    args = parser.parse_args()

    rows = []
    for name in CONFIGS:
        rows += load_rows(name)
        if not any(row["config"] == name for row in rows):
            fail("signoff/%s.toml has no row" % name)
    values = {name: load_values(args.run, name) for name in CONFIGS}
    pending = load_pending()
    print("datasheet_tables: %d rows from %s" % (len(rows), args.run))

    source = "Figures of the %s, generated by scripts/datasheet_tables.py (do not edit by hand)." % args.run_name
    datasheet = os.path.join(ROOT, "doc", "datasheet.md")
    replace(datasheet, "rows", row_table(rows, values, pending), source)
    replace(datasheet, "key_parameters", key_table(rows, values), source)
    replace(os.path.join(ROOT, "README.md"), "results", readme_table(rows, values, pending), source)


if __name__ == "__main__":
    main()
