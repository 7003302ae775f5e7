import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
import sheet  # noqa: E402

NETLIST = """.subckt pair inp out vdd vss

* INPUT PAIR
xinp out inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3.3 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ 100 um2 for offset
xload out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xres tail vdd vss sky130_fd_pr__res_high_po w=1 l=300

* WIRE LOAD ESTIMATE
cw_out out vss 3f
.ends
"""
DIRECTIONS = {"inp": "in", "out": "out", "vdd": "inout", "vss": "inout"}


def test_sections_devices_and_reasons_are_read():
    cell = sheet.parse(NETLIST)
    assert cell.name == "pair" and cell.ports == ["inp", "out", "vdd", "vss"]
    assert [section.title for section in cell.sections] == ["INPUT PAIR", "WIRE LOAD ESTIMATE"]
    pair = cell.sections[0].devices
    assert [device.kind for device in pair] == ["pfet_01v8_lvt", "nfet_01v8", "res_high_po"]
    assert pair[0].nodes == ["out", "inp", "tail", "vdd"]
    assert pair[0].params["w"] == "30" and pair[0].reason == "100 um2 for offset"
    assert cell.sections[1].devices[0].params == {"value": "3f"}


def test_every_node_gets_a_label_on_its_own_pin():
    text = sheet.draw(sheet.parse(NETLIST), DIRECTIONS)
    labels = [line for line in text.splitlines() if line.startswith("C {lab_pin.sym}")]
    assert len(labels) == 4 + 4 + 3 + 2
    # the pfet drain is at the bottom of the kit symbol and the nfet drain at the top
    assert any(" 20 30 0 1 " in line and "lab=out}" in line for line in labels)
    assert any(" 460 -30 0 1 " in line and "lab=out}" in line for line in labels)


@pytest.mark.parametrize("line", [
    "xbad a b c d sky130_fd_pr__nfet_05v0_nvt w=1 l=1",
    "xbad a b c sky130_fd_pr__nfet_01v8 w=1 l=1",
    "xbad a b c d sky130_fd_pr__nfet_01v8 w=1 l",
    "rplain a b 1k",
])
def test_a_device_that_cannot_be_drawn_fails(line):
    with pytest.raises(sheet.SheetError):
        sheet.parse(".subckt bad a b c d\n" + line + "\n.ends\n")


def test_a_port_without_direction_fails():
    with pytest.raises(sheet.SheetError):
        sheet.draw(sheet.parse(NETLIST), {"inp": "in"})
