#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characteristics.py    datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
# python3 doc/characteristics.py VALUES_CSV CONFIG [--check TABLE]
#
# Writes one reStructuredText table of the configuration's rows (limit and
# worst value at each corner) under a comment naming the cells that the run
# took as drawn and extracted. With --check it compares the table with a
# committed one and fails on any difference.

import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "fast_hot"]


class TableError(ValueError):
    pass


def rows_of(config):
    """[[spec]] rows of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def drawn_cells(config):
    """Cells that the configuration simulates as drawn and extracted."""
    data = tomllib.loads(config.read_text())
    library = data.get("library", {})
    if "layout" in library:
        return list(library.get("cells", []))
    return [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    """Distance to the nearer bound, so the worst value has the least."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            for line in reader:
                corner = line["where"].split()[0].rstrip(",")
                try:
                    value = float(line["value"])
                except ValueError:
                    raise TableError(f"{path}: {line['row']} at {line['where']}: {line['value']!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']}: {value}")
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    return values


def figure(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def table(values, rows):
    lines = []
    for row in rows:
        if row["name"] not in values:
            raise TableError(f"row {row['name']} has no value in the run")
        cells = []
        for corner in CORNERS:
            found = values[row["name"]].get(corner)
            if not found:
                cells.append("")
                continue
            cells.append(figure(min(found, key=lambda value: margin(row, value))))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append([name, limit_text(row), *cells, row.get("unit", "")])
    header = ["Row", "Limit", *CORNERS, "Unit"]
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


def main():
    arguments = sys.argv[1:]
    check = None
    if len(arguments) == 4 and arguments[2] == "--check":
        check = pathlib.Path(arguments[3])
        arguments = arguments[:2]
    if len(arguments) != 2:
        print("usage: python3 doc/characteristics.py VALUES_CSV CONFIG [--check TABLE]", file=sys.stderr)
        return 2
    values_path, config = map(pathlib.Path, arguments)
    try:
        rows = rows_of(config)
        text = table(read_values(values_path), rows)
        drawn = drawn_cells(config)
    except (TableError, tomllib.TOMLDecodeError, OSError, KeyError) as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    extracted = f"{', '.join(drawn)} drawn and extracted, other cells" if drawn else "every cell"
    text = (f".. Written by doc/characteristics.py from {values_path.name} of a sign-off run of\n"
            f".. {config}: {extracted} schematic.\n\n") + text
    if check is None:
        sys.stdout.write(text)
        return 0
    try:
        committed = check.read_text()
    except OSError as error:
        print(f"characteristics.py: {check}: {error.strerror}", file=sys.stderr)
        return 1
    if committed != text:
        print(f"characteristics.py: {check} differs from the run; write it again from the run", file=sys.stderr)
        return 1
    print(f"characteristics.py: {check} equals the run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
