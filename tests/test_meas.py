"""Tests of python/gigso_meas.py on made-up logs with known figures."""

import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "python" / "gigso_meas.py"
sys.path.insert(0, str(SCRIPT.parent))

import gigso_meas  # noqa: E402


def run(kind, text, tmp_path):
    log = tmp_path / "run.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), kind, str(log)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# offsets logs

BISECT = [-31.2, -22.9, -13.1, -4.6, 4.8, 13.3, 22.1, 31.9]
COUNTS = [
    [-8, -6, -4, -2, 1, 3, 5, 7],
    [-8, -6, -3, -1, 1, 3, 6, 8],
    [-7, -5, -3, -1, 2, 4, 6, 8],
    [-8, -6, -3, -1, 1, 3, 6, 8],
]


def offsets_log(bisect=BISECT, counts=COUNTS, seen=None, chatter=True):
    lines = []
    if chatter:
        lines += ["Circuit: GIGSO offsets", "Doing analysis at TEMP = 27.000000", ""]
    for k, value in enumerate(bisect):
        lines.append(f"bisect{k} = {value}")
    for window, row in enumerate(counts):
        for k, count in enumerate(row):
            flag = 1 if seen is None else seen[window][k]
            lines.append(f"w{window}_count{k} = {count}")
            lines.append(f"w{window}_seen{k} = {flag}")
    return "\n".join(lines) + "\n"


def test_offsets_known_answer(tmp_path):
    result, figures = run("offsets", offsets_log(), tmp_path)
    assert result.returncode == 0, result.stderr

    # 4 ps times the mean count of the four windows
    expected = [-31.0, -23.0, -13.0, -5.0, 5.0, 13.0, 23.0, 31.0]
    for k in range(8):
        assert figures[f"count{k}_ps"] == pytest.approx(expected[k], abs=1e-3)
        assert figures[f"diff{k}_ps"] == pytest.approx(expected[k] - BISECT[k], abs=1e-3)
    assert figures["diff7_ps"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["diff6_ps"] == pytest.approx(0.9, abs=1e-3)
    assert figures["cal_error_max_ps"] == pytest.approx(0.9, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(8.3, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(9.8, abs=1e-3)


def test_bisection_steps_without_counts():
    # a window that never saw an arbiter switch leaves only the bisection
    seen = [[1] * 8 for _ in COUNTS]
    seen[0][7] = 0
    text = offsets_log(seen=seen)
    with pytest.raises(gigso_meas.MeasurementError, match="arbiter 7"):
        gigso_meas.count_offsets(text, 4)
    figures = dict(gigso_meas.bisection_steps(text))
    assert figures == {"step_min_ps": pytest.approx(8.3), "step_max_ps": pytest.approx(9.8)}


def test_bisection_steps_need_every_offset():
    text = offsets_log(bisect=BISECT[:7], counts=[])
    with pytest.raises(gigso_meas.MeasurementError, match="bisect7 is missing"):
        gigso_meas.bisection_steps(text)


def test_offsets_progress_line_glued_on(tmp_path):
    # ngspice ends its progress lines with a bare carriage return
    text = offsets_log().replace("w0_count0", " Reference value :  3.70850e-08\rw0_count0")
    result, figures = run("offsets", text, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["count0_ps"] == pytest.approx(-31.0)


def test_offsets_count_sign_and_scale():
    counts = [[3, 0, 0, 0, 0, 0, 0, 0]] * 4
    figures = dict(gigso_meas.offsets(offsets_log(bisect=[10.0] + BISECT[1:], counts=counts)))
    assert figures["count0_ps"] == pytest.approx(12.0)
    assert figures["diff0_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("worst, value, error", [
    (1, 3.0, 3.0),
    (6, 3.0, 3.0),
    (1, -3.0, 3.0),
    (6, -3.0, 3.0),
])
def test_cal_error_picks_largest_magnitude(worst, value, error):
    # count offsets are 4 ps times these counts, bisection adds the planted differences
    counts = [[-8, -6, -3, -1, 1, 3, 6, 8]] * 4
    differences = [0.5, -0.5, 1.0, -2.5, 2.5, -1.0, 0.0, 0.25]
    differences[worst] = value
    bisect = [4.0 * c - d for c, d in zip(counts[0], differences)]
    figures = dict(gigso_meas.offsets(offsets_log(bisect=bisect, counts=counts)))
    assert figures["cal_error_max_ps"] == pytest.approx(error)


@pytest.mark.parametrize("bisect, smallest, largest", [
    ([-36.0, -30.0, -21.0, -12.0, -3.0, 6.0, 15.0, 33.0], 6.0, 18.0),
    ([-36.0, -18.0, -9.0, 0.0, 9.0, 18.0, 27.0, 33.0], 6.0, 18.0),
    ([-30.0, -21.0, -12.0, -3.0, 6.0, 15.0, 24.0, 20.0], -4.0, 9.0),
])
def test_steps_in_both_orders(bisect, smallest, largest):
    figures = dict(gigso_meas.offsets(offsets_log(bisect=bisect)))
    assert figures["step_min_ps"] == pytest.approx(smallest)
    assert figures["step_max_ps"] == pytest.approx(largest)


def replace_line(text, name, new):
    lines = [line for line in text.splitlines() if not line.startswith(f"{name} =")]
    if new is not None:
        lines.append(new)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", [
    lambda t: replace_line(t, "w2_seen5", "w2_seen5 = 0"),
    lambda t: replace_line(t, "w0_seen0", "w0_seen0 = 2"),
    lambda t: replace_line(t, "w1_count3", None),
    lambda t: replace_line(t, "w1_seen3", None),
    lambda t: replace_line(t, "bisect4", None),
    lambda t: t + "w0_count1 = -6\n",
    lambda t: t + "bisect2 = -13.1\n",
    lambda t: replace_line(t, "w3_count7", "w3_count7 = x"),
    lambda t: replace_line(t, "w3_count7", "w3_count7 = 7.5"),
    lambda t: replace_line(t, "bisect0", "bisect0 = -31.2ps"),
    lambda t: replace_line(t, "bisect0", "bisect0 = nan"),
    lambda t: replace_line(t, "bisect0", "bisect0 ="),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("w3_")),
    lambda t: t + "w4_count0 = 1\nw4_seen0 = 1\n",
    lambda t: t + "bisect8 = 40.0\n",
    lambda t: t[: len(t) // 2],
    lambda t: "",
])
def test_offsets_rejects_bad_logs(change, tmp_path):
    result, figures = run("offsets", change(offsets_log()), tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offsets" in result.stderr


def test_offsets_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "offsets", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# codes logs

def codes_log(events, false_valid=0, order=None):
    order = range(len(events)) if order is None else order
    lines = ["Circuit: GIGSO conversion", ""]
    for j in order:
        skew, code = events[j]
        lines.append(f"skew{j} = {skew}")
        lines.append(f"code{j} = {code}")
    if false_valid is not None:
        lines.append(f"false_valid = {false_valid}")
    return "\n".join(lines) + "\n"


def thermometer(level):
    return (1 << level) - 1


def ideal_events():
    # 17 skews from -64 to +64 ps against offsets -31.5 + 9k ps
    offsets = [-31.5 + 9 * k for k in range(8)]
    events = []
    for skew in range(-64, 65, 8):
        events.append((float(skew), thermometer(sum(skew > t for t in offsets))))
    return events


def test_codes_ideal(tmp_path):
    result, figures = run("codes", codes_log(ideal_events()), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"code_errors": 0, "events": 17}


def test_codes_sorted_by_skew_not_by_log_order():
    events = ideal_events()
    figures = dict(gigso_meas.codes(codes_log(events, order=reversed(range(17)))))
    assert figures["code_errors"] == 0

    # event numbers run against the skew, so a sort by number would see every step fall
    flipped = [(skew, code) for (skew, _), (_, code) in zip(events, reversed(events))]
    flipped = [(-skew, code) for skew, code in flipped]
    figures = dict(gigso_meas.codes(codes_log(flipped)))
    assert figures["code_errors"] == 0


@pytest.mark.parametrize("level, code, errors", [
    (4, 0b00010111, 1),   # bubble below the top
    (1, 0b10000000, 1),   # one bit at the wrong end
    (1, 0b00000001, 0),   # the right end
    (7, 0b11111101, 1),
])
def test_codes_bubbles(level, code, errors):
    events = [(-64.0, 0)] + [(-40.0 + 10 * m, thermometer(m)) for m in range(9)] + [(64.0, 255)]
    position = 1 + level
    events[position] = (events[position][0], code)
    figures = dict(gigso_meas.codes(codes_log(events)))
    assert figures["code_errors"] == errors


@pytest.mark.parametrize("levels, falls", [
    ([0, 1, 3, 2, 4, 5, 6, 7, 8], 1),
    ([0, 1, 2, 3, 4, 5, 6, 8, 7, 8], 1),
    ([0, 2, 1, 0, 3, 4, 5, 6, 7, 8], 2),
    ([0, 1, 1, 2, 2, 3, 4, 5, 6, 7, 8], 0),
])
def test_codes_non_monotonic(levels, falls):
    events = [(-50.0 + 10 * j, thermometer(level)) for j, level in enumerate(levels)]
    figures = dict(gigso_meas.codes(codes_log(events)))
    assert figures["code_errors"] == falls
    assert figures["events"] == len(levels)


@pytest.mark.parametrize("low, high, errors", [
    (0, 255, 0),
    (1, 255, 1),
    (0, 127, 1),
    (1, 127, 2),
])
def test_codes_end_codes(low, high, errors):
    # every code at either end is replaced, so the ends add no fall of their own
    events = [(skew, low if code == 0 else high if code == 255 else code)
              for skew, code in ideal_events()]
    figures = dict(gigso_meas.codes(codes_log(events)))
    assert figures["code_errors"] == errors


def test_codes_false_valid_adds():
    events = ideal_events()
    events[5] = (events[5][0], 0b00000101)
    figures = dict(gigso_meas.codes(codes_log(events, false_valid=3)))
    assert figures["code_errors"] == 4


def drop(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} =")) + "\n"


@pytest.mark.parametrize("change", [
    lambda t: drop(t, "code3"),
    lambda t: drop(t, "skew16"),
    lambda t: drop(t, "false_valid"),
    lambda t: drop(drop(t, "skew4"), "code4"),
    lambda t: t + "code2 = 0\n",
    lambda t: t.replace("code5 = ", "code5 = 0x"),
    lambda t: t.replace("code16 = 255", "code16 = 256"),
    lambda t: t.replace("code0 = 0", "code0 = -1"),
    lambda t: t.replace("skew3 = ", "skew3 = abc"),
    lambda t: t.replace("false_valid = 0", "false_valid = -2"),
    lambda t: t.replace("false_valid = 0", "false_valid = 1.5"),
    lambda t: "\n".join(t.splitlines()[:5]) + "\nfalse_valid = 0\n",
    lambda t: "",
])
def test_codes_rejects_bad_logs(change, tmp_path):
    result, figures = run("codes", change(codes_log(ideal_events())), tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "codes" in result.stderr
