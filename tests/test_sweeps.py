"""Trim procedure on the count files of the full transistor sweeps (make sweeps)."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "python" / "gigso_trim.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

import gigso_sweep  # noqa: E402
import gigso_trim  # noqa: E402

CORNERS = ["tt", "ss_cold"]
NORMAL = {corner: CASES / f"sweep_{corner}.txt" for corner in CORNERS}
SWAPPED = {corner: CASES / f"sweep_{corner}_swapped.txt" for corner in CORNERS}
ALL = [*NORMAL.values(), *SWAPPED.values()]
SAMPLES = re.compile(r"(?m)^# VALID gave (\d+) samples in the (\d+) SCLK cycles of the REF1 window "
                     r"and (\d+) in the (\d+) of REF2$")


def trim(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# Runs that lost samples. The bench fails on them, but their files are kept so
# that the loss shows here.
LOST = {
    "sweep_tt": "commit 062725a at M = 2: VALID lost 6 of 289 samples against REF1 and 1 against REF2, "
                "where the oscillator pulses barely overlap (d = -350 to -370 ps)",
    "sweep_tt_swapped": "commit 062725a at M = 2: VALID lost 5 of 302 samples against REF1 and 3 against REF2, "
                        "where the oscillator pulses barely overlap (d = +226 to +326 ps)",
    "sweep_ss_cold": "commit 062725a at M = 2: VALID lost 14 and 15 of 289 samples, where the oscillator "
                     "pulses barely overlap (d = -330 to -442 ps)",
    "sweep_ss_cold_swapped": "commit 062725a at M = 2: VALID lost 15 and 16 of 302 samples, where the "
                             "oscillator pulses barely overlap (d = +202 to +354 ps)",
}


def stream_of(path):
    return path.with_name(f"{path.stem}_stream.txt")


def listed(paths, misses):
    return [pytest.param(path, id=path.stem, marks=pytest.mark.xfail(strict=True, reason=misses[path.stem]))
            if path.stem in misses else pytest.param(path, id=path.stem) for path in paths]


@pytest.mark.parametrize("path", ALL)
def test_one_full_sweep_of_every_arbiter(path):
    text = path.read_text()
    assert text.splitlines()[0] == gigso_sweep.COUNT_TITLE
    count_file = gigso_trim.read_count_file(path)
    assert (count_file.T_A, count_file.T_B, count_file.Q) == (1000, 996, 249)
    assert count_file.M == gigso_sweep.M and math.gcd(count_file.M, count_file.Q) == 1
    assert count_file.corner == path.stem.removeprefix("sweep_").removesuffix("_swapped")
    pairs = sorted((int(row[0]), int(row[1])) for row in count_file.sweeps)
    assert pairs == [(k, refsel) for k in range(8) for refsel in (0, 1)]


@pytest.mark.parametrize("path", listed(ALL, LOST))
def test_no_sample_was_lost(path):
    samples = SAMPLES.search(path.read_text())
    assert samples, "the count file does not say how many samples VALID gave"
    ref1, ref1_cycles, ref2, ref2_cycles = map(int, samples.groups())
    assert (ref1, ref2) == (ref1_cycles, ref2_cycles)


@pytest.mark.parametrize("path", ALL, ids=lambda path: path.stem)
def test_stream_holds_every_sample(path):
    ref1, _, ref2, _ = map(int, SAMPLES.search(path.read_text()).groups())
    lines = stream_of(path).read_text().splitlines()
    assert lines[0] == gigso_sweep.STREAM_TITLE
    windows = [line for line in lines if line.startswith("refsel ")]
    assert windows == [f"refsel 0 samples {ref1}", f"refsel 1 samples {ref2}"]
    bits = [line for line in lines if not line.startswith(("#", "refsel "))]
    assert len(bits) == ref1 + ref2
    assert all(re.fullmatch(r"[01]{9}", line) for line in bits)


@pytest.mark.parametrize("path", list(NORMAL.values()))
def test_normal_sweeps_are_accepted(tmp_path, path):
    offsets = trim("offsets", path)
    assert (offsets.returncode, offsets.stderr) == (0, "")
    assert len(re.findall(r"(?m)^offset\d_ps = \S+$", offsets.stdout)) == 8

    table = tmp_path / "table.txt"
    result = trim("trim", path, "--out", table)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout.startswith(offsets.stdout)
    assert table.read_text().startswith(f"# GIGSO trim table from {path.name}\n")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mode", ["offsets", "trim"])
def test_swapped_sweeps_are_rejected(tmp_path, corner, mode):
    path = SWAPPED[corner]
    table = tmp_path / "table.txt"
    result = trim(mode, path, *(["--out", table] if mode == "trim" else []))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.startswith(f"gigso_trim: {path}: the 0-to-1 spacing from A0 to A7 ")
    assert result.stderr.endswith(", the oscillators are swapped\n")
    assert not table.exists()


@pytest.mark.parametrize("path", ALL)
def test_thresholds_give_the_wider_span(path):
    count_span, spacing_span = gigso_trim.spans(gigso_trim.read_count_file(path))
    if path in SWAPPED.values():
        assert abs(spacing_span) > abs(count_span)
    else:
        assert abs(count_span) > abs(spacing_span)


@pytest.mark.parametrize("path", ALL, ids=lambda path: path.stem)
def test_reversed_flag_as_gigso_count_sets_it(path):
    _, _, count, spacing, reversed_flag, overflow = gigso_trim.read_count_file(path).sweeps.T
    assert list(reversed_flag) == [int(abs(rise) > abs(fall)) for fall, rise in zip(count, spacing)]
    assert not overflow.any()
