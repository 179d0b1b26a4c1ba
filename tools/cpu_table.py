#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py  Core-seconds of a sign-off run by bench, corner and fault
# ------------------------------------------------------------------------------
#
# Every bench prints, as its last stderr line, the core-seconds that its
# finished child runs used (bench.count_cpu). This reads that line from each
# command log under the given sign-off output folders and prints a Markdown
# table with each run's share of the whole, then the sum. A command log
# without the line (a bench ended by a signal or a time-out) is named, and
# the tool then exits 1: such a run's CPU is not known.
#
#   python3 tools/cpu_table.py build/signoff/llaclk build/signoff/vco_core

import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^(\S+): (.+) (\d+) core-seconds, (\d+) s$")


def runs(folder):
    """(configuration, part, bench, corner, log) for each bench run under folder."""
    config = folder.name
    for log in sorted(folder.glob("spec/*/*/command.log")):
        yield config, "spec", log.parent.parent.name, log.parent.name, log
    for log in sorted(folder.glob("faults/*/run/spec/*/*/command.log")):
        fault = log.parents[4].name
        yield config, f"fault {fault}", log.parent.parent.name, log.parent.name, log


def count(log):
    """(core-seconds, wall seconds) from the log's last count line, or None."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found = int(match.group(3)), int(match.group(4))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    options = parser.parse_args()

    rows, uncounted = [], []
    for folder in options.folders:
        if not folder.is_dir():
            print(f"cpu_table: no sign-off folder {folder}", file=sys.stderr)
            return 1
        for config, part, bench, corner, log in runs(folder):
            figures = count(log)
            if figures is None:
                uncounted.append(log)
            else:
                rows.append((config, part, bench, corner) + figures)
    for log in uncounted:
        print(f"cpu_table: no core-seconds line in {log}", file=sys.stderr)
    if not rows:
        print("cpu_table: no counted bench run", file=sys.stderr)
        return 1

    total = sum(row[4] for row in rows)
    print("| configuration | part | bench | corner | core-s | wall s | share |")
    print("|---|---|---|---|---:|---:|---:|")
    for config, part, bench, corner, cpu, wall in rows:
        print(f"| {config} | {part} | {bench} | {corner} | {cpu} | {wall} "
              f"| {100.0 * cpu / total:.1f} % |")

    benches = {}
    for config, part, bench, corner, cpu, wall in rows:
        key = (part if part == "spec" else "faults", bench)
        benches[key] = benches.get(key, 0) + cpu
    print()
    print("| part | bench | core-s | share |")
    print("|---|---|---:|---:|")
    for (part, bench), cpu in sorted(benches.items(), key=lambda item: -item[1]):
        print(f"| {part} | {bench} | {cpu} | {100.0 * cpu / total:.1f} % |")
    print()
    print(f"sign-off core-seconds: {total} in {len(rows)} bench runs"
          + (f", {len(uncounted)} runs not counted" if uncounted else ""))
    return 1 if uncounted else 0


if __name__ == "__main__":
    sys.exit(main())
