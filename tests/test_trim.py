"""Tests of python/gigso_trim.py on count files with known offsets."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "python" / "gigso_trim.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

import gigso_trim  # noqa: E402
import make_cases  # noqa: E402

NOMINAL = [-31.5 + 9 * k for k in range(8)]
COLUMNS = "arbiter refsel count spacing reversed overflow"
HEADER = {"T_A": "1000", "T_B": "996", "M": "7", "Q": "249", "corner": "tt", "instance": "0"}

# REF2 reads 4 counts above REF1 on every arbiter, and the average cancels it:
# t_k = 4 ps * (c1 + c2) / 2 = -32, -20, -8, 0, 8, 20, 28, 40 ps.
REF1 = [-10, -7, -4, -2, 0, 3, 5, 8]
REF2 = [-6, -3, 0, 2, 4, 7, 9, 12]
SPACING = [3, 2, 2, 1, 1, 0, 0, -1]
KNOWN_PS = [-32.0, -20.0, -8.0, 0.0, 8.0, 20.0, 28.0, 40.0]

# Offsets -26, -24, -14, 2, -2, 16, 18, 32 ps, with A3 and A4 crossed. Against
# the nominal grid they are 5.5, -1.5, -0.5, 6.5, -6.5, 2.5, -4.5 and 0.5 ps off.
# With the default steps that rounds to 2, -1, 0, 3, 3, -1, 2 and 0 codes, because
# A4..A7 step the other way.
TABLE_REF1 = [-8, -7, -5, -1, -2, 3, 3, 6]
TABLE_REF2 = [-5, -5, -2, 2, 1, 5, 6, 10]
TABLE_PS = [-26.0, -24.0, -14.0, 2.0, -2.0, 16.0, 18.0, 32.0]
TABLE_CODES = [6, 3, 4, 7, 7, 3, 6, 4]
MIRRORED_STEPS = [-2.4] * 4 + [2.4] * 4


def sweep_rows(ref1=REF1, ref2=REF2, spacing=SPACING):
    rows = []
    for k in range(8):
        rows.append([k, 0, ref1[k], spacing[k], 0, 0])
        rows.append([k, 1, ref2[k], spacing[k], 0, 0])
    return rows


def count_text(rows=None, header=None, sweeps=None, extra=()):
    rows = sweep_rows() if rows is None else rows
    fields = dict(HEADER)
    fields["sweeps"] = str(len(rows) if sweeps is None else sweeps)
    for key, value in (header or {}).items():
        if value is None:
            fields.pop(key)
        else:
            fields[key] = value
    lines = ["# GIGSO count file", *extra, *(f"{key} = {value}" for key, value in fields.items()), COLUMNS]
    lines += [" ".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def run(capsys, *argv):
    code = gigso_trim.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        found[name] = value
    return found


def offsets_of(out):
    found = figures(out)
    return [float(found[f"offset{k}_ps"]) for k in range(8)]


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert lines[2] == "arbiter code"
    codes = []
    for k, line in enumerate(lines[3:11]):
        arbiter, code = line.split()
        assert int(arbiter) == k
        codes.append(int(code))
    assert lines[11].startswith("TRIM = 0x")
    return lines[0], lines[1], codes, int(lines[11].split(" = ")[1], 16)


def rejected(capsys, path, fragment, mode="trim"):
    """Run a mode on a file that must be rejected, and check that nothing was written."""
    table = path.parent / "table.txt"
    argv = [mode, path] + (["--out", table] if mode == "trim" else [])
    code, out, err = run(capsys, *argv)
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and err.startswith(f"gigso_trim: {path}: "), err
    assert fragment in err, err
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]
    return err


# offsets from counts

def test_offsets_from_counts_known_answer():
    assert gigso_trim.offsets_from_counts(REF1, REF2) == pytest.approx(KNOWN_PS, abs=1e-12)
    assert gigso_trim.offsets_from_counts(REF1, REF2, 5.0) == pytest.approx([1.25 * t for t in KNOWN_PS])


def test_offsets_average_sweeps_first():
    ref1 = np.array([REF1, REF1])
    ref1[1, 0] -= 1
    ref2 = np.array([REF2, REF2, REF2])
    offsets = gigso_trim.offsets_from_counts(ref1, ref2)
    assert offsets[0] == pytest.approx(-33.0)
    assert offsets[1:] == pytest.approx(KNOWN_PS[1:])


def test_offsets_from_counts_rejects_bad_shapes():
    with pytest.raises(ValueError):
        gigso_trim.offsets_from_counts(REF1[:7], REF2)
    with pytest.raises(ValueError):
        gigso_trim.offsets_from_counts(np.zeros((0, 8)), REF2)
    with pytest.raises(ValueError):
        gigso_trim.offsets_from_counts([np.nan] * 8, REF2)


def test_offsets_command_known_answer(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text(count_text())
    code, out, err = run(capsys, "offsets", path)
    assert (code, err) == (0, "")
    assert offsets_of(out) == KNOWN_PS


def test_other_sample_step(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text(count_text(header={"T_B": "995", "Q": "199"}))
    code, out, err = run(capsys, "offsets", path)
    assert (code, err) == (0, "")
    assert offsets_of(out) == [-40.0, -25.0, -10.0, 0.0, 10.0, 25.0, 35.0, 50.0]


def test_file_averages_uneven_sweeps(tmp_path, capsys):
    rows = sweep_rows() + [[0, 0, -11, 3, 0, 0], [7, 1, 12, -1, 0, 0], [7, 1, 12, -1, 0, 0]]
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    code, out, _ = run(capsys, "offsets", path)
    assert code == 0
    assert offsets_of(out) == [-33.0, *KNOWN_PS[1:]]


def test_spacing_does_not_enter_the_offsets(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text(count_text(sweep_rows(spacing=[0] * 8)))
    code, out, _ = run(capsys, "offsets", path)
    assert code == 0
    assert offsets_of(out) == KNOWN_PS


# trim codes

def test_nominal_offsets_keep_mid_code():
    for target in ("fitted", "nominal"):
        assert gigso_trim.trim_codes(NOMINAL, target=target) == [4] * 8


def test_code_moves_against_the_error():
    offsets = list(NOMINAL)
    offsets[3] += 5.0
    offsets[4] -= 5.0
    for target in ("fitted", "nominal"):
        assert gigso_trim.trim_codes(offsets, -2.4, target) == [4, 4, 4, 6, 6, 4, 4, 4]


def test_target_grid():
    offsets = 1.1 * np.array(NOMINAL) - 1.2
    assert gigso_trim.target_grid(offsets) == pytest.approx(offsets)
    assert gigso_trim.target_grid(offsets, target="nominal") == pytest.approx(NOMINAL)
    with pytest.raises(ValueError):
        gigso_trim.target_grid(offsets, target="nokit")


def test_step_per_arbiter():
    offsets = list(NOMINAL)
    offsets[6] += 6.0
    steps = list(MIRRORED_STEPS)
    assert gigso_trim.trim_codes(offsets, steps, "nominal")[6] == 2
    steps[6] = 2.0
    assert gigso_trim.trim_codes(offsets, steps, "nominal") == [4, 4, 4, 4, 4, 4, 1, 4]
    with pytest.raises(ValueError):
        gigso_trim.trim_codes(offsets, [-2.4] * 3)
    with pytest.raises(ValueError):
        gigso_trim.trim_codes(offsets, 0.0)


def test_step_per_arbiter_out_of_range():
    offsets = list(NOMINAL)
    offsets[6] -= 6.0
    steps = list(MIRRORED_STEPS)
    steps[6] = 1.5
    with pytest.raises(gigso_trim.TrimRangeError, match="arbiter 6 needs code 8"):
        gigso_trim.trim_codes(offsets, steps, "nominal")


def test_single_step_is_mirrored(tmp_path, capsys):
    assert gigso_trim.trim_steps(-2.4) == pytest.approx(MIRRORED_STEPS)
    assert gigso_trim.trim_steps(2.0) == pytest.approx([2.0] * 4 + [-2.0] * 4)
    assert np.sign(gigso_trim.TRIM_STEPS_PS).tolist() == [-1] * 4 + [1] * 4

    offsets = list(NOMINAL)
    offsets[1] += 4.8
    offsets[5] += 4.8
    assert gigso_trim.trim_codes(offsets, -2.4, "nominal") == [4, 6, 4, 4, 4, 2, 4, 4]
    assert gigso_trim.trim_codes(offsets, MIRRORED_STEPS, "nominal") == [4, 6, 4, 4, 4, 2, 4, 4]

    # on the command line
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text(sweep_rows(TABLE_REF1, TABLE_REF2)))
    table = tmp_path / "table.txt"
    code, _, err = run(capsys, "trim", counts, "--out", table, "--target", "nominal", "--step", "-2.4")
    assert (code, err) == (0, "")
    assert read_table(table)[2] == TABLE_CODES


def test_eight_steps_are_taken_as_given():
    steps = [-2.4] * 8
    assert gigso_trim.trim_steps(steps) == pytest.approx(steps)
    assert gigso_trim.trim_steps(MIRRORED_STEPS) == pytest.approx(MIRRORED_STEPS)

    offsets = list(NOMINAL)
    offsets[1] += 4.8
    offsets[5] += 4.8
    assert gigso_trim.trim_codes(offsets, steps, "nominal") == [4, 6, 4, 4, 4, 6, 4, 4]


@pytest.mark.parametrize("arbiter, shift, code", [(0, 20.0, 12), (7, -20.0, 13), (0, -20.0, -4), (7, 20.0, -5)])
def test_unreachable_code_either_end(arbiter, shift, code):
    offsets = list(NOMINAL)
    offsets[arbiter] += shift
    with pytest.raises(gigso_trim.TrimRangeError) as error:
        gigso_trim.trim_codes(offsets, target="nominal")
    assert str(error.value).startswith(f"arbiter {arbiter} needs code {code},")


def test_clamp_limits_unreachable_codes():
    offsets = list(NOMINAL)
    offsets[0] += 20.0
    offsets[7] -= 20.0
    assert gigso_trim.trim_codes(offsets, target="nominal", clamp=True) == [7, 4, 4, 4, 4, 4, 4, 7]
    assert gigso_trim.trim_codes(NOMINAL, target="nominal", clamp=True) == [4] * 8


def test_unreachable_codes_are_all_named():
    offsets = list(NOMINAL)
    offsets[0] += 20.0
    offsets[7] -= 20.0
    with pytest.raises(gigso_trim.TrimRangeError, match="arbiter 0 needs code 12 and arbiter 7 needs code 13"):
        gigso_trim.trim_codes(offsets, target="nominal")


def test_scaled_die_trims_only_on_the_fitted_grid():
    offsets = [1.5 * t for t in NOMINAL]
    assert gigso_trim.fitted_grid(offsets) == pytest.approx(offsets)
    assert gigso_trim.trim_codes(offsets) == [4] * 8
    with pytest.raises(gigso_trim.TrimRangeError, match="arbiter 0 needs code -3"):
        gigso_trim.trim_codes(offsets, target="nominal")


def test_fitted_grid_gain_and_shift():
    residual = np.array([1, -1, -1, 1, 1, -1, -1, 1]) * 0.7
    offsets = 1.2 * np.array(NOMINAL) + 3.0 + residual
    gain, shift = gigso_trim.grid_fit(offsets)
    assert (gain, shift) == (pytest.approx(1.2), pytest.approx(3.0))
    assert gigso_trim.fitted_grid(offsets) == pytest.approx(1.2 * np.array(NOMINAL) + 3.0)


def test_unknown_target():
    with pytest.raises(ValueError):
        gigso_trim.trim_codes(NOMINAL, target="measured")


def test_trim_word_bit_order():
    assert gigso_trim.trim_word([4] * 8) == 0x924924
    assert gigso_trim.trim_word(list(range(8))) == 0xFAC688
    assert gigso_trim.trim_word([7, 0, 0, 0, 0, 0, 0, 0]) == 0x000007
    assert gigso_trim.trim_word([0, 0, 0, 0, 0, 0, 0, 7]) == 0xE00000
    with pytest.raises(ValueError):
        gigso_trim.trim_word([8] + [4] * 7)


@pytest.mark.parametrize("low, high", [(0, 1), (6, 7), (3, 4)])
def test_order_after_trim(low, high):
    offsets = list(NOMINAL)
    offsets[low], offsets[high] = offsets[high], offsets[low]
    with pytest.raises(gigso_trim.OrderError, match=f"A{high} at .* is not above A{low}"):
        gigso_trim.check_rising(offsets)


@pytest.mark.parametrize("low", [0, 6])
def test_equal_neighbours_after_trim(low):
    offsets = list(NOMINAL)
    offsets[low + 1] = offsets[low]
    with pytest.raises(gigso_trim.OrderError, match=f"A{low + 1} at .* is not above A{low}"):
        gigso_trim.check_rising(offsets)


def test_first_crossing_is_named():
    offsets = list(NOMINAL)
    offsets[1], offsets[2] = offsets[2], offsets[1]
    offsets[5] = offsets[4]
    with pytest.raises(gigso_trim.OrderError, match="A2 at .* is not above A1"):
        gigso_trim.check_rising(offsets)
    gigso_trim.check_rising(NOMINAL)


# trim table

def test_trim_table(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text(sweep_rows(TABLE_REF1, TABLE_REF2), header={"instance": "1"}))
    table = tmp_path / "table.txt"
    code, out, err = run(capsys, "trim", counts, "--out", table, "--target", "nominal")
    assert (code, err) == (0, "")
    assert offsets_of(out) == TABLE_PS

    instance, target, codes, word = read_table(table)
    assert (instance, target, codes) == ("instance = 1", "target = nominal", TABLE_CODES)
    # codes A7 down to A0 read as octal 46377436
    assert word == 0o46377436 == 0x99FF1E
    assert figures(out)["TRIM"] == "0x99FF1E"
    assert [figures(out)[f"code{k}"] for k in range(8)] == [str(code) for code in TABLE_CODES]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["counts.txt", "table.txt"]


def test_trim_table_eight_steps(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text(sweep_rows(TABLE_REF1, TABLE_REF2)))
    table = tmp_path / "table.txt"
    steps = ["-5.0"] + ["-2.4"] * 3 + ["2.4"] * 4
    code, _, err = run(capsys, "trim", counts, "--out", table, "--target", "nominal", "--step", *steps)
    assert (code, err) == (0, "")
    assert read_table(table)[2] == [5, *TABLE_CODES[1:]]


@pytest.mark.parametrize("steps, fragment", [(["-2.4", "-2.4", "-2.4"], "give one trim step or 8, not 3"),
                                             (["0"], "non-zero")])
def test_bad_step_writes_nothing(tmp_path, capsys, steps, fragment):
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text())
    code, out, err = run(capsys, "trim", counts, "--out", tmp_path / "table.txt", "--step", *steps)
    assert code == 1 and out == "" and fragment in err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["counts.txt"]


def test_rejection_keeps_an_old_table(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text(sweep_rows(ref1=[3 * c for c in REF1], ref2=[3 * c for c in REF2])))
    table = tmp_path / "table.txt"
    table.write_text("old\n")
    code, out, err = run(capsys, "trim", counts, "--out", table, "--target", "nominal")
    assert code == 1 and out == "" and "outside 0 to 7" in err
    assert table.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["counts.txt", "table.txt"]


def test_table_in_a_missing_folder(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text(count_text())
    table = tmp_path / "none" / "table.txt"
    code, out, err = run(capsys, "trim", counts, "--out", table)
    assert code == 1 and out == ""
    assert err.startswith(f"gigso_trim: {table}: ")


# generated cases

def test_cases_match_their_generator():
    for name, text in make_cases.cases().items():
        committed = (CASES / name).read_text()
        assert committed.splitlines()[0] == "# GIGSO count file, generated by tests/make_cases.py"
        assert committed == text, f"{name} differs from tests/make_cases.py, run it again"


@pytest.mark.parametrize("name, truth, tolerance", [
    ("typical.txt", make_cases.TYPICAL, 1.25),
    ("crossed.txt", make_cases.CROSSED, 1.25),
    ("scaled.txt", make_cases.SCALED, 1.25),
    ("step5.txt", make_cases.STEP5, 1.25),
])
def test_generated_offsets(capsys, name, truth, tolerance):
    code, out, err = run(capsys, "offsets", CASES / name)
    assert (code, err) == (0, "")
    assert offsets_of(out) == pytest.approx(truth, abs=tolerance)


def test_crossed_die_trims_and_passes_after_trim(tmp_path, capsys):
    table = tmp_path / "table.txt"
    code, out, err = run(capsys, "trim", CASES / "crossed.txt", "--out", table)
    assert (code, err) == (0, "")
    assert read_table(table)[2] == make_cases.CROSSED_CODES

    code, out, err = run(capsys, "after", CASES / "crossed_trimmed.txt")
    assert (code, err) == (0, "")
    offsets = offsets_of(out)
    assert offsets == pytest.approx(make_cases.trimmed(make_cases.CROSSED, make_cases.CROSSED_CODES), abs=1.25)
    assert float(figures(out)["step_min_ps"]) > 6


def test_crossed_die_is_rejected_when_its_trim_was_lost(tmp_path):
    path = tmp_path / "crossed_trim_lost.txt"
    path.write_text((CASES / "crossed_trim_lost.txt").read_text())
    result = subprocess.run([sys.executable, str(SCRIPT), "after", str(path)], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr == f"gigso_trim: {path}: A4 at 0.250 ps is not above A3 at 0.625 ps after trim\n"


def test_scaled_case_on_both_grids(tmp_path, capsys):
    table = tmp_path / "table.txt"
    code, out, err = run(capsys, "trim", CASES / "scaled.txt", "--out", table)
    assert (code, err) == (0, "")
    assert read_table(table)[2] == [4] * 8
    assert float(figures(out)["grid_gain"]) == pytest.approx(1.5, abs=0.02)

    table.unlink()
    code, out, err = run(capsys, "trim", CASES / "scaled.txt", "--out", table, "--target", "nominal")
    assert code == 1 and out == "" and "arbiter 0 needs code -3" in err and "arbiter 7 needs code -3" in err
    assert not table.exists()


def test_swapped_case_has_no_flag_and_is_rejected(tmp_path, capsys):
    text = (CASES / "swapped.txt").read_text()
    rows = text.split("arbiter refsel count spacing reversed overflow\n")[1].splitlines()
    assert len(rows) == 256
    assert all(row.split()[4:] == ["0", "0"] for row in rows)
    path = tmp_path / "swapped.txt"
    path.write_text(text)
    for mode in ("offsets", "trim", "after"):
        rejected(capsys, path, "the oscillators are swapped", mode)


def test_command_line_exit_codes(tmp_path):
    table = tmp_path / "table.txt"
    good = subprocess.run([sys.executable, str(SCRIPT), "trim", str(CASES / "typical.txt"), "--out", str(table)],
                          capture_output=True, text=True)
    assert good.returncode == 0 and good.stderr == ""
    assert read_table(table)[3] == int(figures(good.stdout)["TRIM"], 16)

    usage = subprocess.run([sys.executable, str(SCRIPT), "trim", str(CASES / "typical.txt")],
                           capture_output=True, text=True)
    assert usage.returncode == 2

    missing = subprocess.run([sys.executable, str(SCRIPT), "offsets", str(tmp_path / "none.txt")],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stderr.startswith(f"gigso_trim: {tmp_path / 'none.txt'}: ")


# rejections

def drop_header(key):
    return count_text(header={key: None})


def cut_last_line(text):
    return text[:text.rstrip("\n").rfind("\n") + 1]


def rows_with(change):
    rows = sweep_rows()
    change(rows)
    return rows


REJECTIONS = {
    "empty": ("", "the file is empty"),
    "no_newline": (count_text().rstrip("\n")[:-3], "no newline"),
    "lost_sweep": (cut_last_line(count_text()), "holds 15 sweeps where the header gives 16"),
    "extra_sweep": (count_text(sweeps=15), "holds 16 sweeps where the header gives 15"),
    "no_sweeps": (count_text(rows=[]), "holds no sweeps"),
    "no_columns": (count_text().replace(COLUMNS + "\n", ""), "is neither a key = value line nor the column line"),
    "columns_out_of_order": (count_text().replace(COLUMNS, "arbiter refsel spacing count reversed overflow"),
                             "is neither"),
    "header_garbage": (count_text(extra=["T_A 1000"]), "line 2: 'T_A 1000' is neither"),
    "header_twice": (count_text(extra=["M = 7"]), "M is given twice"),
    "bad_T_A": (count_text(header={"T_A": "1OOO"}), "T_A = '1OOO' is not a number"),
    "negative_T_B": (count_text(header={"T_B": "-996"}), "T_B = '-996' is not a positive number"),
    "bad_M": (count_text(header={"M": "7.0"}), "M = '7.0' is not an integer"),
    "bad_instance": (count_text(header={"instance": "-1"}), "instance -1 is negative"),
    "corner_two_words": (count_text(header={"corner": "tt hot"}), "corner 'tt hot' is not one word"),
    "bad_count": (count_text(rows_with(lambda rows: rows[3].__setitem__(2, "x"))), "line 13: count 'x' is not an integer"),
    "fraction_count": (count_text(rows_with(lambda rows: rows[0].__setitem__(2, "1.5"))), "count '1.5' is not"),
    "huge_count": (count_text(rows_with(lambda rows: rows[0].__setitem__(2, 250))), "count 250 is larger than Q = 249"),
    "bad_flag": (count_text(rows_with(lambda rows: rows[0].__setitem__(5, 2))), "overflow 2 is not 0 or 1"),
    "short_line": (count_text(rows_with(lambda rows: rows[4].pop())), "line 14: 5 fields where 6 are expected"),
    "long_line": (count_text(rows_with(lambda rows: rows[15].append(0))), "line 25: 7 fields where 6"),
    "arbiter_high": (count_text(rows_with(lambda rows: rows[0].__setitem__(0, 8))), "arbiter 8 is outside 0 to 7"),
    "arbiter_negative": (count_text(rows_with(lambda rows: rows[0].__setitem__(0, -1))), "arbiter -1 is outside"),
    "refsel_high": (count_text(rows_with(lambda rows: rows[0].__setitem__(1, 2))), "refsel 2 is not 0 or 1"),
    "T_B_equal": (count_text(header={"T_B": "1000"}), "T_B = 1000 ps is not below T_A = 1000 ps"),
    "T_B_above": (count_text(header={"T_B": "1004", "Q": "-251"}), "T_B = 1004 ps is not below T_A"),
    "wrong_Q": (count_text(header={"Q": "250"}), "Q = 250 is not T_B / (T_A - T_B) = 249"),
    "M_shares_factor": (count_text(header={"M": "3"}), "M = 3 shares a factor with Q = 249"),
}


@pytest.mark.parametrize("key", ["T_A", "T_B", "M", "Q", "corner", "instance", "sweeps"])
def test_missing_header_key(tmp_path, capsys, key):
    path = tmp_path / "counts.txt"
    path.write_text(drop_header(key))
    rejected(capsys, path, f"the header has no {key}")


@pytest.mark.parametrize("name", sorted(REJECTIONS))
def test_garbled_file(tmp_path, capsys, name):
    text, fragment = REJECTIONS[name]
    path = tmp_path / "counts.txt"
    path.write_text(text)
    rejected(capsys, path, fragment)


def test_file_that_is_not_text(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_bytes(count_text().encode() + b"\xff\xfe\n")
    rejected(capsys, path, "not UTF-8 text")


@pytest.mark.parametrize("arbiter, references, fragment", [
    (0, (0, 1), "no sweep of arbiter 0 against REF1"),
    (7, (0, 1), "no sweep of arbiter 7 against REF1"),
    (2, (0,), "no sweep of arbiter 2 against REF1"),
    (5, (1,), "no sweep of arbiter 5 against REF2"),
])
def test_missing_arbiter_or_reference(tmp_path, capsys, arbiter, references, fragment):
    rows = [row for row in sweep_rows() if not (row[0] == arbiter and row[1] in references)]
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    for mode in ("offsets", "trim", "after"):
        rejected(capsys, path, fragment, mode)


@pytest.mark.parametrize("row, line", [(0, 10), (15, 25)])
def test_overflowed_sweep(tmp_path, capsys, row, line):
    rows = sweep_rows()
    rows[row][5] = 1
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    arbiter, reference = rows[row][0], rows[row][1] + 1
    rejected(capsys, path, f"line {line}: sweep of arbiter {arbiter} against REF{reference} is flagged overflowed")


def test_first_overflowed_sweep_is_named(tmp_path, capsys):
    rows = sweep_rows()
    for row in (2, 9):
        rows[row][5] = 1
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    rejected(capsys, path, "line 12: sweep of arbiter 1 against REF1 is flagged overflowed")

    rows[2][5] = 0
    path.write_text(count_text(rows))
    rejected(capsys, path, "line 19: sweep of arbiter 4 against REF2 is flagged overflowed")


def test_reversed_flag_is_not_judged(tmp_path, capsys):
    # As at tt, the reference pair releases well ahead of every arbiter, so each
    # sweep's spacing is the larger and gigso_count flags it reversed.
    spacing = [12, 13, 14, 15, 16, 17, 19, 21]
    rows = [[k, refsel, count, spacing[k], 1, 0] for k, refsel, count, *_ in sweep_rows()]
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    code, out, err = run(capsys, "offsets", path)
    assert (code, err) == (0, "")
    assert offsets_of(out) == KNOWN_PS


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_oscillators(tmp_path, capsys, sign):
    # counts span 18 from A0 to A7, spacings 19
    spacing = [sign * (k * 19 // 7) for k in range(8)]
    path = tmp_path / "counts.txt"
    path.write_text(count_text(sweep_rows(spacing=spacing)))
    rejected(capsys, path, "(19.00 counts) exceeds their 1-to-0 spacing (18.00 counts), the oscillators are swapped")

    spacing[7] = sign * 18
    path.write_text(count_text(sweep_rows(spacing=spacing)))
    code, _, err = run(capsys, "offsets", path)
    assert (code, err) == (0, "")


def test_swap_check_averages_both_references(tmp_path, capsys):
    # One reference alone shows a wide spacing, the average of both does not.
    rows = sweep_rows()
    rows[14][3] = 25
    rows[15][3] = 13
    path = tmp_path / "counts.txt"
    path.write_text(count_text(rows))
    code, _, err = run(capsys, "offsets", path)
    assert (code, err) == (0, "")

    rows[15][3] = 18
    path.write_text(count_text(rows))
    rejected(capsys, path, "(18.50 counts) exceeds", "offsets")


@pytest.mark.parametrize("delta, accepted", [(0, True), (-1, False)])
@pytest.mark.parametrize("end", [0, 7])
def test_span_limit(tmp_path, capsys, delta, accepted, end):
    # At T_D = 1 ps, t0 = -17.5 ps and t7 = 17.5 ps, one count less gives 34.5 ps.
    ref1 = [-18, -13, -8, -3, 2, 7, 12, 17]
    ref2 = [-17, -12, -7, -2, 3, 8, 13, 18]
    if end == 0:
        ref1[0] -= delta
    else:
        ref1[7] += delta
    path = tmp_path / "counts.txt"
    path.write_text(count_text(sweep_rows(ref1, ref2, [0] * 8), header={"T_B": "999", "Q": "999"}))
    if accepted:
        code, out, err = run(capsys, "offsets", path)
        assert (code, err) == (0, "")
        assert offsets_of(out)[7] - offsets_of(out)[0] == 35.0
    else:
        rejected(capsys, path, "span t7 - t0 = 34.500 ps is under 35 ps")


def test_order_is_checked_after_trim_only(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text(count_text(sweep_rows(TABLE_REF1, TABLE_REF2)))
    assert run(capsys, "offsets", path)[0] == 0
    for target in ("fitted", "nominal"):
        assert run(capsys, "trim", path, "--out", tmp_path / "table.txt", "--target", target)[0] == 0
        (tmp_path / "table.txt").unlink()
    rejected(capsys, path, "A4 at -2.000 ps is not above A3 at 2.000 ps after trim", "after")


@pytest.mark.parametrize("low", [0, 6])
def test_trimmed_file_out_of_order_either_end(tmp_path, capsys, low):
    ref1, ref2 = list(REF1), list(REF2)
    ref1[low], ref1[low + 1] = ref1[low + 1], ref1[low]
    ref2[low], ref2[low + 1] = ref2[low + 1], ref2[low]
    path = tmp_path / "counts.txt"
    path.write_text(count_text(sweep_rows(ref1, ref2, [0] * 8)))
    rejected(capsys, path, f"A{low + 1} at {KNOWN_PS[low]:.3f} ps is not above A{low}", "after")
