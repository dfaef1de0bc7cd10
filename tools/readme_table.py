#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readme_table.py  README results table from a signoff run
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
VALUES  = ROOT / "build/signoff/ouruwb/spec/values.csv"
CONFIG  = ROOT / "signoff/ouruwb.toml"
README  = ROOT / "README.md"
RUN     = "signoff run signoff/ouruwb.toml"
BEGIN   = "<!-- results:begin -->"
END     = "<!-- results:end -->"
MARGIN_BEGIN = "<!-- margins:begin -->"
MARGIN_END   = "<!-- margins:end -->"
COLUMNS = ("row", "where", "value", "netlist")

POINT_UNITS = {"temp": "C", "vdd": "V"}
POINT_WIDTH = 12                       # widest point label


class TableError(Exception):
    pass


# -- reading -----------------------------------------------------------------

def read_rows(config):
    """Corner names (the locked ones, then the project's own), the locked rows followed by the
    project's own rows, and whether the configuration names a layout (its 'configured' netlists
    are then extractions)."""
    own = tomllib.loads(config.read_text())
    if "include" not in own:
        raise TableError(f"{config} includes no limits file")
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"] + own.get("corner", [])]
    drawn = bool(own.get("library", {}).get("layout")) or any(cell.get("layout") for cell in own.get("cell", []))
    return corners, limits["spec"] + [dict(row, own=True) for row in own.get("spec", [])], drawn


def netlist_label(netlist, drawn):
    """The label of a values.csv line: schematic or extracted."""
    if netlist == "schematic" or (netlist == "configured" and not drawn):
        return "schematic"
    if netlist == "configured":
        return "extracted"
    raise TableError(f"netlist {netlist!r} is neither 'configured' nor 'schematic'")


def read_values(path):
    """{row name: [(where, value, netlist)]}, values as floats and None where not measured."""
    if not path.is_file():
        raise TableError(f"{path} is missing; run `make check` first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(COLUMNS) <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not {','.join(COLUMNS)},...")
        for record in reader:
            if None in record.values() or None in record:
                raise TableError(f"{path}: line {reader.line_num} has the wrong number of fields")
            text = record["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise TableError(f"{path}: line {reader.line_num}, {text!r} is not a number") from None
            if value is not None and math.isnan(value):
                value = None                                       # failed run, as if absent
            found.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return found


def parse_where(where):
    """(corner, {key: value}) of a 'where' field: "ss", "tt sample 3" or "ff temp=85 vdd=1.98"."""
    words = where.split()
    if not words:
        raise TableError("a line has an empty 'where'")
    corner, point, rest = words[0], {}, words[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            rest = rest[2:]
        elif "=" in rest[0]:
            key, value = rest[0].split("=", 1)
            point[key] = value
            rest = rest[1:]
        else:
            raise TableError(f"'where' {where!r} is neither a sample nor key=value")
    return corner, point


# -- cells -------------------------------------------------------------------

def point_text(key, value):
    return f"{value} {POINT_UNITS[key]}" if key in POINT_UNITS else f"{key}={value}"


def point_label(row, point):
    """The varied `at` keys of the worst point ("85 C"), or '' where the widest would crowd the cell."""
    at = row.get("at", {})
    varied = [key for key, values in at.items() if isinstance(values, list) and len(values) > 1]
    widest = ", ".join(max((point_text(key, value) for value in at[key]), key=len) for key in varied)
    if not varied or len(widest) > POINT_WIDTH or not all(key in point for key in varied):
        return ""
    return ", ".join(point_text(key, point[key]) for key in varied)


def corner_cell(row, lines):
    """Worst value of one corner's lines, with its point for an `at` row or its count otherwise."""
    measured = [(value, point) for value, point in lines if value is not None]
    unmeasured = len(lines) - len(measured)
    pick = min if "min" in row else max
    value, point = pick(measured, key=lambda pair: pair[0])      # first of equal values
    text = f"{value:g}"

    # A point with no value would hide a miss behind the others' worst, so it is named.
    if unmeasured:
        return text + f" ({unmeasured} of {len(lines)} not measured)"
    if "at" in row:
        label = point_label(row, point)
        return text + (f" ({label})" if label else "")
    return text + (f" (worst of {len(measured)})" if len(measured) > 1 else "")


def limit_text(row):
    unit = row.get("unit", "")
    above = ">" if "exceed" in row.get("about", "") else "≥"      # mu must exceed 1
    text = " and ".join(f"{word} {row[key]:g} {unit}".strip()
                        for key, word in (("min", above), ("max", "≤")) if key in row)
    return text + (" (stretch)" if row.get("stretch") else "")


def schematic_cell(row, lines, drawn_only=()):
    """The tt figure of a schematic run, for the column beside the extracted corners. A row on
    a bench that needs the drawing (drawn_only) has none."""
    if row.get("figure", "").split(".", 1)[0] in drawn_only:
        if lines:
            raise TableError(f"the schematic run has a line for {row['name']}, whose bench needs the drawing")
        return "n/a"
    here = []
    for where, value, netlist in lines:
        corner, point = parse_where(where)
        if netlist != "schematic":
            raise TableError(f"the schematic run's line for {row['name']} at {where} reads {netlist!r}")
        if corner == "tt":
            here.append((value, point))
    if not any(value is not None for value, _ in here):
        return "pending" if "tt" in row.get("corners", ["tt"]) else "n/a"
    return corner_cell(row, here)


def table_lines(corner_names, rows, found, run, drawn=False, schematic=None, drawn_only=()):
    extra = ["tt, schematic"] if schematic is not None else []
    lines = ["| row | limit | " + " | ".join(corner_names + ["label"] + extra) + " | run |",
             "|---" * (len(corner_names) + 4 + len(extra)) + "|"]
    for row in rows:
        name = row["name"] + (" (own row)" if row.get("own") else "")

        # Rows with samples run at the typical corner only, so other corners read n/a.
        corners = row.get("corners", ["tt"] if "samples" in row else corner_names)

        by_corner = {}
        for where, value, netlist in found.get(row["name"], []):
            corner, point = parse_where(where)
            by_corner.setdefault(corner, []).append((value, point, netlist))

        cells, label = [], "pending"
        for corner in corner_names:
            here = by_corner.get(corner, [])
            if not any(value is not None for value, _, _ in here):
                cells.append("pending" if corner in corners else "n/a")
                continue
            cells.append(corner_cell(row, [(value, point) for value, point, _ in here]))
            label = netlist_label(here[0][2], drawn)
        # The model's figures come from its fit to block decks of that netlist.
        if row.get("figure", "").startswith("model.") and label != "pending":
            label = f"model, on {label} block decks"
        cells.append(label)
        if schematic is not None:
            cells.append(schematic_cell(row, schematic.get(row["name"], []), drawn_only))
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {run} |")
    return lines


def margin_lines(rows, found):
    """Each gating row's worst figure over every corner and point, where it was, and its margin:
    the limit less the figure for a maximum, the figure less the limit for a minimum. Stretch rows
    gate nothing and are left out."""
    lines = ["| row | limit | worst | where | margin |", "|---|---|---|---|---|"]
    for row in rows:
        if row.get("stretch"):
            continue
        measured = [(value, where) for where, value, _ in found.get(row["name"], []) if value is not None]
        name = row["name"] + (" (own row)" if row.get("own") else "")
        if not measured:
            lines.append(f"| {name} | {limit_text(row)} | pending | | |")
            continue
        unit = row.get("unit", "")
        if "max" in row:
            value, where = max(measured, key=lambda pair: pair[0])
            margin = row["max"] - value
        elif "min" in row:
            value, where = min(measured, key=lambda pair: pair[0])
            margin = value - row["min"]
        else:
            raise TableError(f"row {row['name']} has no limit")
        corner, point = parse_where(where)
        place = " ".join([corner] + [point_text(key, v) for key, v in point.items()])
        if " sample " in f" {where} ":
            place += f" (worst of {len(measured)} samples)"
        verdict = "met" if margin >= 0 else "missed"
        step = "dB" if unit == "dBm" else unit           # a difference of two levels is in dB
        worst = f"{value:g} {unit}".strip()
        gap = f"{margin:+.3g} {step}".strip()
        lines.append(f"| {name} | {limit_text(row)} | {worst} | {place} | {gap}, {verdict} |")
    return lines


# -- writing -----------------------------------------------------------------

def write_block(readme, values, lines, begin=BEGIN, end=END):
    """Replace what lies between one pair of the README's markers."""
    if not readme.is_file():
        raise TableError(f"{readme} is missing")
    text = readme.read_text()
    if begin not in text or end not in text.split(begin, 1)[1]:
        raise TableError(f"{readme} has no markers {begin} ... {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    source = values.relative_to(ROOT) if values.is_relative_to(ROOT) else values
    note = f"<!-- generated by tools/readme_table.py from {source}; do not edit by hand -->"
    readme.write_text(head + begin + "\n" + note + "\n" + "\n".join(lines) + "\n" + end + tail)


def write_table(readme, values, lines):
    write_block(readme, values, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's results table from values.csv.")
    parser.add_argument("values", nargs="?", type=Path, default=VALUES, help="a run's spec/values.csv")
    parser.add_argument("run", nargs="?", default=RUN, help="the command that made it")
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration with its own rows")
    parser.add_argument("--schematic", type=Path, help="values.csv of a --schematic run, for a tt column")
    parser.add_argument("--drawn-only", default="", help="benches that need the drawing, comma-separated")
    args = parser.parse_args(argv)
    try:
        corner_names, rows, drawn = read_rows(args.config)
        schematic = read_values(args.schematic) if args.schematic else None
        drawn_only = tuple(word for word in args.drawn_only.split(",") if word)
        found = read_values(args.values)
        lines = table_lines(corner_names, rows, found, args.run, drawn, schematic, drawn_only)
        write_table(args.readme, args.values, lines)
        if MARGIN_BEGIN in args.readme.read_text():
            write_block(args.readme, args.values, margin_lines(rows, found), MARGIN_BEGIN, MARGIN_END)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as e:
        print(f"readme_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
