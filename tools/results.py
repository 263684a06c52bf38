"""Tables of results for the README and datasheet, from a signoff run.

Usage: python3 tools/results.py build/signoff/catro/spec/table.md [signoff/catro.toml [SOURCE]]
       python3 tools/results.py --corners signoff/catro.toml build/signoff/catro/spec/values.csv [SOURCE]

The first prints signoff's table with each row's margin, and with the
configuration also each row's source. The second prints an RST table of every
row's worst figure at each corner with its source. SOURCE, when given, names
the source of every row.
"""

import csv
import io
import os
import re
import sys
import tomllib

BOUND = re.compile(r"(at least|at most) (-?[0-9.]+(?:e[-+]?[0-9]+)?)")


class TableError(Exception):
    pass


def read_rows(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError("no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for name in ("Row", "Limit", "Worst", "Unit", "Status"):
        if name not in header:
            raise TableError(f"the table has no column {name}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"row with {len(cells)} cells where the header has {len(header)}: {line[:60]}")
        rows.append(dict(zip(header, cells)))
    return rows


def margin(limit, worst):
    """Distance of the worst figure inside its nearest bound, in the row's unit, and as a share of it."""
    bounds = BOUND.findall(limit)
    if not bounds:
        raise TableError(f"unparsed limit '{limit}'")
    if worst == "":
        return None
    value = float(worst)
    best = None
    for kind, number in bounds:
        bound = float(number)
        distance = value - bound if kind == "at least" else bound - value
        share = distance / abs(bound) if bound else None
        if best is None or distance < best[0]:
            best = (distance, share)
    return best


def format_margin(result, unit):
    if result is None:
        return ""
    distance, share = result
    text = f"{distance:+.3g} {unit}".strip()
    return f"{text} ({100 * share:+.0f}%)" if share is not None else text


def table(rows, config_rows=None, source=None):
    """Markdown table with each row's margin, and its source when the configuration's rows are given."""
    if config_rows is None:
        out = ["| Row | Limit | Worst | Unit | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    else:
        out = ["| Row | Limit | Worst | Unit | Where | Source | Margin | Status |", "|---|---|---|---|---|---|---|---|"]
        by_about = {row.get("about", name): name for name, row in config_rows.items()}
    for row in rows:
        where = row.get("Where", "")
        cells = [row["Row"], row["Limit"], row["Worst"], row["Unit"], where]
        if config_rows is not None:
            if row["Row"] not in by_about:
                raise TableError(f"row '{row['Row']}' is not in the configuration")
            name = by_about[row["Row"]]
            config_row = config_rows[name]
            cells[0] = label(row["Row"], name)
            if bench_of(config_row) in ONE_RUN and where:
                cells[-1] = ONE_RUN_COLUMN
            cells.append(source or source_of(config_row))
        cells += [format_margin(margin(row["Limit"], row["Worst"]), row["Unit"]), row["Status"]]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


CORNERS = ("ss_1v62_m40c", "tt_1v80_27c", "ff_1v98_85c")

# what each bench simulates
SOURCES = {
    "model": "model",
    "logic": "logic in Icarus",
    "flow": "stock flow",
    "counter": "schematic",
}
TRANSISTORS = "extracted ring"

# figures that a bench measures on transistors beside its own main figure
FIGURE_SOURCES = {
    "model.aperture_offset_lsb": TRANSISTORS,
    "model.aperture_offset_slow_lsb": TRANSISTORS,
}

# the input of a row that its locked text does not name, by row name
CONDITIONS = {
    "ring_startup": "at zero input",
}

# benches that run once, which signoff files under the typical corner
ONE_RUN = ("logic", "flow")
ONE_RUN_COLUMN = "one run"


def label(about, name):
    """A row's text with the input that it is measured at, where the text does not name it."""
    return f"{about} ({CONDITIONS[name]})" if name in CONDITIONS else about


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row):
    if row["figure"] in FIGURE_SOURCES:
        return FIGURE_SOURCES[row["figure"]]
    return SOURCES.get(bench_of(row), TRANSISTORS)


def read_rows_of(config):
    """Every [[spec]] row of a configuration, those of the files it includes first, by name."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    with open(config if os.path.isabs(config) else os.path.join(root, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = read_rows_of(os.path.join(root, data["include"])) if "include" in data else {}
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(values, row):
    """The value nearest to, or farthest past, either bound of the row."""
    def inside(value):
        distances = []
        if "min" in row:
            distances.append(value - row["min"])
        if "max" in row:
            distances.append(row["max"] - value)
        return min(distances)
    return min(values, key=inside)


def corner_table(rows, text, source=None):
    """RST list-table of each row's worst value at each corner, with its source."""
    reader = csv.DictReader(io.StringIO(text))
    for name in ("row", "where", "value"):
        if name not in (reader.fieldnames or []):
            raise TableError(f"the values have no column {name}")
    found = {}
    for record in reader:
        if record["row"] not in rows:
            raise TableError(f"row {record['row']} is not in the configuration")
        corner = next((corner for corner in CORNERS if record["where"].startswith(corner)), None)
        if corner and bench_of(rows[record["row"]]) in ONE_RUN:
            corner = ONE_RUN_COLUMN
        if corner is None:
            raise TableError(f"row {record['row']}: unknown place {record['where']}")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"row {record['row']}: value '{record['value']}' is not a number")
        found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Source"] + [f"     - {corner}" for corner in CORNERS + (ONE_RUN_COLUMN,)]
    for name, row in rows.items():
        limit = ", ".join(f"{'at least' if key == 'min' else 'at most'} {row[key]:g}"
                          for key in ("min", "max") if key in row)
        unit = row.get("unit", "")
        cells = []
        for corner in CORNERS + (ONE_RUN_COLUMN,):
            values = found.get(name, {}).get(corner)
            cells.append(f"{worst(values, row):.4g}" if values else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        out += [f"   * - {label(row.get('about', name), name)}{stretch}", f"     - {limit} {unit}".rstrip(),
                f"     - {source or source_of(row)}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(out)


def main():
    try:
        if len(sys.argv) in (4, 5) and sys.argv[1] == "--corners":
            with open(sys.argv[3]) as handle:
                print(corner_table(read_rows_of(sys.argv[2]), handle.read(), *sys.argv[4:]))
        elif len(sys.argv) in (2, 3, 4) and not sys.argv[1].startswith("-"):
            with open(sys.argv[1]) as handle:
                config_rows = read_rows_of(sys.argv[2]) if len(sys.argv) > 2 else None
                print(table(read_rows(handle.read()), config_rows, *sys.argv[3:]))
        else:
            raise SystemExit(__doc__)
    except (OSError, TableError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
