"""Read figures of a calibration window: raw file, zones and margins."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import gigso_read  # noqa: E402


def write_raw(path, vectors, points=None):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "V(xdut.clk)": time * 1e9})
    vectors = gigso_read.read_raw(tmp_path / "a.raw")
    assert set(vectors) == {"time", "v(xdut.clk)"}
    assert np.allclose(vectors["v(xdut.clk)"], np.linspace(0, 1, 11))


def test_truncated_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(a)": time}, points=12)
    with pytest.raises(gigso_read.ReadError, match="bytes of data"):
        gigso_read.read_raw(tmp_path / "a.raw")


def test_raw_file_without_data_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(gigso_read.ReadError, match="no binary section"):
        gigso_read.read_raw(tmp_path / "a.raw")


def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert np.allclose(gigso_read.crossings(time, wave, 0.5, True), [0.25])
    assert np.allclose(gigso_read.crossings(time, wave, 0.5, False), [2.75])


def test_zone_width_interpolates_between_samples():
    # difference falls 0.4 V a 4 ps step through zero: |difference| < 0.1 V over 2 ps
    d = np.array([8.0, 4.0, 0.0, -4.0])
    difference = np.array([1.0, 0.6, -0.2, -0.6])
    assert gigso_read.zone_width(d, difference, 0.1) == pytest.approx(1.0)
    assert gigso_read.zone_width(d, difference, 0.3) == pytest.approx(2.5 + 1.0)
    # order of the samples does not matter
    assert gigso_read.zone_width(d[::-1], difference[::-1], 0.1) == pytest.approx(1.0)


def test_zone_width_counts_a_flat_undecided_stretch():
    d = np.array([8.0, 4.0, 0.0, -4.0])
    assert gigso_read.zone_width(d, np.array([1.0, 0.0, 0.0, -1.0]), 0.5) == pytest.approx(4.0 + 2.0 + 2.0)


def test_zone_needs_two_samples():
    with pytest.raises(gigso_read.ReadError):
        gigso_read.zone_width([1.0], [0.0], 0.1)


def window_vectors(read_delay, decide_delay, reverse_delay, fall_delay, crossing_cycle=2.5, cycles=5):
    """One window of five 1 ns cycles, every sampler alike: d falls 4 ps a cycle from +10 ps, the input
    difference at the read falls 0.8 V a cycle through zero between cycles 2 and 3, the latch splits
    decide_delay after the read, the inputs return reverse_delay after it and a spine falls
    fall_delay after it."""
    step = 1e-12
    time = np.arange(0, cycles * 1e-9, step)
    cycle = np.floor(time / 1e-9)
    local = time - cycle * 1e-9
    clock = ((local >= read_delay) & (local < read_delay + 0.3e-9)) * 1.8
    level = np.clip(0.8 * (crossing_cycle - cycle), -1.8, 1.8)
    difference = np.where(local < read_delay + reverse_delay, level, 0.0)
    split = (local >= read_delay + decide_delay) & (local < read_delay + 0.3e-9)
    spine = (local < read_delay + fall_delay) * 1.8
    vectors = {"time": time, "v(xdut.clk)": clock, "v(xdut.clkref)": clock,
               "v(xdut.spine_s)": spine, "v(xdut.spine_p)": spine}
    for sampler in gigso_read.SAMPLERS:
        name = gigso_read.sampler_name(sampler)
        first, second = (f"v(xdut.yb{name})", f"v(xdut.ya{name})") if sampler == "r2" else (f"v(xdut.ya{name})", f"v(xdut.yb{name})")
        vectors[first] = 0.9 + difference / 2
        vectors[second] = 0.9 - difference / 2
        vectors[f"v(xdut.xsamp{name}.setb)"] = np.where(split, 0.0, 1.8)
        vectors[f"v(xdut.xsamp{name}.resetb)"] = np.full_like(time, 1.8)
    return vectors


def test_read_figures_of_a_known_window():
    vectors = window_vectors(read_delay=0.4e-9, decide_delay=0.05e-9, reverse_delay=0.12e-9, fall_delay=0.2e-9)
    figures = gigso_read.read_figures(vectors, [0.0], [10.0], 5, 0.2, 1.8)
    zone, decision, release = figures["3"]
    # 0.8 V per 4 ps: |difference| < 0.2 V over 2 ps of d
    assert zone == pytest.approx(2.0)
    assert decision == pytest.approx(70.0, abs=1.5)
    assert release == pytest.approx(200.0, abs=1.5)
    assert set(figures) == set(gigso_read.SAMPLERS)


def test_read_figures_report_the_worst_margin_not_the_first():
    early = window_vectors(read_delay=0.4e-9, decide_delay=0.05e-9, reverse_delay=0.30e-9, fall_delay=0.25e-9)
    late = window_vectors(read_delay=0.4e-9, decide_delay=0.05e-9, reverse_delay=0.08e-9, fall_delay=0.10e-9)
    # second half of the run from the late window
    joined = {name: np.where(early["time"] < 2.9e-9, early[name], late[name]) for name in early}
    figures = gigso_read.read_figures(joined, [0.0], [10.0], 5, 0.2, 1.8)
    _, decision, release = figures["0"]
    assert decision == pytest.approx(30.0, abs=1.5)
    assert release == pytest.approx(100.0, abs=1.5)


def test_missing_read_fails():
    vectors = window_vectors(read_delay=0.4e-9, decide_delay=0.05e-9, reverse_delay=0.12e-9, fall_delay=0.2e-9)
    with pytest.raises(gigso_read.ReadError, match="rose 5 times"):
        gigso_read.read_figures(vectors, [0.0], [10.0], 6, 0.2, 1.8)


def test_missing_vector_fails():
    vectors = window_vectors(read_delay=0.4e-9, decide_delay=0.05e-9, reverse_delay=0.12e-9, fall_delay=0.2e-9)
    del vectors["v(xdut.xsamp_r2.resetb)"]
    with pytest.raises(gigso_read.ReadError, match="resetb"):
        gigso_read.read_figures(vectors, [0.0], [10.0], 5, 0.2, 1.8)
