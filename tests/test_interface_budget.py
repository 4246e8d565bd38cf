"""Tests of the interface budget reader."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import interface_budget  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "interface_budget.py")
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
    budget = interface_budget.decision_budget_ns()
    assert 0 < budget <= 1.5


def test_budget_is_the_row_not_the_locked_limit(tmp_path):
    assert interface_budget.decision_budget_ns(write(tmp_path, ROW.format(budget=0.8, unit="ns"))) == 0.8


def test_command_prints_the_budget(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "decision", str(write(tmp_path, ROW.format(budget=1.0, unit="ns")))],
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
    with pytest.raises(interface_budget.BudgetError):
        interface_budget.decision_budget_ns(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(interface_budget.BudgetError):
        interface_budget.decision_budget_ns(tmp_path / "none.toml")
    result = subprocess.run([sys.executable, SCRIPT, "decision", str(tmp_path / "none.toml")], capture_output=True,
                            text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_converter_testbench_captures_at_the_budget():
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "converter.sp")
    with open(deck) as handle:
        values = [line.split("=")[1].strip() for line in handle if line.startswith(".param decision_budget")]
    assert len(values) == 1 and values[0].endswith("n")
    assert float(values[0][:-1]) == interface_budget.decision_budget_ns()


CORNERS = """
[[corner]]
name = "ss_cold"
process = "ss"
params = {{vcm = 0.9, t_logic = {slow}, t_edge = 0.32e-9}}

[[corner]]
name = "ff_cold"
process = "ff"
params = {{vcm = 0.9, t_logic = {fast}, t_edge = 0.12e-9}}
"""


def test_locked_corners_give_t_logic():
    assert interface_budget.logic_delay_ns("ss_cold") > interface_budget.logic_delay_ns("ff_cold") > 0


def test_t_logic_is_the_named_corners(tmp_path):
    path = write(tmp_path, CORNERS.format(slow=1.6e-9, fast=0.5e-9))
    assert interface_budget.logic_delay_ns("ss_cold", path) == pytest.approx(1.6)
    assert interface_budget.logic_delay_ns("ff_cold", path) == pytest.approx(0.5)
    path = write(tmp_path, CORNERS.format(slow=0.5e-9, fast=1.6e-9))
    assert interface_budget.logic_delay_ns("ss_cold", path) == pytest.approx(0.5)
    assert interface_budget.logic_delay_ns("ff_cold", path) == pytest.approx(1.6)


def test_command_prints_t_logic(tmp_path):
    path = write(tmp_path, CORNERS.format(slow=1.45e-9, fast=0.5e-9))
    result = subprocess.run([sys.executable, SCRIPT, "t_logic", "ss_cold", str(path)], capture_output=True,
                            text=True, check=True)
    assert result.stdout.strip() == "1.45"


@pytest.mark.parametrize("text, corner", [
    (CORNERS.format(slow=1.6e-9, fast=0.5e-9), "nokit_cold"),
    (CORNERS.format(slow=1.6, fast=0.5e-9), "ss_cold"),
    (CORNERS.format(slow='"1.6n"', fast=0.5e-9), "ss_cold"),
    (CORNERS.format(slow=1.6e-9, fast=0.5e-9) * 2, "ss_cold"),
    ("[[corner]]\nname = \"ss_cold\"\n", "ss_cold"),
    ("[[corner]\nname = ", "ss_cold"),
])
def test_missing_repeated_or_garbled_t_logic_fails(tmp_path, text, corner):
    with pytest.raises(interface_budget.BudgetError):
        interface_budget.logic_delay_ns(corner, write(tmp_path, text))


def write_model(tmp_path, text):
    path = tmp_path / "port.spice"
    path.write_text(text)
    return path


def test_port_model_gives_the_route_load():
    assert 0 < interface_budget.route_load_pf() < 0.1


@pytest.mark.parametrize("value, pf", [("10f", 0.01), ("20F", 0.02), ("0.015p", 0.015), ("5e-15", 0.005)])
def test_route_load_reads_spice_numbers(tmp_path, value, pf):
    path = write_model(tmp_path, f"* port\n.param port_route_load = {value}\n.subckt p a b\n.ends p\n")
    assert interface_budget.route_load_pf(path) == pytest.approx(pf)


def test_command_prints_the_route_load(tmp_path):
    path = write_model(tmp_path, ".param port_route_load = 12f\n")
    result = subprocess.run([sys.executable, SCRIPT, "route_load", str(path)], capture_output=True, text=True,
                            check=True)
    assert result.stdout.strip() == "0.012"


@pytest.mark.parametrize("text", [
    "",
    "* .param port_route_load = 10f\n",
    ".param port_route_load = 10f\n.param port_route_load = 20f\n",
    ".param port_route_load = ten\n",
    ".param port_route_load = 10meg\n",
    ".param port_route_load = 2p\n",
    ".param port_route_load = -10f\n",
    ".param port_route_load =\n",
])
def test_missing_repeated_or_garbled_route_load_fails(tmp_path, text):
    with pytest.raises(interface_budget.BudgetError):
        interface_budget.route_load_pf(write_model(tmp_path, text))


def test_missing_model_and_unknown_budget_fail(tmp_path):
    with pytest.raises(interface_budget.BudgetError):
        interface_budget.route_load_pf(tmp_path / "none.spice")
    result = subprocess.run([sys.executable, SCRIPT, "nokit_budget"], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
