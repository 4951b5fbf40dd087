import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def bench_run(build, bench, corner, log, text):
    folder = build / "diorc" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_budgets_judged_both_ways(tmp_path):
    bench_run(tmp_path, "loop", "tt", "command.log", "count_errors = 0\nbench_cpu_s = 1499.6\n")
    bench_run(tmp_path, "loop", "ss_hot", "command.log", "bench_cpu_s = 1500.4\n")
    bench_run(tmp_path, "cp", "tt", "run.log", "Total elapsed time (seconds) = 95.2 \n")
    table = {(row[1], row[2]): row for row in cpu_table.rows(tmp_path)}
    assert table["loop", "tt"][3:] == ("1500", "CPU", "1500", "within")
    assert table["loop", "ss_hot"][-1] == "over"
    assert table["cp", "tt"][3:] == ("95", "elapsed", "180", "within")
    assert cpu_table.main(tmp_path) == 0


def test_the_last_figure_counts(tmp_path):
    bench_run(tmp_path, "settle", "tt", "command.log", "bench_cpu_s = 2000\nbench_cpu_s = 100\n")
    assert cpu_table.rows(tmp_path)[0][3] == "100"


def test_missing_or_garbled_time_fails(tmp_path):
    bench_run(tmp_path, "blocks", "tt", "command.log", "bench_cpu_s = lots\n")
    bench_run(tmp_path, "mixer", "tt", "run.log", "no timing here\n")
    assert [row[-1] for row in cpu_table.rows(tmp_path)] == ["not recorded", "not recorded"]
    assert cpu_table.main(tmp_path) == 1


def test_a_bench_without_budget_fails(tmp_path):
    bench_run(tmp_path, "newbench", "tt", "command.log", "bench_cpu_s = 10\n")
    assert cpu_table.main(tmp_path) == 1


def test_sim_runs_and_empty_builds(tmp_path):
    bench_run(tmp_path / "x", "loop", "tt", "command.log", "bench_cpu_s = 10\n")
    (tmp_path / "x" / "diorc").rename(tmp_path / "x" / "diorc.sim.loop")
    assert cpu_table.main(tmp_path / "x") == 1


def test_fault_reruns_are_listed(tmp_path):
    bench_run(tmp_path, "model", "tt", "command.log", "bench_cpu_s = 500\n")
    rerun = tmp_path / "diorc" / "faults" / "pump2_units" / "run" / "spec" / "model" / "ss_hot"
    rerun.mkdir(parents=True)
    (rerun / "command.log").write_text("bw2_mhz = 3.7\nbench_cpu_s = 640\n")
    table = cpu_table.rows(tmp_path)
    assert [row[:3] for row in table] == [("diorc", "model", "tt"), ("diorc fault pump2_units", "model", "ss_hot")]
    assert table[1][3:] == ("640", "CPU", "600", "over")
