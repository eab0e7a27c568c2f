#!/usr/bin/env python3
"""Datasheet specification table"""

import argparse
import hashlib
import json
import sys
import tomllib
from pathlib import Path

import runs

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import crossings_table

ROOT = Path(__file__).resolve().parents[2]
MODEL_BENCH = "model"


def read_config(path, root=ROOT):
    """Corners and rows of a signoff configuration, with its included files."""
    corners, rows, seen = [], [], set()

    def load(name):
        path = Path(root) / name
        if path in seen:
            raise ValueError(f"{path}: included twice")
        seen.add(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        included = config.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            load(other)
        corners.extend(corner["name"] for corner in config.get("corner", []))
        rows.extend(config.get("spec", []))

    load(path)
    if not corners or not rows:
        raise ValueError(f"{path}: no corners or no rows")
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise ValueError(f"{path}: a row without a name or a BENCH.NAME figure: {row}")
    return corners, rows


def read_report(path):
    """Signoff's version, verdict and input hashes from report.json."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        return {"version": report["version"], "verdict": report["verdict"], "inputs": report["inputs"],
                "spec": report["checks"]["spec"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: cannot read {error}") from None


def stale(inputs, root=ROOT):
    """The run's inputs that are missing or have changed since."""
    changed = []
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise ValueError(f"row {row['name']} has no limit")


def origin(bench, corners, spec_folder):
    """Where a row's figures come from: the model, or its bench's runs of the filter."""
    if bench == MODEL_BENCH:
        return "model"
    base = Path(spec_folder) / bench
    folders = []
    for corner in corners:
        folders += [base / corner] if (base / corner).is_dir() else []
        folders += sorted(base.glob(f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"{spec_folder}/{bench}: no run folder at {', '.join(corners)}")
    return runs.one_source(folders)


def build(corners, rows, values, verdicts, spec_folder):
    """One line for each row: its corners' figures, its limit, where it comes from and its verdict."""
    names = {row["name"] for row in rows}
    unknown = sorted({entry["row"] for entry in values} - names)
    if unknown:
        raise ValueError(f"values of rows that the configuration does not hold: {', '.join(unknown)}")
    lines = []
    for row in rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        expected = row.get("corners", corners)
        found = [entry for entry in values if entry["row"] == name]
        verdict = verdicts.get(name)
        if verdict is None:
            raise ValueError(f"row {name}: no verdict in the report, so the configuration is newer than the run")
        at = {entry["corner"] for entry in found}
        if at - set(expected):
            raise ValueError(f"row {name}: values at {', '.join(sorted(at - set(expected)))}, outside its corners")

        # A row with no value at all was not measured, and the report must not call it met.
        if not found:
            if verdict.startswith("met"):
                raise ValueError(f"row {name}: no values, yet the report says {verdict}")
            cells = {corner: ("not measured" if corner in expected else "") for corner in corners}
            status = "not measured" + (", pending" if "pending" in verdict else "")
            source = "model" if bench == MODEL_BENCH else "not measured"
        else:
            missing = [corner for corner in expected if corner not in at]
            if missing:
                raise ValueError(f"row {name}: no value at {', '.join(missing)}")
            cells = {corner: crossings_table.cell([entry for entry in found if entry["corner"] == corner])
                     for corner in corners}
            status = verdict
            source = origin(bench, expected, spec_folder)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append({"row": f"{name}{unit}", "about": row.get("about", ""), "limit": limit(row),
                      "cells": cells, "source": source, "status": status})
    return lines


def render(corners, lines, report, command, commit):
    run = f"``{command}`` (signoff {report['version']}) of commit {commit}"
    text = [
        f".. Generated by bench/datasheet/table.py in make datasheet, from {command} (signoff {report['version']})"
        f" of commit {commit}. Do not edit.",
        "",
        f"Every row below is from {run}, whose verdict is {report['verdict']}.",
        "A cell gives the row's figure at that corner, the range where the bench prints several values, or",
        "the range of the samples or the statistic of a mismatch row. An empty cell is a corner at which the",
        "row is not run. The last two columns say whether the figures come from the filter with its drawn",
        "core extracted, from the schematic alone or from the Verilog-A model, and give signoff's verdict on",
        "the row over every corner.",
        "",
    ]
    header = ["row", "condition", "limit"] + corners + ["from", "status"]
    body = [[line["row"], line["about"], line["limit"]] + [line["cells"][corner] for corner in corners]
            + [line["source"], line["status"]] for line in lines]
    text += runs.list_table(header, body)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the sign-off's folder, with report.json and spec/values.csv")
    parser.add_argument("output", type=Path)
    parser.add_argument("--config", default="signoff/bohlin.toml", help="the configuration, from the project's root")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    # Read the configuration and the run
    print(f"table: reading {args.config} and {args.folder}")
    corners, rows = read_config(args.config, args.root)
    report = read_report(args.folder / "report.json")
    changed = stale(report["inputs"], args.root)
    if changed:
        raise ValueError(f"the run is stale, since these inputs changed after it: {', '.join(changed)}")
    if not (args.folder / "spec" / "values.csv").is_file():
        raise ValueError(f"{args.folder}/spec/values.csv: no such file")
    values = crossings_table.read_values(args.folder / "spec" / "values.csv")
    verdicts, reasons = crossings_table.read_verdicts(args.folder / "report.json")

    # Lay out and write the table
    lines = build(corners, rows, values, verdicts, args.folder / "spec")
    args.output.write_text(render(corners, lines, report, args.command, args.commit))
    missing = sum(line["status"].startswith("not measured") for line in lines)
    print(f"table: wrote {args.output}, {len(lines)} rows at {len(corners)} corners, {missing} not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
