import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "reference_run.py"

# stands in for ngspice: prints the log it is given, after a fixed count of work, and its own CPU time
FAKE = """#!{python}
import os, sys, time
total = 0
for step in range({count}):
    total += step * step
sys.stdout.write(open(os.environ["FAKE_LOG"]).read())
print("fake_cpu_s =", time.process_time())
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""

GOOD = "Circuit: reference run\nt_first = 2.45e-08\nreference_mhz = 3.8388790000e+02\n"


def reference(tmp_path, log=GOOD, count=1000, library=True, exit_code=0):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, count=count))
    fake.chmod(0o755)
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True, exist_ok=True)
    if library:
        (kit / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    (tmp_path / "fake.log").write_text(log)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
               FAKE_LOG=str(tmp_path / "fake.log"), FAKE_EXIT=str(exit_code))
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run")], env=env, capture_output=True, text=True)


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(name + " =")]


def test_reference_counts_the_simulator_cpu(tmp_path):
    result = reference(tmp_path, count=2_000_000)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "reference_mhz") == pytest.approx([383.8879])
    own = printed((tmp_path / "run" / "run.log").read_text(), "fake_cpu_s")[0]
    seconds = printed(result.stdout, "reference_cpu_s")[0]
    assert own > 0.05
    assert own - 0.01 <= seconds <= 1.5 * own + 0.1
    assert (tmp_path / "run" / "reference.log").read_text() == result.stdout


def test_reference_deck_loads_the_kit_at_tt(tmp_path):
    reference(tmp_path)
    deck = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert deck[0].startswith("reference run")
    assert deck[1] == f".lib {tmp_path}/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("log", [GOOD + "Error: measure  t_last  when(WHEN) : out of interval\n",
                                 "reference_mhz = 3.8O88e+02\n", "t_first = 2.45e-08\n",
                                 GOOD + "reference_mhz = 3.8388790000e+02\n", "reference_mhz = 7.6777e+02\n",
                                 "reference_mhz = 1.9194e+02\n"])
def test_a_bad_run_fails_and_leaves_no_reference(tmp_path, log):
    assert reference(tmp_path).returncode == 0
    result = reference(tmp_path, log=log)
    assert result.returncode != 0
    assert "reference_cpu_s" not in result.stdout
    assert not (tmp_path / "run" / "reference.log").exists()


def test_simulator_exit_code_fails(tmp_path):
    assert reference(tmp_path, exit_code=1).returncode != 0


def test_missing_kit_fails(tmp_path):
    result = reference(tmp_path, library=False)
    assert result.returncode != 0
    assert "sky130.lib.spice is missing" in result.stderr
