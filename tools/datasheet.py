#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet.py  Generated parts of the datasheet
#------------------------------------------------------------------------------
# Writes the parts of doc/datasheet.rst between its generated markers from a
# run of signoff/llaclk.toml, a run of signoff/vco_core.toml and
# signoff/pending (make datasheet after make signoff). The rows come from
# tools/results_table.py, which also writes the README's tables.

import pathlib
import re
import sys
import tomllib

import results_table as tables

CROSSINGS = tables.ROOT / "tests" / "crossings" / "crossings.toml"

# Figures of the phase noise section, by the first name each one prints
NOISE = ("jitter_vco_fs", "jitter_pump_fs", "jitter_filter_fs", "jitter_feed_fs",
         "jitter_rail_fs", "jitter_divider_fs", "jitter_reference_fs", "l_1mhz_dbc")

MARKER = re.compile(r"^\.\. (end of )?generated: (\S+)$", re.M)


def fail(message):
    sys.exit(f"datasheet: {message}")


def first_key(figure):
    keys = figure[2]
    return keys[0] if isinstance(keys, tuple) else keys


def noise_figures():
    chosen = [figure for figure in tables.FIGURES if first_key(figure) in NOISE]
    missing = set(NOISE) - {first_key(figure) for figure in chosen}
    if missing:
        fail(f"results_table.FIGURES has no figure {', '.join(sorted(missing))}")
    return chosen


def other_figures():
    return [figure for figure in tables.FIGURES if first_key(figure) not in NOISE]


#------------------------------------------------------------------------------
# Parts
#------------------------------------------------------------------------------

def corner_table():
    """Corners of the sign-off and of the crossings run outside CI."""
    table = [["corner", "process", "supply (V)", "temperature (°C)", "resistors and capacitors", "run"]]
    for path, command in ((tables.LIMITS, "`signoff run signoff/llaclk.toml`"),
                          (CROSSINGS, "`make crossings`, outside CI")):
        found = tomllib.loads(path.read_text()).get("corner", [])
        if not found:
            fail(f"{path} has no corners")
        for corner in found:
            passives = {corner.get("res", "typical"), corner.get("cap", "typical")}
            if len(passives) != 1:
                passives = {f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"}
            table.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                          f"{corner['temp']:g}", passives.pop(), command])
    return table


def run_sentence(run, name, command):
    report = tables.report(run)
    if report.get("name") != name:
        fail(f"{run}/report.json is a run of {report.get('name')!r}, not of {name}")
    if "verdict" not in report:
        fail(f"{run}/report.json has no verdict")
    return (f"The figures come from the run of ``{command}`` in ``{pathlib.Path(run)}``, "
            f"which ended SIGNOFF {report['verdict']}.")


def pending_part(path):
    reasons = tables.pending(path)
    if not reasons:
        return "The pending list is empty."
    table = [["key", "reason"]] + [[key, reason] for key, reason in reasons.items()]
    return tables.restructured(table, widths=(25, 75))


def unmet_part(results):
    table = tables.unmet_table(results)
    if len(table) == 1:
        return "Every row was met in that run."
    return tables.restructured(table, widths=(16, 14, 10, 14, 46))


BRING_UP = re.compile(r"^bring_up (\w+): (agree|MISS[^ ]*(?: [^ ]+)*?)  model (\S+) state (\d+) "
                      r"band (\d+) searches (\d+) .*? lock_us (\d+)  rtl (\S+) state (\d+) "
                      r"band (\d+) searches (\d+) .*? lock_us (\d+)$")


def bring_up_table(run):
    """The logic bench's bring-up lines: the C code on the register model
    and on the RTL, one row a sequence."""
    log = pathlib.Path(run) / "spec" / "logic" / "tt" / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    table = [["sequence", "register model", "RTL", "band", "SEARCHES", "lock (µs)", "reports"]]
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("bring_up "):
            continue
        match = BRING_UP.match(line)
        if not match:
            fail(f"{log}: unreadable bring-up line: {line}")
        (name, verdict, model, _, band, searches, lock,
         rtl, _, rtl_band, rtl_searches, rtl_lock) = match.groups()
        table.append([name.replace("_", " "), model, rtl, f"{band} / {rtl_band}",
                      f"{searches} / {rtl_searches}", f"{lock} / {rtl_lock}",
                      "agree" if verdict == "agree" else "disagree"])
    if len(table) == 1:
        fail(f"{log} has no bring-up line")
    return table


def parts(run, tank_run, pending_path=tables.PENDING):
    """{marker: reStructuredText} of every generated part."""
    results = tables.judge(run, pending_path)
    return {
        "corners": tables.restructured(corner_table(), widths=(18, 10, 10, 14, 18, 30)),
        "run":     run_sentence(run, "llaclk", "signoff run signoff/llaclk.toml"),
        "results": tables.restructured(tables.corner_table(results), widths=(16, 13, 10, 10, 10, 21, 20)),
        "figures": tables.restructured(tables.figure_table(run, other_figures()), widths=(46, 12, 12, 12, 8)),
        "noise":   tables.restructured(tables.figure_table(run, noise_figures()), widths=(46, 12, 12, 12, 8)),
        "bringup": tables.restructured(bring_up_table(run), widths=(22, 18, 18, 10, 10, 10, 12)),
        "tank_run": run_sentence(tank_run, "vco_core", "signoff run signoff/vco_core.toml"),
        "tank":    tables.restructured(tables.tank_table(tank_run), widths=(40, 12, 48)),
        "pending": pending_part(pending_path),
        "unmet":   unmet_part(results),
    }


#------------------------------------------------------------------------------
# Document
#------------------------------------------------------------------------------

def write(document, generated):
    """Put every generated part between its markers, or change nothing."""
    document = pathlib.Path(document)
    if not document.is_file():
        fail(f"{document} is missing")
    text = document.read_text()
    named = {match.group(2) for match in MARKER.finditer(text)}
    if named - set(generated):
        fail(f"{document} has markers of no generated part: {', '.join(sorted(named - set(generated)))}")
    for name, body in generated.items():
        text = tables.fill(text, f".. generated: {name}\n", f".. end of generated: {name}\n",
                           f"\n{body}\n\n", document)
    document.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet.py RUN_FOLDER TANK_RUN_FOLDER DATASHEET")
    write(sys.argv[3], parts(sys.argv[1], sys.argv[2]))
