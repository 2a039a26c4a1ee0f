"""Reading the run folders and the report that signoff leaves, for the datasheet's plots."""

import csv
import json
import math
import re
from pathlib import Path

# order of the sign-off corners in every plot; other corners follow by name
CORNERS = ["tt", "ss_cold", "ff_hot"]
DRAWN = ["pzc", "amp_ota", "amp_feedback"]


class RunError(Exception):
    pass


def corner_order(name):
    return (CORNERS.index(name), "") if name in CORNERS else (len(CORNERS), name)


def run_folders(out, bench):
    """Run folders of one bench under a signoff out folder, by folder name."""
    parent = Path(out) / "spec" / bench
    if not parent.is_dir():
        raise RunError(f"{parent} does not exist: no {bench} run in {out}")
    folders = {path.name: path for path in sorted(parent.iterdir()) if path.is_dir()}
    if not folders:
        raise RunError(f"{parent} holds no run folder")
    return folders


def split_point(name, key):
    """Corner and value of a folder named CORNER_KEY_VALUE (tt_code_16, ss_cold_sample_3)."""
    match = re.fullmatch(rf"([A-Za-z]\w*?)_{key}_(\d+)", name)
    if not match:
        raise RunError(f"run folder {name} is not named CORNER_{key}_N")
    return match[1], int(match[2])


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def printed(path, name):
    """The one value printed as 'name = number' in a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = pattern.findall(read_text(path))
    if len(found) != 1:
        raise RunError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is not finite")
    return value


def netlist_of(folder):
    """Which drawn blocks the run simulated from their layout, from its cells.spice."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by Magic$", text))
    if extracted >= set(DRAWN):
        return "extracted pzc and amp"
    if not extracted & set(DRAWN):
        return "schematic"
    return "extracted " + ", ".join(name for name in DRAWN if name in extracted)


def report(out):
    """report.json of a signoff run, with its figures."""
    path = Path(out) / "report.json"
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) or "verdict" not in data:
        raise RunError(f"{path} holds no verdict and figures")
    return data


def report_figure(data, name):
    value = data["figures"].get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"the report has no figure {name}")
    return float(value)


def table_values(out, row):
    """(where, value) pairs of one row in the spec/values.csv that signoff writes."""
    path = Path(out) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for line in lines:
        if line.get("row") != row:
            continue
        try:
            found.append((line["where"], float(line["value"])))
        except (KeyError, TypeError, ValueError):
            raise RunError(f"{path}: a {row} line is garbled") from None
    if not found:
        raise RunError(f"{path} has no {row} row")
    return found


def save(figure, png, script, inputs):
    """Writes the figure with a footer naming the script and what it read."""
    footer = f"{script} from {', '.join(str(path) for path in inputs)}"
    figure.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6, color="gray")
    figure.savefig(png, dpi=90, metadata={"Software": footer})
