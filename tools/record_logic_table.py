#!/usr/bin/env python3
#------------------------------------------------------------------------------
# record_logic_table.py  Logic bench tuning table from a model bench run
#------------------------------------------------------------------------------
# Generates tests/cases/logic_table_tt.json from the measurements.json that
# the model bench writes at tt (make logic-table after a sign-off run).

import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ("measured by blocks.measure in the model bench at tt from the schematic "
          "cells (junction areas and estimated wire loads), written by "
          "tools/record_logic_table.py")


def main(measurements, table):
    values = json.loads(pathlib.Path(measurements).read_text())
    if values.get("corner") != "tt":
        sys.exit(f"record_logic_table: {measurements} is not from tt")
    pathlib.Path(table).write_text(json.dumps({"source": SOURCE, **values}, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: record_logic_table.py MEASUREMENTS_JSON TABLE_JSON")
    main(sys.argv[1], sys.argv[2])
