"""CPU figures of the benches and their total."""

import os
import time
from pathlib import Path

import pytest

from benches import cpu_total
from benches.usage import UsageError, ngspice_cpu, process_cpu

CASES = Path(__file__).parent / "cases" / "cpu"


def test_usage_reads_user_and_system_time_of_the_last_status():
    # the status is cumulative over the process, so the last one holds every run, and ngspice's
    # own analysis time, which is wall-clock time, is never read
    ticks = os.sysconf("SC_CLK_TCK")
    assert ngspice_cpu(CASES / "usage_two_runs.log") == pytest.approx(25300 / ticks)


def test_usage_without_a_process_status_fails():
    with pytest.raises(UsageError, match="no ngspice process status"):
        ngspice_cpu(CASES / "usage_no_analysis.log")


def test_garbled_process_status_fails():
    with pytest.raises(UsageError, match="unreadable"):
        ngspice_cpu(CASES / "usage_garbled.log")


def test_a_running_process_reads_its_own_cpu_time():
    spent = process_cpu(os.getpid())
    assert 0 < spent < time.process_time() + 1


def runs(tmp_path, figures):
    for index, text in enumerate(figures):
        folder = tmp_path / "spec" / f"bench{index % 2}" / f"corner{index}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "post.log").write_text(text)
    return tmp_path


def test_total_adds_every_run_and_keeps_the_longest(tmp_path):
    root = runs(tmp_path, ["chain_cpu_s = 100.0\nchain_points = 50\n", "cpu_s = 20\n", "chain_cpu_s = 300\n"])
    benches = cpu_total.totals([root])
    assert benches[f"{root.name}/bench0"]["cpu"] == pytest.approx(400.0)
    assert benches[f"{root.name}/bench0"]["longest"] == pytest.approx(300.0)
    assert benches[f"{root.name}/bench0"]["points"] == pytest.approx(50.0)
    assert benches[f"{root.name}/bench1"]["cpu"] == pytest.approx(20.0)


@pytest.mark.parametrize("order", [(100.0, 300.0), (300.0, 100.0)])
def test_longest_run_in_both_orders(tmp_path, order):
    root = runs(tmp_path, [f"cpu_s = {order[0]}\n", "cpu_s = 1\n", f"cpu_s = {order[1]}\n"])
    assert cpu_total.totals([root])[f"{root.name}/bench0"]["longest"] == pytest.approx(300.0)


def test_run_without_its_cpu_figure_fails(tmp_path):
    root = runs(tmp_path, ["cpu_s = 10\n", "gain_db = 20\n"])
    with pytest.raises(cpu_total.TotalError, match="0 CPU figures"):
        cpu_total.totals([root])
    assert cpu_total.main([str(root)]) == 1


def test_garbled_cpu_figure_fails(tmp_path):
    root = runs(tmp_path, ["cpu_s = ten\n"])
    with pytest.raises(cpu_total.TotalError):
        cpu_total.totals([root])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_total.TotalError, match="no runs"):
        cpu_total.totals([tmp_path])
