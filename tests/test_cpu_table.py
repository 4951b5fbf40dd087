import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def bench_run(build, bench, corner, log, text):
    folder = build / "diorc" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def reference_log(folder, text="reference_mhz = 383.8879\nreference_cpu_s = 20.00\n"):
    path = folder / "reference.log"
    path.write_text(text)
    return path


def test_multiples_of_the_reference(tmp_path):
    bench_run(tmp_path, "loop", "tt", "command.log", "count_errors = 0\nbench_cpu_s = 1500\n")
    bench_run(tmp_path, "cp", "ss_hot", "run.log", "Total elapsed time (seconds) = 95.0 \n")
    table = {(row[1], row[2]): row for row in cpu_table.rows(tmp_path, 20.0)}
    assert table["loop", "tt"][3:] == ("1500", "CPU", "75.0", "93.7", "within")
    assert table["cp", "ss_hot"][3:] == ("95", "elapsed", "4.8", "11.2", "within")
    table = {(row[1], row[2]): row for row in cpu_table.rows(tmp_path, 10.0)}
    assert table["loop", "tt"][5] == "150.0"
    assert table["cp", "ss_hot"][5] == "9.5"


def test_budgets_judged_both_ways(tmp_path):
    # 93.7 reference runs of 16 s is 1499.2 s
    bench_run(tmp_path, "loop", "tt", "command.log", "bench_cpu_s = 1499\n")
    bench_run(tmp_path, "loop", "ss_hot", "command.log", "bench_cpu_s = 1500\n")
    table = {row[2]: row[-1] for row in cpu_table.rows(tmp_path, 16.0)}
    assert table == {"tt": "within", "ss_hot": "over"}
    assert cpu_table.main(tmp_path, reference_log(tmp_path, "reference_cpu_s = 16\n")) == 0


def test_over_budget_does_not_fail_the_table(tmp_path, capsys):
    bench_run(tmp_path, "mixer", "tt", "run.log", "Total elapsed time (seconds) = 400 \n")
    assert cpu_table.main(tmp_path, reference_log(tmp_path)) == 0
    output = capsys.readouterr().out
    assert "reference run: 20.0 s of CPU" in output
    assert "| diorc | mixer | tt | 400 | elapsed | 20.0 | 11.2 | over |" in output


def test_noise_budget(tmp_path):
    # 18.7 reference runs of 16 s is 299.2 s
    bench_run(tmp_path, "noise", "tt", "command.log", "ring1_l1m_dbc = -85\nbench_cpu_s = 299\n")
    bench_run(tmp_path, "noise", "ff_cold", "command.log", "bench_cpu_s = 300\n")
    table = {row[2]: row[-2:] for row in cpu_table.rows(tmp_path, 16.0)}
    assert table == {"tt": ("18.7", "within"), "ff_cold": ("18.7", "over")}


def test_the_last_figure_counts(tmp_path):
    bench_run(tmp_path, "settle", "tt", "command.log", "bench_cpu_s = 2000\nbench_cpu_s = 100\n")
    assert cpu_table.rows(tmp_path, 20.0)[0][3] == "100"


def test_missing_or_garbled_time_fails(tmp_path):
    bench_run(tmp_path, "blocks", "tt", "command.log", "bench_cpu_s = lots\n")
    bench_run(tmp_path, "cp", "tt", "run.log", "Total elapsed time (seconds) = 1.2.3 \n")
    bench_run(tmp_path, "mixer", "tt", "run.log", "no timing here\n")
    assert [row[-1] for row in cpu_table.rows(tmp_path, 20.0)] == ["not recorded"] * 3
    assert cpu_table.main(tmp_path, reference_log(tmp_path)) == 1


@pytest.mark.parametrize("text", ["reference_cpu_s = fast\n", "reference_cpu_s = 0\n", "reference_cpu_s = nan\n",
                                  "reference_cpu_s = 20\nreference_cpu_s = 21\n", "reference_mhz = 383.9\n", ""])
def test_garbled_reference_fails(tmp_path, text, capsys):
    bench_run(tmp_path, "mixer", "tt", "run.log", "Total elapsed time (seconds) = 25 \n")
    assert cpu_table.main(tmp_path, reference_log(tmp_path, text)) == 1
    assert "| diorc | mixer | tt | 25 | elapsed |  | 11.2 | no reference |" in capsys.readouterr().out


def test_missing_reference_fails(tmp_path):
    bench_run(tmp_path, "mixer", "tt", "run.log", "Total elapsed time (seconds) = 25 \n")
    assert cpu_table.main(tmp_path, tmp_path / "reference.log") == 1


def test_a_bench_without_budget_fails(tmp_path):
    bench_run(tmp_path, "newbench", "tt", "command.log", "bench_cpu_s = 10\n")
    assert cpu_table.main(tmp_path, reference_log(tmp_path)) == 1


def test_sim_runs_and_empty_builds(tmp_path):
    bench_run(tmp_path / "x", "loop", "tt", "command.log", "bench_cpu_s = 10\n")
    (tmp_path / "x" / "diorc").rename(tmp_path / "x" / "diorc.sim.loop")
    assert cpu_table.main(tmp_path / "x", reference_log(tmp_path)) == 1


def test_fault_reruns_are_listed(tmp_path):
    bench_run(tmp_path, "model", "tt", "command.log", "bench_cpu_s = 900\n")
    rerun = tmp_path / "diorc" / "faults" / "pump2_units" / "run" / "spec" / "model" / "ss_hot"
    rerun.mkdir(parents=True)
    (rerun / "command.log").write_text("bw2_mhz = 3.7\nbench_cpu_s = 1140\n")
    table = cpu_table.rows(tmp_path, 20.0)
    assert [row[:3] for row in table] == [("diorc", "model", "tt"), ("diorc fault pump2_units", "model", "ss_hot")]
    assert table[0][5:] == ("45.0", "56.2", "within")
    assert table[1][3:] == ("1140", "CPU", "57.0", "56.2", "over")
