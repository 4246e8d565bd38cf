#!/usr/bin/env python3
"""Controller interface budgets."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "invar_twin.toml"
CORNERS = ROOT / "signoff" / "corners.limits.toml"
PORT_MODEL = ROOT / "benches" / "controller_port.spice"
ROW = "comparator_decision_budget"
ROUTE_PARAMETER = "port_route_load"
ROUTE_LINE = re.compile(rf"\s*\.param\s+{ROUTE_PARAMETER}\s*=\s*(.*?)\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"([-+0-9.eE]+)([afpnum]?)$", re.IGNORECASE)
SPICE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BudgetError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from error


def decision_budget_ns(config=CONFIG):
    """Largest decision time that the comparator's project row allows, in ns."""
    rows = [row for row in read_toml(config).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1:
        raise BudgetError(f"{config} holds {len(rows)} rows named {ROW}, not one")
    row = rows[0]
    if row.get("unit") != "ns":
        raise BudgetError(f"{ROW} is in {row.get('unit')!r}, not ns")
    budget = row.get("max")
    if isinstance(budget, bool) or not isinstance(budget, (int, float)) or not 0 < budget < 10:
        raise BudgetError(f"{ROW} has no usable max: {budget!r}")
    return float(budget)


def logic_delay_ns(corner, corners=CORNERS):
    """The locked corner's t_logic, the controller's clock-to-output budget, in ns."""
    found = [entry for entry in read_toml(corners).get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise BudgetError(f"{corners} holds {len(found)} corners named {corner!r}, not one")
    delay = found[0].get("params", {}).get("t_logic")
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 < delay < 10e-9:
        raise BudgetError(f"corner {corner} has no usable t_logic in s: {delay!r}")
    return float(delay) * 1e9


def route_load_pf(model=PORT_MODEL):
    """Route estimate of every controller output from the testbenches' port model, in pF."""
    try:
        lines = Path(model).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {model}: {error}") from error
    values = [match.group(1) for match in map(ROUTE_LINE.match, lines) if match]
    if len(values) != 1:
        raise BudgetError(f"{model} sets {ROUTE_PARAMETER} {len(values)} times, not once")
    number = SPICE_NUMBER.match(values[0])
    try:
        farads = float(number.group(1)) * SPICE_SCALE[number.group(2).lower()]
    except (AttributeError, ValueError):
        raise BudgetError(f"cannot read {ROUTE_PARAMETER} = {values[0]} in {model}") from None
    if not 0 < farads < 1e-12:
        raise BudgetError(f"{ROUTE_PARAMETER} = {values[0]} in {model} is no usable load")
    return farads * 1e12


USAGE = "usage: interface_budget.py [decision [CONFIG] | t_logic CORNER [CORNERS] | route_load [MODEL]]"


def main(argv):
    # Print the one budget that the first word names
    try:
        name, rest = (argv[1], argv[2:]) if len(argv) > 1 else ("decision", [])
        if name == "decision" and len(rest) <= 1:
            value = decision_budget_ns(*rest)
        elif name == "t_logic" and len(rest) in (1, 2):
            value = logic_delay_ns(*rest)
        elif name == "route_load" and len(rest) <= 1:
            value = route_load_pf(*rest)
        else:
            raise BudgetError(USAGE)
    except BudgetError as error:
        print(f"interface_budget: {error}", file=sys.stderr)
        return 1
    print(f"{value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
