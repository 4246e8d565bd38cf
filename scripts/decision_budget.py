#!/usr/bin/env python3
"""Comparator decision budget."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "invar_twin.toml"
ROW = "comparator_decision_budget"


class BudgetError(Exception):
    pass


def decision_budget_ns(config=CONFIG):
    """Largest decision time that the comparator's project row allows, in ns."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"cannot read {config}: {error}") from error

    rows = [row for row in settings.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1:
        raise BudgetError(f"{config} holds {len(rows)} rows named {ROW}, not one")
    row = rows[0]
    if row.get("unit") != "ns":
        raise BudgetError(f"{ROW} is in {row.get('unit')!r}, not ns")
    budget = row.get("max")
    if isinstance(budget, bool) or not isinstance(budget, (int, float)) or not 0 < budget < 10:
        raise BudgetError(f"{ROW} has no usable max: {budget!r}")
    return float(budget)


def main():
    try:
        print(f"{decision_budget_ns(sys.argv[1] if len(sys.argv) > 1 else CONFIG):g}")
    except BudgetError as error:
        print(f"decision_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
