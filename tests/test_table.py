"""Tests of python/gigso_table.py on made-up logs of the offsets bench."""

import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "python" / "gigso_table.py"
sys.path.insert(0, str(SCRIPT.parent))

import gigso_table  # noqa: E402

BISECT = [-36.75, -25.875, -16.5, -5.25, 5.25, 16.625, 25.5, 36.625]
COUNTS = [-34.312, -24.0, -15.25, -4.5, 4.75, 15.5, 24.75, 35.25]


def log_text(skip=()):
    lines = ["calibration windows: 4"]
    lines += [f"bisect{k}_ps = {value}" for k, value in enumerate(BISECT)]
    lines += [f"tap_skew_code{k}_ps = 0.01" for k in range(3)]
    for k, (bisect, count) in enumerate(zip(BISECT, COUNTS)):
        lines += [f"count{k}_ps = {count:.3f}", f"diff{k}_ps = {count - bisect:.3f}"]
    lines += ["cal_error_max_ps = 2.438", "step_min_ps = 8.875", "step_max_ps = 11.375"]
    return "\n".join(line for line in lines if line.split(" = ")[0] not in skip) + "\n"


def test_known_log():
    assert gigso_table.offsets_table(log_text()).splitlines() == [
        "arbiter  bisection (ps)  count (ps)  difference (ps)",
        "A0              -36.750     -34.312            2.438",
        "A1              -25.875     -24.000            1.875",
        "A2              -16.500     -15.250            1.250",
        "A3               -5.250      -4.500            0.750",
        "A4                5.250       4.750           -0.500",
        "A5               16.625      15.500           -1.125",
        "A6               25.500      24.750           -0.750",
        "A7               36.625      35.250           -1.375",
    ]


def test_missing_arbiter():
    with pytest.raises(gigso_table.TableError, match=r"A5 has no bisection offset \(bisect5_ps\)"):
        gigso_table.offsets_table(log_text(skip={"bisect5_ps"}))


def test_garbled_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(log_text().replace("count3_ps = -4.500", "count3_ps = -4.5.00"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "count3_ps = '-4.5.00' is not a number" in result.stderr
