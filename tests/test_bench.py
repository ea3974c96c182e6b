import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import gigso_bench  # noqa: E402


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


def test_specialise_sets_codes_windows_and_counters():
    lines = ["title", ".param code0=4 code1=4", ".param nwin=4", ".csparam nwin=4", 'sim_args=["$ROOT/build/cosim/gigso_count8.vvp"]']
    out = gigso_bench.specialise(lines, codes=[1, 2, 3, 4, 5, 6, 7, 0], windows=2)
    assert out[1] == ".param code0=1 code1=2 code2=3 code3=4 code4=5 code5=6 code6=7 code7=0"
    assert out[2] == ".param nwin=2"
    assert out[3] == ".csparam nwin=2"
    assert out[4] == 'sim_args=["./counters.vvp"]'


def test_specialise_sets_the_step():
    lines = ["title", ".csparam tstep=10p", "tran $&tstep 1n 0 $&tstep"]
    assert gigso_bench.specialise(lines, step_ps=5.0)[1] == ".csparam tstep=5.0p"
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title"], step_ps=5.0)


def test_specialise_seeds_the_search():
    lines = ["title", ".csparam seeded=0 seed0=0"]
    out = gigso_bench.specialise(lines, seeds_ps=[-31.5 + 9 * k for k in range(8)])
    assert out[1] == (".csparam seeded=1 bracket=6p seedsteps=5 seed0=-31.500p seed1=-22.500p seed2=-13.500p"
                      " seed3=-4.500p seed4=4.500p seed5=13.500p seed6=22.500p seed7=31.500p")
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title"], seeds_ps=[0.0] * 8)


def test_slow_corner_gets_the_wide_bracket():
    lines = ["title", ".param wlen=37n ncyc=32 dstart=62p", ".csparam wlen=37n", ".csparam seeded=0 seed0=0"]
    slow = gigso_bench.specialise(lines, seeds_ps=[0.0] * 8, span=gigso_bench.span_for("ss"))
    assert slow[1:3] == [".param wlen=28n ncyc=26 dstart=50p", ".csparam wlen=28n"]
    assert slow[3].startswith(".csparam seeded=1 bracket=12p seedsteps=6 ")
    typical = gigso_bench.specialise(lines, seeds_ps=[0.0] * 8, span=gigso_bench.span_for("tt"))
    assert typical[1:3] == [".param wlen=27n ncyc=25 dstart=46p", ".csparam wlen=27n"]
    assert typical[3].startswith(".csparam seeded=1 bracket=6p seedsteps=5 ")


def test_every_span_halves_down_to_three_eighths_of_a_picosecond():
    for span in [*gigso_bench.SPANS.values(), gigso_bench.DEFAULT_SPAN]:
        assert 2 * span.bracket_ps / 2 ** span.halvings == 0.375


def test_every_window_starts_on_the_same_grid_and_ends_below_zero():
    for span in [*gigso_bench.SPANS.values(), gigso_bench.DEFAULT_SPAN]:
        assert span.dstart_ps % 4 == 2
        assert span.dstart_ps - 4 * (span.cycles - 1) <= -span.dstart_ps


def test_lost_samples_are_counted_per_window():
    assert gigso_bench.lost_samples("w0_samples = 25\nw1_samples = 25\n", 2, 25) == 0
    assert gigso_bench.lost_samples("w0_samples = 23\nw1_samples = 24\nw2_samples = 25\n", 2, 25) == 3
    with pytest.raises(gigso_bench.BenchError, match="window 1 reported no"):
        gigso_bench.lost_samples("w0_samples = 25\n", 2, 25)
    with pytest.raises(gigso_bench.BenchError, match="26 samples in 25"):
        gigso_bench.lost_samples("w0_samples = 26\nw1_samples = 25\n", 2, 25)


def test_specialise_sets_the_oscillator_high_time():
    assert gigso_bench.specialise(["title", ".param thigh=450p"], high_ps=350.0)[1] == ".param thigh=350.0p"
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title", ".param tw=6n"], high_ps=350.0)


def test_specialise_leaves_the_deck_alone_when_nothing_is_asked():
    lines = ["title", ".param code0=4 code1=4", ".param nwin=4", ".csparam nwin=4"]
    assert gigso_bench.specialise(lines) == lines


def test_specialise_fails_where_the_deck_lacks_the_line():
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title", ".csparam nwin=4"], codes=[4] * 8)
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title", ".param code0=4"], windows=2)
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.specialise(["title", ".csparam nwin=4"], windows=2)


def test_edit_cell_adds_lines_to_one_subcircuit():
    netlist = "title\n.subckt gigso_strobe a b\nm1 a b\n.ends gigso_strobe\n.subckt other c\n.ends\n"
    out = gigso_bench.edit_cell(netlist, "gigso_strobe", ["cshift a 0 1f", " cmore b 0 2f"])
    assert out == "title\n.subckt gigso_strobe a b\nm1 a b\ncshift a 0 1f\ncmore b 0 2f\n.ends gigso_strobe\n.subckt other c\n.ends\n"
    with pytest.raises(gigso_bench.BenchError):
        gigso_bench.edit_cell(netlist, "gigso_tree", ["c1 a 0 1f"])
