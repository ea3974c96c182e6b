import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import gigso_bench  # noqa: E402

NOMINAL = [-31.5 + 9 * k for k in range(8)]


def test_nominal_offsets_keep_mid_code():
    assert gigso_bench.trim_codes(NOMINAL) == [4] * 8


def test_code_moves_against_the_error():
    # A code step lowers the offset by 2.4 ps, so an offset 5 ps high needs two
    # steps up and one 5 ps low two steps down.
    offsets = list(NOMINAL)
    offsets[2] += 5.0
    offsets[5] -= 5.0
    codes = gigso_bench.trim_codes(offsets)
    assert codes[2] == 6
    assert codes[5] == 2
    assert [code for k, code in enumerate(codes) if k not in (2, 5)] == [4] * 6


def test_codes_clamp_at_both_ends():
    offsets = list(NOMINAL)
    offsets[0] += 40.0
    offsets[7] -= 40.0
    codes = gigso_bench.trim_codes(offsets)
    assert codes[0] == 7
    assert codes[7] == 0


def test_other_lsb_scales_the_step():
    offsets = list(NOMINAL)
    offsets[3] += 6.0
    assert gigso_bench.trim_codes(offsets, lsb_ps=-3.0)[3] == 6
    assert gigso_bench.trim_codes(offsets, lsb_ps=3.0)[3] == 2


def test_inline_drops_held_cells_and_keeps_the_rest(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt held a b\n.ends\n")
    (tmp_path / "wires.spice").write_text(".subckt wire a b\nr1 a b 1\n.ends\n")
    (tmp_path / "deck.spice").write_text("title\n.include block.spice\n.include wires.spice\nv1 a 0 1\n")
    lines = gigso_bench.inline(tmp_path / "deck.spice", ".subckt held a b\n.ends\n")
    assert lines[0] == "title"
    assert ".subckt wire a b" in lines
    assert ".subckt held a b" not in lines
    assert "v1 a 0 1" in lines


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.include gone.spice\n")
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.inline(tmp_path / "deck.spice", "")
