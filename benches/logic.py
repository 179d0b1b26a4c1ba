#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Control logic reset test, cases and bring-up replay
# ------------------------------------------------------------------------------

import ast
import os
import pathlib
import sys
import xml.etree.ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, bringup, cosim, registers  # noqa: E402

# Block measurements that the cases close the loop with, recorded from
# blocks.measure at tt; its "source" entry names the run.
TABLE = ROOT / "tests" / "cases" / "logic_table_tt.json"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_names(module):
    """Names of the cocotb tests that a test module defines."""
    tree = ast.parse((cosim.TESTS / f"{module}.py").read_text(encoding="utf-8"))
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                call = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(call, ast.Attribute) and call.attr == "test":
                    names.append(node.name)
    if not names:
        raise bench.BenchError(f"{module} defines no cocotb test")
    return names


def outcomes(path):
    """Test name to passed, from the simulator's JUnit file."""
    if not path.is_file():
        return {}
    found = {}
    for case in xml.etree.ElementTree.parse(path).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = not failed
    return found


def describe(values):
    return "  ".join(f"{key} {value}" for key, value in values.items())


def run(runner, top, module, folder, environment):
    results = cosim.test(runner, module, folder, environment, toplevel=top)
    return cosim.read_records(results), outcomes(folder / "results.xml")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(runner, folder):
    """unknown_outputs, and the failures that stop the count meaning anything."""
    records, passed = run(runner, cosim.LOGIC, "test_reset", folder, {})
    problems = []
    unknown = 0
    seen = {record["case"] for record in records}
    for name in test_names("test_reset"):
        if name not in seen:
            problems.append(f"{name} did not run")
        elif not passed.get(name, False):
            problems.append(f"{name} failed")
    for record in records:
        unknown += record["unknown"]
        print(f"reset {record['case']}: unknown {record['unknown']}"
              f"  reached {record['reached']}  wrong {len(record['wrong'])}"
              f"  asserted_ns {record['asserted_ns']}")
    return unknown, problems


# ------------------------------------------------------------------------------
# Cases around the model
# ------------------------------------------------------------------------------

def cases(runner, top, module, folder, table, library):
    """Misses of one module's cases, each case printed."""
    records, passed = run(runner, top, module, folder,
                          {cosim.PARAMETERS_ENV: str(table), bringup.LIBRARY_ENV: str(library)})
    failures = 0
    for record in records:
        values = {key: value for key, value in record.items()
                  if key not in ("case", "passed", "failed")}
        failures += not record["passed"]
        verdict = "pass" if record["passed"] else "MISS " + "; ".join(record["failed"])
        print(f"{module} {record['case']}: {verdict}  {describe(values)}")

    # A test that raised outside its checks counts as one more miss.
    for name in test_names(module):
        own = [r for r in records if r["case"].split(" ")[0] == name]
        if not own:
            failures += 1
            state = "failed" if name in passed else "did not run"
            print(f"{module} {name}: MISS {state} before its checks, see {folder / 'sim.log'}")
        elif not passed.get(name, False) and all(r["passed"] for r in own):
            failures += 1
            print(f"{module} {name}: MISS failed after its checks, see {folder / 'sim.log'}")
    return failures


# ------------------------------------------------------------------------------
# Bring-up sequences, register model against the RTL
# ------------------------------------------------------------------------------

def bring_up(runner, library, folder, table):
    """Misses of the C sequences' agreement between the register model and
    the RTL, each sequence printed with both runs."""
    failures = 0
    model_run = {}
    try:
        bringup.bring_up(bringup.Library(library), registers.Logic(cosim.load_parameters(table)),
                         model_run)
    except Exception as error:
        failures += 1
        print(f"bring_up model: MISS stopped after {len(model_run)} sequences: {error}")

    records, passed = run(runner, cosim.LOGIC, "test_replay", folder,
                          {cosim.PARAMETERS_ENV: str(table), bringup.LIBRARY_ENV: str(library)})
    rtl_run = {}
    for record in records:
        name = record.pop("case")
        if name in rtl_run:
            failures += 1
            print(f"bring_up {name}: MISS reported twice by the RTL run")
        rtl_run[name] = record

    for name, differences in bringup.compare(model_run, rtl_run, ("model", "RTL")).items():
        failures += bool(differences)
        verdict = "MISS " + ", ".join(differences) if differences else "agree"
        print(f"bring_up {name}: {verdict}  model {bringup.describe(model_run.get(name))}"
              f"  rtl {bringup.describe(rtl_run.get(name))}")

    for name in test_names("test_replay"):
        if not passed.get(name, False):
            failures += 1
            state = "failed" if name in passed else "did not run"
            print(f"bring_up {name}: MISS {state}, see {folder / 'sim.log'}")
    return failures


def main():
    corner = bench.environment()
    table = pathlib.Path(os.environ.get(cosim.PARAMETERS_ENV, TABLE))
    cosim.load_parameters(table)
    print(f"table {table}")

    runners = {}
    for top in (cosim.TOP, cosim.LOGIC):
        try:
            runners[top] = cosim.build(corner.folder / "build" / top, toplevel=top)
        except Exception as error:
            print(f"logic: {top} does not build: {error}", file=sys.stderr)
            return 1
    try:
        library = bringup.build(corner.folder / "sw")
    except Exception as error:
        print(f"logic: the bring-up library does not build: {error}", file=sys.stderr)
        return 1

    unknown, problems = reset_test(runners[cosim.LOGIC], corner.folder / "reset")
    failures = cases(runners[cosim.TOP], cosim.TOP, "test_logic", corner.folder / "cases",
                     table, library)
    failures += cases(runners[cosim.LOGIC], cosim.LOGIC, "test_registers",
                      corner.folder / "registers", table, library)
    failures += bring_up(runners[cosim.LOGIC], library, corner.folder / "replay", table)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    for problem in problems:
        print(f"logic: reset test: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    bench.count_cpu("logic", tool="iverilog, vvp and gcc")
    sys.exit(main())
