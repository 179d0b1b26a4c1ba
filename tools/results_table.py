#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
#------------------------------------------------------------------------------
# Generates the table of section 1 of README.md, between its results
# markers, from the rows of the configuration, spec/values.csv of a sign-off
# run and signoff/pending (make results after make signoff).

import csv
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = {"schematic": "schematic", "extracted": "extracted layout",
           "layout": "extracted layout"}
MODEL_BENCHES = ("model", "holdover", "logic")

# What each bench's figures are made from, where a row's bench is not a
# plain schematic run; the model's blocks are named by drawn_source
BENCH_SOURCES = {
    "model":    "model, {blocks}",
    "holdover": "model, {blocks}",
    "logic":    "RTL around the model",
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


def drawn_source():
    """{bench: words} for the benches that simulate a drawn block.

    A cell with a layout key is simulated from its extraction, the rest of
    a bench's cells from their schematics.
    """
    config = tomllib.loads((ROOT / "signoff" / "llaclk.toml").read_text())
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
    drawn = drawn_source()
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
            source = drawn.get(bench, SOURCES.get(netlist, netlist))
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
        if bench in BENCH_SOURCES:
            source = BENCH_SOURCES[bench].format(blocks=drawn.get(bench, "schematic blocks"))
        elif records and bench == "loop":
            source = f"{source}, {LOOP_SOURCES.get(name, 'transistor loop')}"
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {where} | "
                     f"{source} | {status} |")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Further figures, from each bench's printed lines
#------------------------------------------------------------------------------

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURES = (
    ("band code nearest 2.40 GHz at vtune 0.9 V", "vco", "band_code", "{:.0f}"),
    ("\\|Kvco\\| at the lock point (MHz/V)", "vco", "kvco_mhz_v", "{:.1f}"),
    ("vtune input capacitance at 0.4 V (pF)", "vco", "cvt_low_pf", "{:.2f}"),
    ("vtune input capacitance at 1.4 V (pF)", "vco", "cvt_high_pf", "{:.2f}"),
    ("worst tank device stress: code / vtune (V)", "vco", ("device_peak_code", "device_peak_vtune"), "{:g}"),
    ("vvar1/vtune at 1 MHz", "vco", "vvar1_gain_1mhz", "{:.3f}"),
    ("vvar2/vtune at 1 MHz", "vco", "vvar2_gain_1mhz", "{:.3f}"),
    ("VCO core power at code 16, 0.9 V (mW)", "vco", "power_mw", "{:.2f}"),
    ("lowest vtune the search leaves (V)", "model", "vtune_low_v", "{:.3f}"),
    ("highest vtune the search leaves (V)", "model", "vtune_high_v", "{:.3f}"),
    ("\\|Kvco\\| there, low / high (MHz/V)", "model", ("kvco_low_mhz_v", "kvco_high_mhz_v"), "{:.1f}"),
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


def printed(run, bench, corner):
    """name = value lines of one bench run at one corner, the first of each.

    A bench whose rows have samples or a temperature of their own runs in
    a folder named after them, and its first sample stands for the corner.
    """
    logs = [run / "spec" / bench / folder / "command.log"
            for folder in (corner, f"{corner}_temp_125", f"{corner}_sample_1")]
    log = next((log for log in logs if log.is_file()), logs[0])
    found = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            name, equals, value = line.partition("=")
            if equals and name.strip() not in found:
                try:
                    found[name.strip()] = float(value)
                except ValueError:
                    pass
    return found


def figures(run):
    run = pathlib.Path(run)
    lines = ["| figure | " + " | ".join(CORNERS) + " | bench |",
             "|---|" + "---|" * len(CORNERS) + "---|"]
    for label, bench, names, form in FIGURES:
        names = names if isinstance(names, tuple) else (names,)
        cells = []
        for corner in CORNERS:
            found = printed(run, bench, corner)
            parts = [form.format(found[name]) if name in found else "–"
                     for name in names]
            cells.append(" / ".join(parts))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {bench} |")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Drawn tank, from the run of its own configuration
#------------------------------------------------------------------------------

def tank(run):
    """Checks, area, wiring and tank_span of a signoff/vco_core.toml run."""
    run = pathlib.Path(run)
    report = json.loads((run / "report.json").read_text())
    checks = report["checks"]
    figures = report["figures"]
    where = f"`signoff run signoff/vco_core.toml`, {run}"
    lines = ["| figure | value | run |", "|---|---|---|"]
    for name in ("drc", "lvs", "pex"):
        if name not in checks:
            sys.exit(f"results_table: {run}/report.json has no {name} check")
        lines.append(f"| {name} | {checks[name]['status']} | {where} |")
    lines.append(f"| area (um²) | {figures['vco_core.area_um2']:.0f} | {where} |")
    lines.append(f"| extracted wiring capacitance, all nets (fF) | "
                 f"{figures['vco_core.wiring_fF']:.0f} | {where} |")
    for record in values(run).get("tank_span", []):
        lines.append(f"| tank_span at {record['where']} (steps, at least 3) | "
                     f"{record['value']} | {where}, extracted tank |")
    return "\n".join(lines)


def update(readme, marker, table):
    """Put table between the named markers of readme."""
    text = readme.read_text()
    start, end = f"<!-- {marker} -->\n", f"<!-- end of {marker} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        sys.exit(f"results_table: {readme} needs one pair of {marker} markers")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    readme.write_text(head + start + table + "\n" + end + tail)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: results_table.py RUN_FOLDER TANK_RUN_FOLDER [README]")
    table = main(sys.argv[1])
    further = figures(sys.argv[1])
    drawn = tank(sys.argv[2])
    if len(sys.argv) == 4:
        update(pathlib.Path(sys.argv[3]), "results", table)
        update(pathlib.Path(sys.argv[3]), "figures", further)
        update(pathlib.Path(sys.argv[3]), "tank", drawn)
    else:
        print(table)
        print()
        print(further)
        print()
        print(drawn)
