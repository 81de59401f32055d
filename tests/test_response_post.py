# ----------------------------------------------------------------------
# test_response_post.py   Post script of the response bench
# ----------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import SETTLE as SETTLE_S
from test_measure import bench_file

POST = Path(__file__).resolve().parent.parent / "benches" / "response_post.py"
SETTLE = 100    # steps before the window that the run reports
WINDOW = "window_start_ns = 62.5\n"


def write_record(path, tau_ps):
    path.write_text(json.dumps({"switches": {"rotation": {"tau_ps": tau_ps}}}))


def run_post(folder, vdd="1.2", record=None):
    if record is None:
        record = folder / "design.json"
        write_record(record, SETTLE_S / 5.3 * 1e12)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SCUREL_RECORD=str(record))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def probed(path):
    """Phase vectors named as the bench names them, inside xdut."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0].replace("v(p", "v(xdut.p") + "".join(lines[1:]))


@pytest.fixture
def folder(tmp_path):
    bench_file(tmp_path / "response.txt", settle=SETTLE)
    probed(tmp_path / "response.txt")
    return tmp_path


def test_figures_and_core_time(folder):
    (folder / "run.log").write_text(WINDOW + "Total analysis time (seconds) = 270.0\n")
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures)[:6] == ["fc_error_pct", "image_rejection_db", "gain_db", "supply_ma",
                                 "phase_gap_ps", "phase_overlap_ps"]
    assert float(figures["core_minutes"]) == pytest.approx(4.5)


@pytest.mark.parametrize("log", [WINDOW, WINDOW + "Total analysis time (seconds) = 240.0\n" * 2])
def test_core_time_needs_one_transient(folder, log):
    (folder / "run.log").write_text(log)
    result = run_post(folder)
    assert result.returncode == 2
    assert "core_minutes" not in result.stdout


@pytest.mark.parametrize("log", ["", WINDOW * 2, "window_start_ns = fifty\n", "window_start_ns = 5e\n"])
def test_window_start_needs_one_value(folder, log):
    (folder / "run.log").write_text(log + "Total analysis time (seconds) = 240.0\n")
    result = run_post(folder)
    assert result.returncode == 2 and result.stdout == ""
    assert "window_start_ns" in result.stderr


def test_supply_level_must_be_given(folder):
    result = run_post(folder, vdd=None)
    assert result.returncode == 2 and "SIGNOFF_VDD" in result.stderr


def test_missing_waveforms_fail(folder):
    (folder / "response.txt").unlink()
    (folder / "run.log").write_text("")
    result = run_post(folder)
    assert result.returncode == 2 and result.stdout == ""


@pytest.mark.parametrize("content", [None, "{", json.dumps({"switches": {}}), json.dumps({"switches": {"rotation": {"tau_ps": -1}}})])
def test_settling_time_needs_a_record(folder, content):
    (folder / "run.log").write_text(WINDOW + "Total analysis time (seconds) = 240.0\n")
    record = folder / "record.json"
    if content is not None:
        record.write_text(content)
    result = run_post(folder, record=record)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("response_post: ")


@pytest.mark.parametrize("tau_ps, passes", [(100.0, True), (111.0, False)])
def test_settling_time_from_the_record(folder, tau_ps, passes):
    """The bench file's pulses are 585 ps wide with 16 ps of edges, so 569 ps holds 5.3 tau of 107.4 ps."""
    (folder / "run.log").write_text(WINDOW + "Total analysis time (seconds) = 240.0\n")
    record = folder / "record.json"
    write_record(record, tau_ps)
    result = run_post(folder, record=record)
    assert (result.returncode == 0) is passes, result.stderr
    if not passes:
        assert "of settling" in result.stderr
