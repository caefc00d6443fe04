#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results.py   Results table from a sign-off run's values
# ----------------------------------------------------------------------
"""Prints the results table of the README (Markdown) or the datasheet's characteristics (--rst)
from the values of `signoff run`.

usage: python doc/results.py [--rst | --write] [BUILD_FOLDER]   (default build/signoff, as `make test` leaves it)

--write puts both tables between their markers in README.md and doc/datasheet.rst.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow", "fast"]
SOURCES = {"schematic": "sch", "extracted": "ext", "layout": "ext", "model": "model"}
# benches of the stage's configuration that hold no amp_core, so stay on the schematic
WITHOUT_CORE = {"threshold", "tracking", "array_mismatch"}
# benches whose figures come from no transistor netlist
OWN_SOURCE = {"model": "model", "logic": "rtl", "flow": "routed"}


def source_of(row, records):
    bench = row["figure"].split(".")[0]
    if bench in OWN_SOURCE:
        return OWN_SOURCE[bench]
    sources = sorted({SOURCES.get(record["netlist"].split()[0], record["netlist"]) for record in records})
    if sources == ["sch"] and bench not in WITHOUT_CORE:
        sources = ["ext core"]
    return "/".join(sources)


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    found += data.get("spec", [])
    return found


def read_values(path):
    if not path.is_file():
        sys.exit(f"results.py: {path}: no such file; run `make test` first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            missing = {"row", "where", "value", "netlist"} - set(record)
            if missing:
                sys.exit(f"results.py: {path}: no column {', '.join(sorted(missing))}")
            values.setdefault(record["row"], []).append(record)
    return values


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return ""


def worst(row, values):
    """The value that lies nearest its limit: the largest under a max, the smallest under a min."""
    return max(values) if "max" in row or "min" not in row else min(values)


def within(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def band(records):
    """True where the records are the two ends, mean - 3 sigma and mean + 3 sigma, of a mismatch row."""
    return len(records) == 2 and all("3sigma of" in record["where"] for record in records)


def number(record):
    try:
        return float(record["value"])
    except ValueError:
        sys.exit(f"results.py: {record['row']} at {record['where']}: not a number: {record['value']}")


def cell(row, records, corner):
    """A row's worst figure at one corner, with the netlist it came from."""
    mine = [record for record in records if record["where"].split()[0].rstrip(",") == corner]
    if not mine:
        return ""
    values = [number(record) for record in mine]
    if band(mine) and "min" in row and "max" in row:
        return f"{min(values):.4g} to {max(values):.4g} {source_of(row, mine)}"
    return f"{worst(row, values):.4g} {source_of(row, mine)}"


def pending():
    path = ROOT / "signoff/pending"
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def status(name, row, records, listed):
    if not records:
        if row.get("stretch"):
            return "stretch, not built"
        return "pending, not built" if f"{name}:spec:{row['name']}" in listed else "not run"
    met = all(within(row, number(record)) for record in records)
    if row.get("stretch"):
        return "stretch, " + ("met" if met else "missed")
    if met:
        return "met"
    return "pending" if f"{name}:spec:{row['name']}" in listed else "missed"


def table(build, configs):
    listed = pending()
    lines = ["| Configuration | Row | Limit | Unit | tt | slow | fast | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for config in configs:
        name = Path(config).stem
        values = read_values(build / name / "spec/values.csv")
        for row in rows(config):
            records = values.get(row["name"], [])
            cells = [cell(row, records, corner) for corner in CORNERS]
            if not any(cells):
                cells = ["", "", ""]
            lines.append(f"| {name} | {row['name']} | {limit(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + f" | {status(name, row, records, listed)} |")
    return "\n".join(lines)


def spread(row, records):
    """(min, typ, max, sources) of a row over the corners.

    typ is the tt figure, or the sample mean of a mismatch row, whose min and max are
    then mean - 3 sigma and mean + 3 sigma.
    """
    values = [number(record) for record in records]
    if band(records):
        typical = f"{sum(values) / 2:.4g}"
    else:
        at_tt = [value for value, record in zip(values, records) if record["where"].split()[0].rstrip(",") == "tt"]
        typical = f"{worst(row, at_tt):.4g}" if at_tt else ""
    return f"{min(values):.4g}", typical, f"{max(values):.4g}", source_of(row, records)


def characteristics(build, config):
    """reStructuredText table of the rows of one configuration, min, typ and max over the corners."""
    name = Path(config).stem
    values = read_values(build / name / "spec/values.csv")
    header = ["Row", "Figure", "Limit", "Min", "Typ", "Max", "Unit", "Source"]
    lines = []
    for row in rows(config):
        records = values.get(row["name"], [])
        if not records:
            lines.append([row["name"], row["figure"], limit(row), "", "", "", row.get("unit", ""), "not run"])
            continue
        low, typical, high, source = spread(row, records)
        lines.append([row["name"], row["figure"], limit(row), low, typical, high, row.get("unit", ""), source])
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)), rule]
    out += ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out)


def replace_between(path, begin, end, text):
    content = path.read_text()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        sys.exit(f"results.py: {path} must hold one {begin} before one {end}")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv):
    mode = next((arg for arg in argv if arg in ("--rst", "--write")), "")
    argv = [arg for arg in argv if arg not in ("--rst", "--write")]
    build = Path(argv[0]) if argv else ROOT / "build/signoff"
    configs = ["signoff/hebline.toml", "signoff/amp_core.toml"]
    rst = "\n\n".join(characteristics(build, config) for config in configs)
    if mode == "--rst":
        print(rst)
    elif mode == "--write":
        replace_between(ROOT / "README.md", "<!-- results-begin -->", "<!-- results-end -->", table(build, configs))
        replace_between(ROOT / "doc/datasheet.rst", ".. results-begin", ".. results-end", "\n" + rst + "\n")
        print("wrote the results tables of README.md and doc/datasheet.rst")
    else:
        print(table(build, configs))


if __name__ == "__main__":
    main(sys.argv[1:])
