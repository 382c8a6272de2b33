#!/usr/bin/env python3
# Record writer

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = {0: ("PASS", "OPEN", "PARTIAL"), 1: ("FAIL",)}


class RecordError(Exception):
    pass


def progress(text):
    print(f"record: {text}", flush=True)


def read_report(out):
    path = out / "report.json"
    if not path.is_file():
        raise RecordError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON ({error})")
    missing = [key for key in ("version", "name", "verdict", "checks") if key not in report]
    if missing or "spec" not in report["checks"]:
        raise RecordError(f"{path} lacks {', '.join(missing) or 'the spec check'}")
    return report


def cells(line):
    return [cell.strip() for cell in line.strip()[1:-1].split("|")]


def read_table(out):
    path = out / "spec" / "table.md"
    if not path.is_file():
        raise RecordError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if not (line.startswith("|") and line.endswith("|")) or len(row) != len(TABLE_HEADER) or not row[0] or not row[-1]:
            raise RecordError(f"unparsed line in {path}: {line}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_values(out, names):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"no values at {path}")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise RecordError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
        values = {}
        for line in reader:
            if len(line) != len(VALUES_HEADER) or line[0] not in names or not line[1]:
                raise RecordError(f"unparsed line in {path}: {','.join(line)}")
            try:
                float(line[2])
            except ValueError:
                raise RecordError(f"unparsed value in {path}: {','.join(line)}")
            values.setdefault(line[0], {})[line[1]] = line[2]
    return values


def read_config(config, names):
    """The corners, and each row's corners and samples, from the configuration."""
    try:
        text = tomllib.loads(Path(config).read_text())
        corners = [corner["name"] for corner in text["corner"]]
        rows = {row["name"]: (row.get("corners", corners), row.get("samples", 0)) for row in text.get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{config} gives no corners or rows ({error})")
    if set(rows) != set(names):
        raise RecordError(f"{config} and the table list different rows")
    return corners, rows


def figure(values, rows, name, corner, place):
    if place in values.get(name, {}):
        return f"{float(values[name][place]):.5g}"
    return "no value" if corner in rows[name][0] else "not run here"


def revision():
    """The commit and whether the design or the records differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff", "records"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git could not name the revision ({error})")
    text = commit.stdout.strip()
    return text + (" with uncommitted changes" if changes.stdout.strip() else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def corner_tables(table_rows, values, corners, rows):
    """Each row's figure at each corner, then per corner a table of the sampled rows."""
    lines = []
    nominal = [row for row in table_rows if not rows[row["Row"]][1]]
    if nominal:
        body = [[row["Row"], row["Unit"]] + [figure(values, rows, row["Row"], corner, corner) for corner in corners]
                for row in nominal]
        lines += ["## Figures at each corner", ""] + table(["Row", "Unit"] + corners, body) + [""]

    # One table of samples for each corner
    sampled = [row for row in table_rows if rows[row["Row"]][1]]
    if sampled:
        lines += ["## Figures of each sample", ""]
        header = ["Sample"] + [f"{row['Row']} ({row['Unit']})" if row["Unit"] else row["Row"] for row in sampled]
        count = max(rows[row["Row"]][1] for row in sampled)
        for corner in corners:
            body = [[str(number)] + [figure(values, rows, row["Row"], corner, f"{corner} sample {number}")
                                     for row in sampled] for number in range(1, count + 1)]
            lines += [f"### {corner}", ""] + table(header, body) + [""]
    return lines[:-1]


def write(arguments):
    # Read the run and check it against the configuration
    out = Path(arguments.out)
    report = read_report(out)
    progress(f"read {out / 'report.json'}: SIGNOFF {report['verdict']}")
    if report["verdict"] not in VERDICTS.get(arguments.status, ()):
        raise RecordError(f"signoff exited with {arguments.status} but reports {report['verdict']}")
    rows = read_table(out)
    values = read_values(out, {row["Row"] for row in rows})
    corners, config_rows = read_config(arguments.config, [row["Row"] for row in rows])
    for name, (places, samples) in config_rows.items():
        if samples:
            places = [f"{corner} sample {number}" for corner in places for number in range(1, samples + 1)]
        if set(values.get(name, {})) - set(places):
            raise RecordError(f"row {name} has values at {sorted(set(values[name]) - set(places))}, outside its corners")
    for row in rows:
        if row["Worst"] and row["Row"] not in values:
            raise RecordError(f"row {row['Row']} has a worst figure but no values")

    # Read the hand-written part
    intro = Path(arguments.intro).read_text().splitlines()
    if not intro or not intro[0].startswith("# "):
        raise RecordError(f"{arguments.intro} does not start with a title")

    # Header and run
    lines = [intro[0], "",
             f"This file is generated by `{arguments.target}` with `records/record.py`. Edit `{arguments.intro}`,",
             f"`{arguments.config}` or the script, never this file.", "",
             "## Run", ""]
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines += table(["Item", "Value"], [
        ["command", f"`{arguments.run}`"],
        ["configuration", f"`{arguments.config}` ({report['name']})"],
        ["revision", revision()],
        ["date", now],
        ["signoff", report["version"]],
        ["wall time", f"{arguments.seconds} s"],
        ["verdict", f"SIGNOFF {report['verdict']}"]])
    lines += intro[1:]

    # Checks
    lines += ["", "## Checks", ""]
    body = []
    for name, check in report["checks"].items():
        texts = [f"{item['status']} {item['name']}: {item['text']}" for item in check.get("items", [])
                 if item.get("status") != "pass"]
        texts += [f"note: {note}" for note in check.get("notes", [])]
        body.append([name, check.get("status", "missing"), "<br>".join(texts)])
    lines += table(["Check", "Status", "Items that did not pass, and notes"], body)

    # Rows
    lines += ["", "## Rows", "",
              "Each row has one verdict over all its corners and samples, with its worst figure. The figures",
              "at each corner further down are the same run's values and carry no verdict of their own.", ""]
    lines += table(TABLE_HEADER, [[row[key] for key in TABLE_HEADER] for row in rows])
    lines += [""] + corner_tables(rows, values, corners, config_rows)
    Path(arguments.doc).write_text("\n".join(lines) + "\n")

    # Report the rows that were not met

    for row in rows:
        if not row["Status"].startswith("met"):
            progress(f"row {row['Row']}: {row['Status']}, worst {row['Worst'] or 'none'} at {row['Where'] or 'no corner'}")
    progress(f"wrote {arguments.doc} with {len(rows)} rows")


def main():
    parser = argparse.ArgumentParser(description="Write a record from a signoff run's folder.")
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("doc")
    parser.add_argument("--intro", required=True)
    parser.add_argument("--target", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--status", type=int, required=True)
    parser.add_argument("--seconds", type=int, required=True)
    arguments = parser.parse_args()
    try:
        write(arguments)
    except (RecordError, OSError) as error:
        print(f"record: failed, {error}", file=sys.stderr)
        sys.exit(1)
    except (KeyError, TypeError, AttributeError) as error:
        print(f"record: failed, the report is garbled ({error!r})", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
