"""The table of results for the README and datasheet: signoff's spec/table.md with each row's margin.

Usage: python3 tools/results.py build/signoff/catro/spec/table.md
"""

import re
import sys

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


def table(rows):
    out = ["| Row | Limit | Worst | Unit | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row.get('Where', '')} | "
                   f"{format_margin(margin(row['Limit'], row['Worst']), row['Unit'])} | {row['Status']} |")
    return "\n".join(out)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/results.py spec/table.md")
    try:
        with open(sys.argv[1]) as handle:
            print(table(read_rows(handle.read())))
    except (OSError, TableError) as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
