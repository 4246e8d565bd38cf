"""Tests of the layout check helpers."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import drc_count  # noqa: E402
import flat_schematic  # noqa: E402

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'m1.2'</category><cell>{top}</cell><values><value>box: (0,0;1,1)</value></values></item>"


def report(path, top, count):
    path.write_text(REPORT.format(top=top, items=ITEM.format(top=top) * count))
    return str(path)


def test_violations_are_counted(tmp_path):
    assert drc_count.count(report(tmp_path / "a.lyrdb", "cell", 3), "cell") == 3
    assert drc_count.count(report(tmp_path / "b.lyrdb", "cell", 0), "cell") == 0


def test_report_on_another_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        drc_count.count(report(tmp_path / "a.lyrdb", "other", 0), "cell")


def test_missing_or_garbled_report_fails(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "drc_count.py")
    (tmp_path / "bad.lyrdb").write_text("<report-database><top-cell>cell")
    for name in ("none.lyrdb", "bad.lyrdb"):
        done = subprocess.run([sys.executable, script, str(tmp_path / name), "cell"], capture_output=True, text=True)
        assert done.returncode != 0
        assert done.stdout == ""


SCHEMATIC = """* test
.include inner.spice
.subckt top a b vdd vss
X1 a mid vdd vss stage wn=1.5
X2 mid b vdd vss stage
.ends top
"""
INNER = """.subckt stage in out vdd vss wn=1 wp=2
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp}
+ l=0.15
.ends stage
"""


def flatten(tmp_path, top="top"):
    (tmp_path / "top.spice").write_text(SCHEMATIC)
    (tmp_path / "inner.spice").write_text(INNER)
    circuits = flat_schematic.parse(flat_schematic.read_cards(tmp_path / "top.spice"))
    body = []
    flat_schematic.flatten(circuits, top, circuits[top]["ports"], {}, "", body)
    return body


def test_instance_sizes_override_defaults(tmp_path):
    body = flatten(tmp_path)
    assert body[0] == "X1.XMN mid a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435"
    assert body[2] == "X2.XMN b mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29"
    assert body[3] == "X2.XMP b mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15"


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "top.spice").write_text(SCHEMATIC)
    (tmp_path / "inner.spice").write_text(INNER)
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "flat_schematic.py")
    done = subprocess.run([sys.executable, script, str(tmp_path / "top.spice"), "nothing", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
