# ------------------------------------------------------------------------------
# test_cpu_table.py  The core-seconds table of a sign-off run
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "cpu_table.py"


def write(folder, part, text):
    log = folder / part / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def table(*folders):
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders)],
                          capture_output=True, text=True)


def test_counts_spec_and_fault_runs(tmp_path):
    run = tmp_path / "llaclk"
    write(run, "spec/vco/tt", "tune_low_ghz = 2.2\nvco: ngspice 300 core-seconds, 120 s\n")
    write(run, "spec/pump/tt_sample_1", "pump: ngspice 100 core-seconds, 90 s\n")
    write(run, "faults/gate_fault/run/spec/gate/ss_hot", "gate: ngspice 100 core-seconds, 50 s\n")
    result = table(run)
    assert result.returncode == 0, result.stderr
    assert "| llaclk | fault gate_fault | gate | ss_hot | 100 | 50 | 20.0 % |" in result.stdout
    assert "| spec | vco | 300 | 60.0 % |" in result.stdout
    assert "sign-off core-seconds: 500 in 3 bench runs" in result.stdout


def test_a_run_without_its_line_fails(tmp_path):
    run = tmp_path / "llaclk"
    write(run, "spec/vco/tt", "vco: ngspice 300 core-seconds, 120 s\n")
    write(run, "spec/loop/tt", "Traceback (most recent call last):\n")
    result = table(run)
    assert result.returncode == 1
    assert "no core-seconds line" in result.stderr and "loop/tt" in result.stderr
    assert "1 runs not counted" in result.stdout


def test_a_missing_folder_fails(tmp_path):
    result = table(tmp_path / "nothing")
    assert result.returncode == 1
    assert "no sign-off folder" in result.stderr


def test_bench_prints_its_count_last(tmp_path):
    script = ("import sys; sys.path.insert(0, %r)\n"
              "from llaclk import bench\n"
              "bench.count_cpu('vco')\n"
              "import subprocess; subprocess.run(['true'])\n"
              "sys.exit('vco: a failure')\n") % str(ROOT / "python")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 1
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("vco: ngspice ") and last.endswith(" s")
    assert "core-seconds" in last
