"""Tests of the real-number model's runs and parameter file."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sndr  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "invar_twin_model")
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")


@pytest.fixture(scope="module")
def model():
    print("building the model with make model")
    result = subprocess.run(["make", "-C", ROOT, "model"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return MODEL


def run(model, tmp_path, params, *plusargs):
    trajectory = tmp_path / "trajectory.txt"
    record = tmp_path / "record.txt"
    result = subprocess.run([model, f"+params={params}", f"+trajectory={trajectory}", f"+record={record}",
                             *plusargs], capture_output=True, text=True, timeout=120)
    return result, trajectory, record


def test_short_run(model, tmp_path):
    print("two iterations from +80 ps and the record")
    result, trajectory, record = run(model, tmp_path, CASE, "+iterations=2")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in trajectory.read_text().splitlines()]
    assert rows[0] == ["1", "64", "80.0000"]
    assert [row[0] for row in rows] == ["1", "2"]
    assert int(rows[1][1]) == 63
    channels, codes = sndr.read_record(str(record))
    assert len(codes) == 8192
    assert all(channels[1:] != channels[:-1])


def test_ideal_converter(model, tmp_path):
    print("no noise, no offset, fast settling: an ideal 8-bit converter")
    path = tmp_path / "ideal.txt"
    text = open(CASE).read()
    for name, value in [("comparator_noise_v", "0"), ("ktc_noise_v", "0"), ("settle_tau_s", "0.01e-9"),
                        ("sampler_bandwidth_hz", "100e9")]:
        text = "\n".join(f"{name} = {value}" if line.startswith(name + " ") else line
                         for line in text.splitlines()) + "\n"
    path.write_text(text)
    result, _, record = run(model, tmp_path, str(path), "+iterations=1", "+cal_en=0", "+skew_ps=0",
                            "+offset_ch1_mv=0", "+offset_ch2_mv=0")
    assert result.returncode == 0, result.stdout + result.stderr
    assert sndr.record_sndr_db(str(record), 15.1055e6) == pytest.approx(48.75, abs=0.3)


def test_seed(model, tmp_path):
    print("same seed, same record; another seed, another record")
    records = []
    for index, seed in enumerate([1, 1, 2]):
        folder = tmp_path / str(index)
        folder.mkdir()
        result, _, record = run(model, folder, CASE, "+iterations=1", f"+seed={seed}")
        assert result.returncode == 0, result.stdout + result.stderr
        records.append(record.read_text())
    assert records[0] == records[1]
    assert records[0] != records[2]


@pytest.mark.parametrize("case", ["missing", "unknown", "repeated", "suffix", "empty", "no_equals"])
def test_bad_parameter_file_fails(model, tmp_path, case):
    print(f"parameter file with a {case} entry must stop the model")
    lines = open(CASE).read().splitlines()
    if case == "missing":
        lines = [line for line in lines if not line.startswith("settle_tau_s")]
    elif case == "unknown":
        lines.append("settle_time_s = 1e-9")
    elif case == "repeated":
        lines.append("settle_tau_s = 0.35e-9")
    elif case == "suffix":
        lines = [line.replace("0.35e-9", "0.35n") for line in lines]
    elif case == "empty":
        lines = [line.replace("0.35e-9", "") for line in lines]
    else:
        lines = [line.replace("settle_tau_s =", "settle_tau_s") for line in lines]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result, _, _ = run(model, tmp_path, str(path), "+iterations=1")
    assert result.returncode != 0


def test_missing_parameter_file_fails(model, tmp_path):
    result, _, _ = run(model, tmp_path, str(tmp_path / "absent.txt"), "+iterations=1")
    assert result.returncode != 0


def test_bad_plusarg_fails(model, tmp_path):
    result, _, _ = run(model, tmp_path, CASE, "+iterations=1", "+skew_ps=80ps")
    assert result.returncode != 0


def test_late_decisions_hold_the_comparator(model, tmp_path):
    print("decisions slower than the window at any input: the comparator never changes")
    path = tmp_path / "late.txt"
    path.write_text("\n".join("comparator_decision_s = 5e-9" if line.startswith("comparator_decision_s ") else line
                              for line in open(CASE).read().splitlines()) + "\n")
    result, _, record = run(model, tmp_path, str(path), "+iterations=1", "+cal_en=0")
    assert result.returncode == 0, result.stdout + result.stderr
    _, codes = sndr.read_record(str(record))
    assert set(codes) == {0}
    assert "late decisions 0 on" not in result.stdout
