# layout rows

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from sky130 import Block, read_devices  # noqa: E402

CELL = ROOT / "tests" / "cases" / "layout_cell.spice"


def test_devices_are_read_with_sizes_and_nets():
    devices, ports = read_devices(CELL, "buffer")
    assert ports == ["a", "y", "vddd", "vssd"]
    assert set(devices) == {"xn1", "xp1", "xn2", "xn3", "xp2"}
    assert devices["xp2"]["w"] == 4 and devices["xp2"]["nf"] == 2
    assert (devices["xn2"]["d"], devices["xn2"]["g"], devices["xn2"]["s"]) == ("y", "mid", "stack")


def test_subcircuits_are_flattened_with_their_instance_names():
    devices, _ = read_devices(CELL, "pair")
    assert "xfirst_xn1" in devices and "xsecond_xn1" in devices
    assert devices["xfirst_xn1"]["d"] == "xfirst_mid"
    assert devices["xsecond_xn2"]["d"] == "y"


@pytest.mark.parametrize("top", ["resistive", "absent"])
def test_a_cell_that_no_row_draws_fails(top):
    with pytest.raises(SystemExit):
        read_devices(CELL, top)


def test_a_body_off_its_rail_fails():
    block = Block("wrong_body", CELL, "wrong_body")
    block.row([["xn"]], [])
    with pytest.raises(SystemExit, match="body"):
        block.build({"a": "left", "y": "right"})


def test_an_unplaced_device_fails():
    block = Block("buffer", CELL, "buffer")
    block.row([["xn1"], ["xn2", "xn3"]], [["xp1"]])
    with pytest.raises(SystemExit, match="xp2"):
        block.build({"a": "left", "y": "right"})


def test_a_stack_shares_its_inner_node(tmp_path):
    block = Block("buffer", CELL, "buffer")
    block.row([["xn1"], ["xn2", "xn3"]], [["xp1"], ["xp2"]])
    block.build({"a": "left", "y": "right"})
    stack = [chain for chain in block.placed if len(chain["pattern"]) == 5 and chain["side"] == "n"][0]
    assert stack["pattern"][2] is None
    assert block.pins and all(pin[3] != "stack" for pin in block.pins)
    block.write(tmp_path / "buffer.gds")
    assert (tmp_path / "buffer.gds").stat().st_size > 1000
