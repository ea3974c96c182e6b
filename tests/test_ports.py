import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import gigso_ports  # noqa: E402


def test_capacitors_come_out_in_one_order_whatever_order_magic_wrote():
    first = [".subckt core a b", "X0 a b vssa vssa nfet w=1 l=0.15", "C0 b vssa 2f", "C1 a b 0.5f", "C2 a vssa 1f", ".ends core"]
    second = [first[0], first[1], first[4], first[2], first[3], first[5]]
    expected = [first[0], first[1], "C0 a b 0.5f", "C1 a vssa 1f", "C2 b vssa 2f", first[5]]
    assert gigso_ports.sorted_capacitors(first) == expected
    assert gigso_ports.sorted_capacitors(second) == expected


def test_merged_devices_carry_their_finger_count_into_the_mismatch():
    lines = ["X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 M=6", "X1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=0.15", "C0 d s 1f"]
    assert gigso_ports.finger_counts(lines) == [lines[0] + " mult=6", lines[1], lines[2]]
