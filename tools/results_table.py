#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
#------------------------------------------------------------------------------
# Generates the table of section 1 of README.md, between its results
# markers, from the rows of the configuration, spec/values.csv of a sign-off
# run and signoff/pending (make results after make signoff).

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = {"schematic": "schematic", "extracted": "extracted layout",
           "layout": "extracted layout"}
MODEL_BENCHES = ("model",)


def rows():
    found = []
    for name in ("signoff/llaclk.limits.toml", "signoff/llaclk.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def values(run):
    table = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst(row, records):
    numbers = [(float(r["value"]), r["where"], r["netlist"]) for r in records]
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    middle = 0.5 * (row["min"] + row["max"])
    return max(numbers, key=lambda n: abs(n[0] - middle))


def main(run):
    run = pathlib.Path(run)
    measured = values(run)
    open_rows = pending()
    lines = ["| row | limit | figure | where | from | status |",
             "|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        key = f"llaclk:spec:{name}"
        records = measured.get(name, [])
        if records:
            value, where, netlist = worst(row, records)
            figure = f"{value:g}"
            source = SOURCES.get(netlist, netlist)
        else:
            figure, where = "none", "–"
            source = "model" if bench in MODEL_BENCHES else "–"
        inside = (records and ("min" not in row or value >= row["min"])
                  and ("max" not in row or value <= row["max"]))
        verdict = ("met" if inside else "not met") if records else "not measured"
        if key in open_rows:
            status = "pending: " + open_rows[key]
        elif row.get("stretch"):
            status = "stretch, " + verdict
        else:
            status = verdict
        if records and bench == "loop":
            source = f"{source}, whole transistor loop"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {where} | "
                     f"{source} | {status} |")
    return "\n".join(lines)


def update(readme, table):
    """Put table between the results markers of readme."""
    text = readme.read_text()
    start, end = "<!-- results -->\n", "<!-- end of results -->"
    if text.count(start) != 1 or text.count(end) != 1:
        sys.exit(f"results_table: {readme} needs one pair of results markers")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    readme.write_text(head + start + table + "\n" + end + tail)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: results_table.py RUN_FOLDER [README]")
    table = main(sys.argv[1])
    if len(sys.argv) == 3:
        update(pathlib.Path(sys.argv[2]), table)
    else:
        print(table)
