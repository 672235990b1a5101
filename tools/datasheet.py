#!/usr/bin/env python3
"""Datasheet tables and plots from the last signoff runs"""

import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COLUMNS = ("row", "where", "value", "unit", "netlist")
Value = namedtuple("Value", "row where value unit netlist")

# Benches whose figures hold no transistor of the drawn core
FIXED_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed netlist"}
CELL_FIGURES = ("area_um2", "width_um", "height_um")
EXTRACTED_MARK = "core, extracted"

PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
POISSON_SWEPT = re.compile(r"Window swept on the transistors: ([-+0-9.eE]+) ns")
POISSON_WINDOW = re.compile(r"([-+0-9.eE]+) \+- ([-+0-9.eE]+)")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                        r"(?:_sample_(?P<sample>\d+))?$")
WINDOW_LINE = re.compile(r"^skew (-?[0-9.]+) ns, overlap (-?[0-9.]+) ns: (?:STROBE after (-?[0-9.]+) ns|none)$")
MODEL_KEYS = ("corner", "unit_a", "levels_units", "out_main_v", "model_out_main_v", "window_swept_ns")


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# Configurations

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def included_files(data):
    includes = data.get("include", [])
    return [includes] if isinstance(includes, str) else includes


def read_config(path, root=ROOT):
    """Corners, rows, benches and cells of one configuration with its included files."""
    data = read_toml(path)
    parts = [read_toml(os.path.join(root, include)) for include in included_files(data)] + [data]
    config = {
        "name": os.path.splitext(os.path.basename(path))[0],
        "path": shown(path),
        "kind": next((part["kind"] for part in parts if "kind" in part), ""),
        "corners": [], "specs": [], "benches": {}, "cells": {},
    }
    for part in parts:
        config["corners"] += [corner["name"] for corner in part.get("corner", [])]
        config["specs"] += part.get("spec", [])
        config["benches"].update({bench["name"]: bench for bench in part.get("bench", [])})
        config["cells"].update({cell["name"]: cell for cell in part.get("cell", [])})
    return config


def config_paths(folder):
    """Every configuration in folder, leaving out the files that others include."""
    paths = sorted(glob.glob(os.path.join(folder, "*.toml")))
    included = set()
    for path in paths:
        included |= {os.path.basename(include) for include in included_files(read_toml(path))}
    return [path for path in paths if os.path.basename(path) not in included]


def read_pending(path):
    """[(key, reason)] of the pending list; an absent list holds nothing."""
    if not os.path.isfile(path):
        return []
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            key, *reason = line.split(None, 1)
            rows.append((key, reason[0].strip() if reason else ""))
    return rows


def pending_reason(pending, config_name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def shorten(reason, limit=100):
    """The first clause of a pending reason without its asides, cut at a word within limit characters."""
    text = reason
    while re.search(r"\([^()]*\)", text):
        text = re.sub(r"\s*\([^()]*\)", "", text)
    text = text.split("; ")[0].strip()
    if len(text) <= limit:
        return text
    return text[:limit].rsplit(" ", 1)[0].rstrip(",:") + " ..."


# Run outputs

def read_values(path):
    """Every judged figure of values.csv; a missing column or an unparsed number is an error."""
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise DatasheetError(f"{path}:1: empty, no header line")
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise DatasheetError(f"{path}:1: no column {', '.join(missing)} in the header")
        index = {column: header.index(column) for column in COLUMNS}
        for record in reader:
            line = reader.line_num
            if not record:
                continue
            if len(record) != len(header):
                raise DatasheetError(f"{path}:{line}: {len(record)} fields against {len(header)} columns")
            fields = {column: record[index[column]].strip() for column in COLUMNS}
            try:
                figure = float(fields["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value '{fields['value']}' is not a number") from None
            if not math.isfinite(figure):
                raise DatasheetError(f"{path}:{line}: value '{fields['value']}' is not a finite number")
            if not fields["row"] or not fields["where"]:
                raise DatasheetError(f"{path}:{line}: no row or no place")
            fields["value"] = figure
            values.append(Value(**fields))
    return values


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}:{error.lineno}: not JSON, {error.msg}") from None


def read_report(path):
    """(verdict, {check: status}, {row: spec item}) of report.json."""
    report = read_json(path)
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}:1: not a report object")
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' key")
    if not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: 'checks' is not an object")
    checks, items = {}, {}
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"{path}: check '{name}' has no status")
        checks[name] = check["status"]
    for item in report["checks"].get("spec", {}).get("items", []):
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: a spec item has no name or no status")
        items[item["name"]] = item
    return report["verdict"], checks, items


def read_table_statuses(path):
    """{row title: status} of spec/table.md, which alone judges the stretch rows."""
    statuses = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}:1: no Row or no Status column")
    for line_number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(cells)} cells against {len(header)} columns")
        statuses[cells[header.index("Row")]] = cells[header.index("Status")]
    return statuses


def read_run(out_folders, config):
    """The last run of a configuration in the first folder that holds one, or None."""
    folder = next((os.path.join(out, config["name"]) for out in out_folders
                   if os.path.isfile(os.path.join(out, config["name"], "report.json"))), None)
    if folder is None:
        return None
    verdict, checks, items = read_report(os.path.join(folder, "report.json"))
    values_path = os.path.join(folder, "spec", "values.csv")
    table_path = os.path.join(folder, "spec", "table.md")
    return {
        "folder": folder, "verdict": verdict, "checks": checks, "items": items,
        "values": read_values(values_path) if os.path.isfile(values_path) else [],
        "values_path": values_path if os.path.isfile(values_path) else None,
        "table": read_table_statuses(table_path) if os.path.isfile(table_path) else {},
    }


# Table cells

def corner_of(where):
    return where.split()[0]


def corner_spans(values):
    """{corner: (least, greatest)} over every value of one row."""
    spans = {}
    for value in values:
        corner = corner_of(value.where)
        least, greatest = spans.get(corner, (value.value, value.value))
        spans[corner] = (min(least, value.value), max(greatest, value.value))
    return spans


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def figure_text(span, spec):
    """The worst of a one-sided row, or the range where both ends matter."""
    least, greatest = span
    if ("min" in spec) != ("max" in spec):
        return number(least if "min" in spec else greatest)
    if number(least) == number(greatest):
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return "none, printed"


def conditions_text(spec):
    parts = []
    for key, setting in spec.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        unit = {"temp": " C", "vdd": " V"}.get(key, "")
        parts.append(f"{key} " + " and ".join(f"{number(item)}{unit}" for item in settings))
    if spec.get("samples"):
        parts.append(f"{spec['samples']} mismatch samples")
    return ", ".join(parts)


def status_text(spec, item, has_values, reason, table_status=None):
    """Met, missed or not run, from the report or else the run's table; a pending row carries its
    shortened reason."""
    if not has_values:
        status = "not run"
    elif item is None:
        words = (table_status or "").split()
        status = {"met": "met", "missed": "missed", "measured": "printed"}.get(words[0] if words else "",
                                                                            "not judged")
    elif item["status"] == "pass":
        status = "met"
    elif item["status"] == "fail":
        where = re.search(r"\) at (.+?)(?:;|$)", item.get("text", ""))
        status = f"missed at {where.group(1)}" if where else "missed"
    else:
        status = item["status"]
    if spec.get("stretch"):
        status += ", stretch"
    if reason:
        status += f"; pending: {shorten(reason)}"
    return status


def bench_source(config, bench, run, netlists):
    """Where a bench's figures come from: model, RTL, routed netlist, drawn layout, or transistors."""
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    if bench == "layout":
        return "drawn layout"
    headers = []
    if run:
        for path in sorted(glob.glob(os.path.join(run["folder"], "spec", bench, "*", "cells.spice"))):
            with open(path) as handle:
                headers.append("".join(handle.readline() for _ in range(3)))
    if headers:
        return "extracted core" if all(EXTRACTED_MARK in header for header in headers) else "schematic"
    if "extracted" in netlists:
        return "extracted core"
    core = config["cells"].get("core", {})
    drawn = config["kind"] == "analog" or "extracted" in core
    return "extracted core" if drawn else "schematic"


def table_rows(config, run, pending):
    """One entry for each row of a configuration, in the order of its files."""
    values = run["values"] if run else []
    items = run["items"] if run else {}
    table = run["table"] if run else {}
    known = {spec["name"] for spec in config["specs"]}
    for row in sorted({value.row for value in values} - known):
        say(f"{config['name']}: row {row} of the run is not in {config['path']}, left out")
    rows = []
    for spec in config["specs"]:
        bench, _, figure = spec["figure"].partition(".")
        if figure in CELL_FIGURES and bench in config["cells"]:
            bench = "layout"
        own = [value for value in values if value.row == spec["name"]]
        spans = corner_spans(own)
        held = spec.get("corners", config["corners"])
        cells = {}
        for corner in config["corners"] + sorted(set(spans) - set(config["corners"])):
            if corner in spans:
                cells[corner] = figure_text(spans[corner], spec)
            else:
                cells[corner] = "not run" if corner in held else "n/a"
        reason = pending_reason(pending, config["name"], spec["name"])
        unit = spec.get("unit") or next((value.unit for value in own if value.unit), "")
        rows.append({
            "name": spec["name"],
            "about": spec.get("about", ""),
            "conditions": conditions_text(spec),
            "limit": limit_text(spec),
            "unit": unit,
            "cells": cells,
            "status": status_text(spec, items.get(spec["name"]), bool(own), reason,
                                  table.get(spec.get("about") or spec["name"])),
            "source": bench_source(config, bench, run, {value.netlist for value in own}),
            "bench": bench,
        })
    return rows


# reStructuredText

def escape(text):
    return re.sub(r"([*`|\\])", r"\\\1", text)


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for record in [header] + body:
        for index, cell in enumerate(record):
            lead = "   * - " if index == 0 else "     - "
            # Escape a cell of punctuation alone (a unit such as %), which docutils takes for a transition
            if cell and not any(character.isalnum() for character in cell):
                cell = "\\" + cell
            lines.append((lead + cell).rstrip())
    return lines + [""]


def config_table(config, run, rows):
    corners = list(rows[0]["cells"]) if rows else config["corners"]
    header = ["Row", "Limit", "Unit"] + corners + ["Status", "Source", "Bench"]
    body = []
    for row in rows:
        description = escape(row["about"])
        if row["conditions"]:
            description += f" ({escape(row['conditions'])})"
        name = f"``{row['name']}``" + (f": {description}" if description else "")
        body.append([name, row["limit"], escape(row["unit"])] + [row["cells"][corner] for corner in corners]
                    + [escape(row["status"]), row["source"], row["bench"]])
    verdict = run["verdict"] if run else "not run"
    return list_table(f"{config['name']} (``{config['path']}``), verdict {verdict}", header, body)


def runs_table(entries):
    body = []
    for config, run in entries:
        if run is None:
            body.append([config["name"], "not run", "none", "no report.json"])
            continue
        failed = [f"{name} ({status})" for name, status in sorted(run["checks"].items())
                  if status not in ("pass", "n/a")]
        body.append([config["name"], run["verdict"], ", ".join(failed) if failed else "none",
                     f"``{shown(run['folder'])}``"])
    return list_table("Runs", ["Configuration", "Verdict", "Checks not passed", "Run folder"], body)


def open_items_table(pending):
    body = [[f"``{key}``", escape(shorten(reason))] for key, reason in pending if ":spec:" not in key]
    if not body:
        return []
    return list_table("Open items of the project", ["Item", "State"], body)


def figure_block(path, tables_path, sentence):
    relative = os.path.relpath(path, os.path.dirname(os.path.abspath(tables_path)))
    return [f".. figure:: {relative}", "   :width: 640px", "", f"   {sentence}", ""]


# Window curves

def read_window_log(path):
    """[(skew_ns, latency_ns or None)] from the pair lines of a window post.log."""
    pairs = []
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, the window run has no post.log")
    with open(path) as handle:
        for line in handle:
            match = WINDOW_LINE.match(line.strip())
            if match:
                latency = float(match.group(3)) if match.group(3) is not None else None
                pairs.append((float(match.group(1)), latency))
    if not pairs:
        raise DatasheetError(f"{path}: no skew lines")
    return pairs


def run_label(folder_name):
    match = RUN_FOLDER.match(folder_name)
    parts = [match.group("corner")]
    if match.group("temp"):
        parts.append(f"{match.group('temp')} C")
    if match.group("vdd"):
        parts.append(f"{match.group('vdd')} V")
    if match.group("sample"):
        parts.append(f"sample {match.group('sample')}")
    return ", ".join(parts)


def window_curves(entries):
    """[(label, skews, latencies)] from every window bench folder of the runs read."""
    curves = []
    for config, run in entries:
        if run is None or "window" not in config["benches"]:
            continue
        order = {corner: index for index, corner in enumerate(config["corners"])}
        folders = sorted(glob.glob(os.path.join(run["folder"], "spec", "window", "*")),
                         key=lambda folder: (order.get(RUN_FOLDER.match(os.path.basename(folder)).group("corner"),
                                                       len(order)), folder))
        for folder in folders:
            pairs = read_window_log(os.path.join(folder, "post.log"))
            skews = sorted({skew for skew, _ in pairs})
            latencies = []
            for skew in skews:
                seen = [latency for pair_skew, latency in pairs if pair_skew == skew]
                latencies.append(max(seen) if all(latency is not None for latency in seen) else None)
            curves.append((run_label(os.path.basename(folder)), skews, latencies))
    return curves


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    pyplot().close(figure)


def plot_window(curves, window_min, latency_max, path):
    """Latency of the later pair order at each skew, each curve ending at its last skew with STROBE."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for label, skews, latencies in curves:
        shown = []
        for skew, latency in zip(skews, latencies):
            if latency is None:
                break
            shown.append((skew, latency))
        window = shown[-1][0] if shown else float("nan")
        axes.plot([point[0] for point in shown], [point[1] for point in shown], marker="o", markersize=3,
                  label=f"{label}, window {number(window)} ns")
    axes.axhline(latency_max, color="black", linestyle="--", linewidth=1)
    axes.axvline(window_min, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("skew between the two pulses (ns)")
    axes.set_ylabel("second current edge to STROBE (ns)")
    axes.set_title(f"STROBE against skew (dashed: latency limit, dotted: least window)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


# Threshold errors

def sample_key(where):
    temp = re.search(r"temp=(-?[0-9.]+)", where)
    sample = re.search(r"sample (\d+)", where)
    return (float(temp.group(1)) if temp else 0.0, int(sample.group(1)) if sample else 0)


def row_samples(values, row):
    """{where: value} of one row, one value for each mismatch sample."""
    samples = {}
    for value in values:
        if value.row == row:
            if value.where in samples:
                raise DatasheetError(f"row {row} has more than one value at {value.where}")
            samples[value.where] = value.value
    return samples


def threshold_series(values):
    """(places in order, {row: [value]}) of the four threshold rows, paired by sample."""
    rows = ("threshold_one_untrimmed", "threshold_one", "threshold_strobe_untrimmed", "threshold_strobe")
    samples = {row: row_samples(values, row) for row in rows}
    missing = [row for row in rows if not samples[row]]
    if missing:
        raise DatasheetError(f"no values of {', '.join(missing)}")
    places = sorted(samples["threshold_one"], key=sample_key)
    for row in rows:
        if set(samples[row]) != set(places):
            raise DatasheetError(f"row {row} is not at the samples of threshold_one")
    return places, {row: [samples[row][place] for place in places] for row in rows}


def plot_threshold(places, one_before, one_after, strobe_before, strobe_after, limit, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    index = list(range(1, len(places) + 1))
    groups = {}
    for position, place in zip(index, places):
        groups.setdefault(sample_key(place)[0], []).append(position)
    samples = [sample_key(place)[1] for place in places]
    step = 5 if max(len(positions) for positions in groups.values()) >= 5 else 1
    ticks = [position for position, sample in zip(index, samples) if sample % step == 0]
    labels = [str(samples[position - 1]) for position in ticks]
    for panel, name, before, after in ((axes[0], "ONE", one_before, one_after),
                                       (axes[1], "STROBE", strobe_before, strobe_after)):
        panel.scatter(index, before, facecolors="none", edgecolors="grey", s=16, label="before trim")
        panel.scatter(index, after, color="tab:blue", s=16, label="after trim")
        for bound in (-limit, limit):
            panel.axhline(bound, color="black", linestyle="--", linewidth=1)
        for temp, positions in groups.items():
            if positions[0] > 1:
                panel.axvline(positions[0] - 0.5, color="grey", linewidth=0.8)
            panel.text((positions[0] + positions[-1]) / 2, 0.98, f"{number(temp)} C", ha="center", va="top",
                       transform=panel.get_xaxis_transform(), fontsize=8)
        panel.set_title(f"{name} threshold", fontsize=10)
        panel.set_xticks(ticks, labels)
        panel.set_xlabel("mismatch sample")
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("threshold error (unit currents)")
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=2, fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=PLOT_DPI)
    pyplot().close(figure)


# Model curves

def read_model_params(path):
    """The transfer curves and swept window that the model bench writes for one corner."""
    params = read_json(path)
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise DatasheetError(f"{path}: no key {', '.join(missing)}")
    lengths = {len(params[key]) for key in ("levels_units", "out_main_v", "model_out_main_v")}
    if len(lengths) != 1 or 0 in lengths:
        raise DatasheetError(f"{path}: levels_units, out_main_v and model_out_main_v differ in length or are empty")
    try:
        for key in ("levels_units", "out_main_v", "model_out_main_v"):
            params[key] = [float(item) for item in params[key]]
        params["unit_a"] = float(params["unit_a"])
        params["window_swept_ns"] = float(params["window_swept_ns"])
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: a model figure is not a number") from None
    return params


def plot_transfer(curves, path):
    """curves: [(corner, levels_units, transistor_v, model_v)]."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for index, (corner, levels, transistor, model) in enumerate(curves):
        color = f"C{index}"
        levels, transistor, model = zip(*sorted(zip(levels, transistor, model)))
        axes.plot(levels, model, color=color, linewidth=1.2, label=f"{corner}, model")
        axes.plot(levels, transistor, color=color, marker="o", markersize=4, linestyle="none",
                  label=f"{corner}, extracted core")
    axes.set_xlabel("input current (unit currents)")
    axes.set_ylabel("OUT_MAIN (V)")
    axes.set_title("Main TIA transfer", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def read_poisson(path):
    """Rates, model windows, their statistical errors, replay windows (ns) and the swept window of the
    record that make poisson writes."""
    rates, windows, errors, replays, swept = [], [], [], [], None
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            match = POISSON_SWEPT.match(line)
            if match:
                swept = float(match.group(1))
                continue
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not line.startswith("|") or len(cells) < 8 or not cells[0][:1].isdigit():
                continue
            match = POISSON_WINDOW.fullmatch(cells[5])
            try:
                if not match:
                    raise ValueError(cells[5])
                rates.append(float(cells[0]))
                windows.append(float(match.group(1)))
                errors.append(float(match.group(2)))
                replays.append(float(cells[6]))
            except ValueError as error:
                raise DatasheetError(f"{path}:{line_number}: unreadable rate line ({error})") from None
    if not rates:
        raise DatasheetError(f"{path}: no rate lines")
    if swept is None:
        raise DatasheetError(f"{path}: no swept window")
    return rates, windows, errors, replays, swept


def plot_poisson(rates, windows, errors, replays, swept, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.errorbar(rates, windows, yerr=errors, fmt="o", markersize=4, capsize=3,
                  label="model, Poisson streams")
    axes.plot(rates, replays, "s", markersize=4, fillstyle="none", label="replay at the swept window")
    axes.axhline(swept, color="black", linestyle="--", linewidth=1, label=f"swept, {number(swept)} ns")
    if max(rates) > 20 * min(rates):
        axes.set_xscale("log")
    axes.set_xlabel("pixel rate (MHz)")
    axes.set_ylabel("coincidence window (ns)")
    axes.set_title("Statistical window against rate", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# Plots

def limit_of(config, row, key):
    if config is None:
        raise DatasheetError("no configuration signoff/coincidence.toml")
    for spec in config["specs"]:
        if spec["name"] == row and key in spec:
            return spec[key]
    raise DatasheetError(f"{config['path']} has no {key} for row {row}")


def source_words(source):
    return {"extracted core": "the extracted core", "schematic": "the schematic"}.get(source, source)


def window_plan(entries, coincidence, run_text):
    curves = window_curves(entries)
    if not curves:
        return "no window bench run with a post.log"
    held = [(config, run) for config, run in entries if run is not None and "window" in config["benches"]]
    sources = " and ".join(source_words(source) for source in
                           sorted({bench_source(config, "window", run, set()) for config, run in held}))
    names = " and ".join(config["name"] for config, _ in held)
    window_min = limit_of(coincidence, "window", "min")
    latency_max = limit_of(coincidence, "latency", "max")
    return (lambda path: plot_window(curves, window_min, latency_max, path),
            f"Latency of STROBE against the skew of a pair of pulses, the slower of the two pair orders at "
            f"each skew, from every window bench run of {names} in {escape(run_text)}, on {sources}. "
            f"Each curve ends at its window, the last skew at which both orders still gave STROBE.")


def threshold_plan(coincidence, row_run, run_text):
    if row_run is None:
        return "no run of coincidence"
    try:
        places, series = threshold_series(row_run["values"])
    except DatasheetError as error:
        return f"{row_run['values_path'] or 'no values.csv'}: {error}"
    source = source_words(bench_source(coincidence, "threshold", row_run, set()))
    limit = limit_of(coincidence, "threshold_one", "max")
    return (lambda path: plot_threshold(places, series["threshold_one_untrimmed"], series["threshold_one"],
                                        series["threshold_strobe_untrimmed"], series["threshold_strobe"],
                                        limit, path),
            f"Threshold error of every mismatch sample before and after trim, from the threshold bench of "
            f"{escape(run_text)} on {source}, against the limit of +-{number(limit)} unit currents.")


def transfer_plan(models, run_text):
    if not models:
        return "no model_params.json in the model bench folders of the coincidence run"
    curves = [(params["corner"], params["levels_units"], params["out_main_v"], params["model_out_main_v"])
              for params in models]
    return (lambda path: plot_transfer(curves, path),
            f"OUT_MAIN against the input current at each corner, from the model bench of {escape(run_text)}. "
            f"The points come from the extracted core and the lines from the model.")


def poisson_plan(models, run_text, poisson_path):
    record = shown(poisson_path)
    if not os.path.isfile(poisson_path):
        return f"no {record} (make poisson)"
    rates, windows, errors, replays, swept = read_poisson(poisson_path)
    return (lambda path: plot_poisson(rates, windows, errors, replays, swept, path),
            f"Window scored from seeded Poisson pixel streams on the model against the pixel rate, with its "
            f"statistical error, and the same score of an event-level replay of the same triggers at the "
            f"window swept on the extracted core (the line), from make poisson at tt (``{record}``).")


def plan_plots(entries, run_text, poisson_path):
    """[(name, (draw, sentence) or the reason why it is not available)], every input read."""
    configs = {config["name"]: (config, run) for config, run in entries}
    coincidence, row_run = configs.get("coincidence", (None, None))
    order = {corner: index for index, corner in enumerate(coincidence["corners"] if coincidence else [])}
    params_paths = []
    if row_run is not None:
        params_paths = glob.glob(os.path.join(row_run["folder"], "spec", "model", "*", "model_params.json"))
    models = sorted((read_model_params(path) for path in params_paths),
                    key=lambda params: (order.get(params["corner"], len(order)), params["corner"]))
    return [
        ("window.png", window_plan(entries, coincidence, run_text)),
        ("threshold.png", threshold_plan(coincidence, row_run, run_text)),
        ("transfer.png", transfer_plan(models, run_text)),
        ("poisson.png", poisson_plan(models, run_text, poisson_path)),
    ]


def draw_plots(plans, plots_folder, tables_path):
    """(rst lines, names of the plots not available); a plot without its input is removed."""
    os.makedirs(plots_folder, exist_ok=True)
    blocks, absent = [], []
    for name, plan in plans:
        path = os.path.join(plots_folder, name)
        if isinstance(plan, str):
            if os.path.exists(path):
                os.remove(path)
            say(f"not available: {name}, {plan}")
            absent.append(name)
            blocks += [f"The plot ``{name}`` is not available: {escape(plan)}.", ""]
            continue
        draw, sentence = plan
        draw(path)
        say(f"wrote {shown(path)} ({os.path.getsize(path) // 1024} kB)")
        blocks += figure_block(path, tables_path, sentence)
    return blocks, absent


# Main

def write_tables(path, run_text, entries, row_tables, pending, plot_blocks):
    lines = [
        ".. Generated by tools/datasheet.py (make datasheet) from " + run_text + ".",
        "   Do not edit this file by hand. Run make datasheet again.",
        "",
        f"The figures below come from {escape(run_text)}. Each cell holds the worst value at that corner "
        "over its temperatures and mismatch samples, or the range where the row has both a lower and an "
        "upper limit or none. \"not run\" marks a figure that the run did not produce, and \"n/a\" a corner "
        "at which the row is not specified. Rows in ``signoff/pending`` carry their reason.",
        "",
    ]
    lines += runs_table(entries)
    for table in row_tables:
        lines += table
    lines += open_items_table(pending)
    lines += ["Curves", "~~~~~~", ""] + plot_blocks
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from the last signoff runs")
    parser.add_argument("--signoff-out", nargs="+", default=[os.path.join(ROOT, "build", "signoff")],
                        help="signoff output folders; each configuration is read from the first that holds it")
    parser.add_argument("--run", default=None, help="words naming the run, for the generated text")
    parser.add_argument("--configs", default=os.path.join(ROOT, "signoff"))
    parser.add_argument("--tables", default=os.path.join(ROOT, "doc", "datasheet_tables.rst"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--poisson", default=os.path.join(ROOT, "doc", "records", "poisson.txt"))
    args = parser.parse_args(argv)
    out_folders = [os.path.abspath(folder) for folder in args.signoff_out]
    run_text = args.run or "the last signoff run of each configuration in " + \
        " and ".join(shown(folder) for folder in out_folders)

    try:
        # read every configuration and its last run
        pending = read_pending(os.path.join(args.configs, "pending"))
        entries = []
        for path in config_paths(args.configs):
            config = read_config(path)
            run = read_run(out_folders, config)
            if run is None:
                say(f"{config['name']}: no report.json in the signoff output, every row not run")
            else:
                say(f"{config['name']}: verdict {run['verdict']}, {len(run['values'])} values "
                    f"in {shown(run['folder'])}")
            entries.append((config, run))

        # build the row tables
        row_tables, counts = [], {"met": 0, "missed": 0, "not run": 0, "printed": 0, "other": 0}
        for config, run in entries:
            rows = table_rows(config, run, pending)
            row_tables.append(config_table(config, run, rows))
            for row in rows:
                status = row["status"].split(";")[0].split(",")[0]
                key = "missed" if status.startswith("missed") else status if status in counts else "other"
                counts[key] += 1
            say(f"{config['name']}: {len(rows)} rows")

        # read the plot inputs, then draw the plots and write the tables
        plans = plan_plots(entries, run_text, args.poisson)
        plot_blocks, absent = draw_plots(plans, args.plots, args.tables)
        write_tables(args.tables, run_text, entries, row_tables, pending, plot_blocks)
        say(f"wrote {shown(args.tables)}")
    except (DatasheetError, OSError, ImportError) as error:
        say(f"FAILED, {error}")
        return 1

    total = sum(counts.values())
    plots = 4 - len(absent)
    missing = f", not available: {', '.join(absent)}" if absent else ""
    say(f"done, {total} rows ({counts['met']} met, {counts['missed']} missed, {counts['not run']} not run, "
        f"{counts['printed']} printed, {counts['other']} other), {plots} of 4 plots{missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
