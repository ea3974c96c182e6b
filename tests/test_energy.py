"""Per-block supplies for the energy budget."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "mk"))

import energy  # noqa: E402

DECK = """title
.subckt gigso a b vdda vssa
xtree a n1 vdda vssa gigso_tree
c1 n1 vssa 5f
xcore n1 b out vdda vssa gigso_core
.ends
xdut a b vdda 0 gigso
.control
tran 1p 1n
.endc
.end
"""


def test_each_block_gets_its_own_supply():
    split, blocks = energy.split_supplies(DECK)
    assert blocks == ["xtree", "xcore"]
    assert "xtree a n1 vdd_xtree vssa gigso_tree" in split
    assert "xcore n1 b out vdd_xcore vssa gigso_core" in split
    assert "vsupply_xtree vdda vdd_xtree 0" in split
    assert "vsupply_xcore vdda vdd_xcore 0" in split
    # the ammeters sit inside the top cell and the rest is left alone
    assert split.index("vsupply_xcore") < split.index(".ends")
    assert "c1 n1 vssa 5f" in split and "xdut a b vdda 0 gigso" in split


def test_control_measures_every_block():
    text = energy.control(["xtree", "xcore"])
    assert "integ i(v.xdut.vsupply_xtree)" in text and "integ i(v.xdut.vsupply_xcore)" in text
    assert text.count("echo") == 2


def test_deck_without_top_cell_fails():
    with pytest.raises(energy.EnergyError, match="no subcircuit gigso"):
        energy.split_supplies(DECK.replace(".subckt gigso ", ".subckt other "))


def test_top_cell_without_supplied_blocks_fails():
    with pytest.raises(energy.EnergyError, match="no block"):
        energy.split_supplies(DECK.replace("vdda vssa gigso_tree", "vx vssa gigso_tree").replace("vdda vssa gigso_core", "vx vssa gigso_core"))
