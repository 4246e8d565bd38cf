"""Tests of the decision budget reader."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import decision_budget  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "decision_budget.py")
LOCKED = """
[[spec]]
name = "comparator_decision"
figure = "comparator.decision_ns"
max = 1.5
unit = "ns"
"""
BUDGET = """
[[spec]]
name = "comparator_decision_budget"
figure = "comparator.decision_ns"
max = {budget}
unit = "{unit}"
"""
ROW = LOCKED + BUDGET


def write(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


def test_project_configuration_holds_one_budget():
    budget = decision_budget.decision_budget_ns()
    assert 0 < budget <= 1.5


def test_budget_is_the_row_not_the_locked_limit(tmp_path):
    assert decision_budget.decision_budget_ns(write(tmp_path, ROW.format(budget=0.8, unit="ns"))) == 0.8


def test_command_prints_the_budget(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(write(tmp_path, ROW.format(budget=1.0, unit="ns")))],
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "1"


@pytest.mark.parametrize("text", [
    "",
    LOCKED,
    ROW.format(budget=1.0, unit="ns") + BUDGET.format(budget=0.9, unit="ns"),
    ROW.format(budget=1.0, unit="ps"),
    ROW.format(budget='"1.0"', unit="ns"),
    ROW.format(budget=0, unit="ns"),
    "[[spec]\nname = ",
])
def test_missing_repeated_or_garbled_row_fails(tmp_path, text):
    with pytest.raises(decision_budget.BudgetError):
        decision_budget.decision_budget_ns(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(decision_budget.BudgetError):
        decision_budget.decision_budget_ns(tmp_path / "none.toml")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.toml")], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_converter_testbench_captures_at_the_budget():
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "converter.sp")
    with open(deck) as handle:
        values = [line.split("=")[1].strip() for line in handle if line.startswith(".param decision_budget")]
    assert len(values) == 1 and values[0].endswith("n")
    assert float(values[0][:-1]) == decision_budget.decision_budget_ns()
