# ----------------------------------------------------------------------------
# test_budget.py  bench CPU against its budget
# ----------------------------------------------------------------------------

import sys

import pytest

import budget

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n"


def test_cpu_of_a_known_child():
    status, cpu = budget.run("reset", [sys.executable, "-c", BURN.format(seconds=0.4)])
    assert status == 0
    assert 0.35 < cpu < 0.6


def test_exit_code_passes_through():
    status, cpu = budget.run("logic", [sys.executable, "-c", "raise SystemExit(3)"])
    assert status == 3
    assert cpu < 1.0


def test_over_and_under_budget(capsys):
    budget.report("reset", 25.0)
    over = capsys.readouterr()
    assert "cpu_total_s = 25.0" in over.out and "cpu_budget_s = 10" in over.out
    assert "against its budget of 10" in over.err

    budget.report("flow", 25.0)
    under = capsys.readouterr()
    assert "cpu_budget_s = 720" in under.out
    assert under.err == ""


def test_figures_follow_the_output(capfd):
    status = budget.main(["reset", "--", sys.executable, "-c", "print('unknown_outputs = 0')"])
    lines = capfd.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "unknown_outputs = 0"
    assert lines[1].startswith("cpu_total_s = ") and lines[2] == "cpu_budget_s = 10"


def test_unknown_bench_and_empty_command():
    with pytest.raises(ValueError):
        budget.run("nosuchbench", ["true"])
    with pytest.raises(ValueError):
        budget.run("dco", [])


def test_bad_usage_and_missing_program():
    assert budget.main(["dco"]) == 2
    assert budget.main(["dco", "python3", "x"]) == 2
    assert budget.main(["dco", "--", "/nonexistent/program"]) == 2
