"""Merge of the extracted core's parallel fingers."""

import pytest

from lorimp.merge import NetlistError, merge

HEADER = "* tx_core, extracted by Magic\n.subckt tx_core A B Y VDD VSS\n"
FOOTER = ".ends\n"


def netlist(*lines):
    return HEADER + "\n".join(lines) + "\n" + FOOTER


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge(netlist(
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15"))
    assert (fingers, count) == (3, 1)
    [line] = devices(text)
    assert line.startswith("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ")
    assert line.endswith(" m=3 mult=3")


def test_a_finger_drawn_the_other_way_round_joins_its_group():
    # drain and source swap, and with them the diffusion of each side
    text, fingers, count = merge(netlist(
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=1.4 ps=10.6 w=5 l=0.15",
        "X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.6 as=0.7 ps=5.3 w=5 l=0.15"))
    assert (fingers, count) == (2, 1)
    assert devices(text)[0].endswith(" m=2 mult=2")


def test_fingers_that_differ_stay_apart():
    text, fingers, count = merge(netlist(
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=1.4 ps=10.6 w=5 l=0.15",
        "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=4 l=0.15",
        "X3 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15"))
    assert (fingers, count) == (5, 5)
    assert not any("m=" in line for line in devices(text))


def test_wiring_and_other_lines_are_kept_in_place():
    source = netlist(
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "Cw0 Y VSS 1.5e-15",
        "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
        "Cw1 A VSS 2.5e-15")
    text, _, _ = merge(source)
    lines = text.splitlines()
    assert lines[:2] == HEADER.splitlines()
    assert [line for line in lines if line.startswith("C")] == ["Cw0 Y VSS 1.5e-15", "Cw1 A VSS 2.5e-15"]
    assert lines[-1] == ".ends"


def test_continuation_lines_are_read():
    text, fingers, count = merge(netlist(
        "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3",
        "+ as=0.7 ps=5.3 w=5 l=0.15",
        "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15"))
    assert (fingers, count) == (2, 1)


def test_a_device_already_multiplied_is_refused():
    with pytest.raises(NetlistError):
        merge(netlist("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2"))


def test_an_unreadable_parameter_is_refused():
    with pytest.raises(NetlistError):
        merge(netlist("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 stray"))
