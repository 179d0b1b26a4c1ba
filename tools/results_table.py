#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results_table.py  Results tables from a sign-off run
#------------------------------------------------------------------------------
# Builds the rows of the results, further figures and drawn tank tables from
# the rows of the configuration, a sign-off run and signoff/pending, and
# writes them as Markdown between the README's markers (make results after
# make signoff). tools/datasheet.py renders the same rows for the datasheet.

import csv
import dataclasses
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "llaclk.limits.toml"
CONFIG  = ROOT / "signoff" / "llaclk.toml"
PENDING = ROOT / "signoff" / "pending"

SOURCES = {"schematic": "schematic", "extracted": "extracted layout",
           "layout": "extracted layout"}
MODEL_BENCHES = ("model", "holdover", "logic")

# What each bench's figures are made from, where a row's bench is not a
# plain schematic run; the model's blocks are named by drawn_source
BENCH_SOURCES = {
    "model":    "model, {blocks}",
    "holdover": "model, {blocks}",
    "logic":    "RTL around the model",
    "flow":     "routed logic of the stock flow",
}
LOOP_SOURCES = {
    "lock_typical":        "settling run, behavioural oscillator and divider",
    "lock_corners":        "settling run, behavioural oscillator and divider",
    "model_agreement":     "model against the settling run, behavioural oscillator and divider",
    "power":               "ten transistor cycles",
    "loop_count":          "ten transistor cycles",
    "loop_correction":     "ten transistor cycles",
    "ten_cycle_agreement": "model against the ten transistor cycles",
}


def fail(message):
    sys.exit(f"results_table: {message}")


#------------------------------------------------------------------------------
# Configuration and run files
#------------------------------------------------------------------------------

def drawn_source():
    """{bench: words} for the benches that simulate a drawn block.

    A cell with a layout key is simulated from its extraction, the rest of
    a bench's cells from their schematics.
    """
    config = tomllib.loads(CONFIG.read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    words = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if drawn & set(cells):
            names = " and ".join(sorted(drawn & set(cells)))
            words[bench["name"]] = f"extracted {names}, schematic blocks"
    return words


def rows():
    found = []
    for path in (LIMITS, CONFIG):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def corners():
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])]
    if not names:
        fail(f"{LIMITS} has no corners")
    return names


def pending(path=PENDING):
    """{key: reason} of the pending list, in its order."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    reasons = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            fail(f"{path} line {number} has a key and no reason: {line.strip()!r}")
        reasons[words[0]] = words[1].strip()
    return reasons


def values(run):
    """{row: [record]} of spec/values.csv, each record with its number."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = ("row", "where", "value", "netlist")
        if not set(columns) <= set(reader.fieldnames or ()):
            fail(f"{path} lacks one of the columns {', '.join(columns)}")
        for record in reader:
            if None in record or any(not record[name] for name in columns):
                fail(f"{path} line {reader.line_num} is garbled")
            try:
                number = float(record["value"])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                fail(f"{path} line {reader.line_num} has no number: {record['value']!r}")
            record["number"] = number
            table.setdefault(record["row"], []).append(record)
    return table


def report(run):
    path = pathlib.Path(run) / "report.json"
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


#------------------------------------------------------------------------------
# Rows of the specification, judged on the run
#------------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    row:     dict
    records: list
    source:  str
    status:  str
    verdict: str

    @property
    def name(self):
        return self.row["name"]

    @property
    def worst(self):
        return worst(self.row, self.records)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst(row, records):
    numbers = [(r["number"], r["where"], r["netlist"]) for r in records]
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    # A tie goes to the larger where text, so that the order of the values
    # never picks the corner
    middle = 0.5 * (row["min"] + row["max"])
    return max(numbers, key=lambda n: (abs(n[0] - middle), n[1]))


def judge(run, pending_path=PENDING):
    """Result of every row of the configuration, in its order."""
    measured = values(run)
    open_rows = pending(pending_path)
    drawn = drawn_source()
    results = []
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        records = measured.get(name, [])
        if records:
            value, where, netlist = worst(row, records)
            source = drawn.get(bench, SOURCES.get(netlist, netlist))
            inside = (("min" not in row or value >= row["min"])
                      and ("max" not in row or value <= row["max"]))
            verdict = "met" if inside else "not met"
        else:
            source = "model" if bench in MODEL_BENCHES else "–"
            verdict = "not measured"

        key = f"llaclk:spec:{name}"
        if key in open_rows:
            status = "pending: " + open_rows[key]
        elif row.get("stretch"):
            status = "stretch, " + verdict
        else:
            status = verdict

        if bench in BENCH_SOURCES:
            source = BENCH_SOURCES[bench].format(blocks=drawn.get(bench, "schematic blocks"))
        elif records and bench == "loop":
            source = f"{source}, {LOOP_SOURCES.get(name, 'transistor loop')}"
        results.append(Result(row, records, source, status, verdict))
    return results


def results_table(results):
    """One line a row, with its worst corner."""
    table = [["row", "limit", "figure", "where", "from", "status"]]
    for result in results:
        if result.records:
            value, where, _ = result.worst
            figure = f"{value:g}"
        else:
            figure, where = "none", "–"
        table.append([result.name, limit_text(result.row), figure, where,
                      result.source, result.status])
    return table


def corner_cell(result, corner, names):
    """Worst figure of a row at one corner, with its sample or condition."""
    if corner not in result.row.get("corners", names):
        return "–"
    if not result.records:
        return "not measured"
    found = [record for record in result.records if record["where"].split()[0] == corner]
    # The sign-off runs a stretch row's mismatch samples at tt alone.
    if not found and result.row.get("stretch"):
        return "not run"
    if not found:
        fail(f"row {result.name} has no figure at {corner}")
    value, where, _ = worst(result.row, found)
    condition = where.partition(" ")[2]
    return f"{value:g}" + (f" ({condition})" if condition else "")


def corner_table(results, names=None):
    """One line a row, with a figure at each corner."""
    names = names or corners()
    table = [["row", "limit", *names, "from", "status"]]
    for result in results:
        allowed = result.row.get("corners", names)
        for record in result.records:
            if record["where"].split()[0] not in allowed:
                fail(f"row {result.name} has a figure at {record['where']!r}, "
                     f"outside its corners {', '.join(allowed)}")
        cells = [corner_cell(result, corner, names) for corner in names]
        table.append([result.name, limit_text(result.row), *cells,
                      result.source, result.status])
    return table


def unmet_table(results):
    """The rows that the run did not meet, with the figure that judged them."""
    table = [["row", "limit", "figure", "where", "status"]]
    for line in results_table([result for result in results if result.verdict != "met"])[1:]:
        name, limit, figure, where, _, status = line
        table.append([name, limit, figure, where, status])
    return table


#------------------------------------------------------------------------------
# Further figures, from each bench's printed lines
#------------------------------------------------------------------------------

FIGURES = (
    ("band code nearest 2.40 GHz at vtune 0.9 V", "vco", "band_code", "{:.0f}"),
    ("|Kvco| at the lock point (MHz/V)", "vco", "kvco_mhz_v", "{:.1f}"),
    ("vtune input capacitance at 0.4 V (pF)", "vco", "cvt_low_pf", "{:.2f}"),
    ("vtune input capacitance at 1.4 V (pF)", "vco", "cvt_high_pf", "{:.2f}"),
    ("worst tank device stress: code / vtune (V)", "vco", ("device_peak_code", "device_peak_vtune"), "{:g}"),
    ("vvar1/vtune at 1 MHz", "vco", "vvar1_gain_1mhz", "{:.3f}"),
    ("vvar2/vtune at 1 MHz", "vco", "vvar2_gain_1mhz", "{:.3f}"),
    ("VCO core power at code 16, 0.9 V (mW)", "vco", "power_mw", "{:.2f}"),
    ("lowest vtune the search leaves (V)", "model", "vtune_low_v", "{:.3f}"),
    ("highest vtune the search leaves (V)", "model", "vtune_high_v", "{:.3f}"),
    ("|Kvco| there, low / high (MHz/V)", "model", ("kvco_low_mhz_v", "kvco_high_mhz_v"), "{:.1f}"),
    ("vtune port with the tank running there, R_in low / high (kohm)", "model", ("port_low_r_kohm", "port_high_r_kohm"), "{:.2f}"),
    ("vtune port with the tank running there, C low / high (pF)", "model", ("port_low_c_pf", "port_high_c_pf"), "{:.2f}"),
    ("bandwidth, low / high (MHz)", "model", ("bandwidth_low_mhz", "bandwidth_high_mhz"), "{:.2f}"),
    ("phase margin, low / high (deg)", "model", ("phase_margin_low_deg", "phase_margin_high_deg"), "{:.1f}"),
    ("bias and core start-up (us)", "model", "startup_us", "{:.2f}"),
    ("jitter from the VCO core (fs)", "model", "jitter_vco_fs", "{:.0f}"),
    ("jitter from the pump and bias (fs)", "model", "jitter_pump_fs", "{:.0f}"),
    ("jitter from the filter resistors (fs)", "model", "jitter_filter_fs", "{:.0f}"),
    ("jitter from the feed resistors (fs)", "model", "jitter_feed_fs", "{:.0f}"),
    ("jitter from vvar1 and vvar2 (fs)", "model", "jitter_rail_fs", "{:.0f}"),
    ("jitter from the divider and PFD (fs)", "model", "jitter_divider_fs", "{:.0f}"),
    ("jitter from the reference (fs)", "model", "jitter_reference_fs", "{:.0f}"),
    ("VCO phase noise at 1 MHz, estimate / Leeson (dBc/Hz)", "model", ("l_1mhz_dbc", "leeson_1mhz_dbc"), "{:.1f}"),
    ("model settling time to 5 ps (us)", "loop", "model_settle_us", "{:.2f}"),
    ("settling run length (us)", "loop", "run_us", "{:.2f}"),
    ("whole transistor run, estimated (min)", "loop", "whole_run_estimate_minutes", "{:.0f}"),
    ("static phase offset, settling run (ps)", "loop", "static_phase_ps", "{:.2f}"),
    ("first error of the ten transistor cycles (ps)", "loop", "ten_first_error_ps", "{:.1f}"),
    ("correction over ten cycles, transistors / model (ps)", "loop", ("correction_ps", "ten_model_correction_ps"), "{:.1f}"),
    ("pump static phase offset at balance, low / high, sample 1 (ps)", "pump", ("static_phase_low_ps", "static_phase_high_ps"), "{:.1f}"),
    ("pump leakage with hold, at the corner, sample 1 (nA)", "pump", "leakage_na", "{:.4f}"),
    ("pump leakage with hold, at 125 C (nA)", "holdover", "leakage_na", "{:.4f}"),
    ("vtune peak in the first 100 ns of a loss, 125 C (%)", "holdover", "peak_100ns_pct", "{:.3f}"),
    ("relock after a 5 us loss, 125 C (us)", "holdover", "relock_us", "{:.2f}"),
    ("output duty cycle, nominal (%)", "gate", "duty_pct", "{:.2f}"),
)


def bench_log(run, bench, corner):
    """command.log of one bench run at one corner.

    A bench whose rows have samples or a temperature of their own runs in
    a folder named after them, and its first sample stands for the corner.
    """
    logs = [pathlib.Path(run) / "spec" / bench / folder / "command.log"
            for folder in (corner, f"{corner}_temp_125", f"{corner}_sample_1")]
    for log in logs:
        if log.is_file():
            return log
    fail(f"no command.log of bench {bench} at {corner}: tried "
         + ", ".join(str(log) for log in logs))


def printed(log, names):
    """{name: value} of the first 'name = value' line of each name."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names and name not in found:
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                fail(f"{log}: no number in {line.strip()!r}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{log} prints no {', '.join(missing)}")
    return found


def figure_table(run, figures=FIGURES, names=None):
    """One line a figure, with its value at each corner."""
    names = names or corners()
    wanted = {}
    for _, bench, keys, _ in figures:
        wanted.setdefault(bench, set()).update(keys if isinstance(keys, tuple) else (keys,))
    found = {(bench, corner): printed(bench_log(run, bench, corner), keys)
             for bench, keys in wanted.items() for corner in names}

    table = [["figure", *names, "bench"]]
    for label, bench, keys, form in figures:
        keys = keys if isinstance(keys, tuple) else (keys,)
        cells = [" / ".join(form.format(found[bench, corner][key]) for key in keys)
                 for corner in names]
        table.append([label, *cells, bench])
    return table


#------------------------------------------------------------------------------
# Drawn tank, from the run of its own configuration
#------------------------------------------------------------------------------

def tank_table(run):
    """Checks, area, wiring and tank_span of a signoff/vco_core.toml run."""
    run = pathlib.Path(run)
    found = report(run)
    checks = found.get("checks", {})
    figures = found.get("figures", {})
    where = f"`signoff run signoff/vco_core.toml`, {run}"
    table = [["figure", "value", "run"]]
    for name in ("drc", "lvs", "pex"):
        if name not in checks:
            fail(f"{run}/report.json has no {name} check")
        table.append([name, checks[name]["status"], where])
    for key, label in (("vco_core.area_um2", "area (um²)"),
                       ("vco_core.wiring_fF", "extracted wiring capacitance, all nets (fF)")):
        if key not in figures:
            fail(f"{run}/report.json has no figure {key}")
        table.append([label, f"{figures[key]:.0f}", where])
    spans = values(run).get("tank_span", [])
    if not spans:
        fail(f"{run}/spec/values.csv has no tank_span row")
    for record in spans:
        table.append([f"tank_span at {record['where']} (steps, at least 3)",
                      record["value"], f"{where}, extracted tank"])
    return table


#------------------------------------------------------------------------------
# Markdown and reStructuredText
#------------------------------------------------------------------------------

def markdown(table):
    def line(cells):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"
    return "\n".join([line(table[0]), "|" + "---|" * len(table[0])]
                     + [line(cells) for cells in table[1:]])


CODE = re.compile(r"`([^`]+)`")
LIST_START = re.compile(r"([-+*•]|\d+[.)]|[A-Za-z#][.)]|\(\w+\))(\s|$)")


def inline(text):
    """A cell's text as reStructuredText, code spans as literals."""
    if not text.strip():
        fail("a table cell is empty")
    parts = CODE.split(text)
    for index in range(0, len(parts), 2):
        parts[index] = re.sub(r"([\\*|`]|_(?=\W|$))", r"\\\1", parts[index])
    for index in range(1, len(parts), 2):
        parts[index] = f"``{parts[index]}``"
    text = "".join(parts)
    return "\\" + text if LIST_START.match(text) else text


def restructured(table, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in table:
        if len(cells) != len(table[0]):
            fail(f"a table line has {len(cells)} cells against {len(table[0])}")
        lines.append("   * - " + inline(cells[0]))
        lines += ["     - " + inline(cell) for cell in cells[1:]]
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Generated parts of a document
#------------------------------------------------------------------------------

def fill(text, start, end, body, where):
    """text with body between the start and end markers."""
    if text.count(start) != 1 or text.count(end) != 1:
        fail(f"{where} needs one pair of markers {start.strip()!r} and {end.strip()!r}")
    head, rest = text.split(start)
    if end not in rest:
        fail(f"{where}: marker {end.strip()!r} comes before {start.strip()!r}")
    _, tail = rest.split(end)
    return head + start + body + end + tail


def update(readme, marker, table):
    """Put table between the named markers of readme."""
    readme = pathlib.Path(readme)
    text = fill(readme.read_text(), f"<!-- {marker} -->\n", f"<!-- end of {marker} -->",
                table + "\n", readme)
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: results_table.py RUN_FOLDER TANK_RUN_FOLDER [README]")
    parts = {
        "results": markdown(results_table(judge(sys.argv[1]))),
        "figures": markdown(figure_table(sys.argv[1])),
        "tank":    markdown(tank_table(sys.argv[2])),
    }
    if len(sys.argv) == 4:
        for marker, table in parts.items():
            update(sys.argv[3], marker, table)
    else:
        print("\n\n".join(parts.values()))
