# spacing bench's wire table

import pytest

from fujclk.bench import BenchError
from scripts import bench_script

spacing = bench_script("spacing")


def netlist_with_wire(values):
    lines = [".subckt qdiv ckp ckn rst i q ib qb vddd vssd"]
    lines += [f"Cw{index} {net} vssd {value}" for index, (net, value) in enumerate(values.items())]
    return "\n".join(lines + [".ends qdiv"]) + "\n"


def every_node(value):
    nets = [rail + node for rail in ("ap", "bp", "an", "bn") for node in "zytu"] + ["apx", "ckp", "ckn"]
    return {net: value for net in nets}


def test_each_node_is_printed_in_its_phase_and_column():
    values = every_node(1e-15)
    values["bpz"] = 4.25e-15
    values["anu"] = 2.5e-15
    values["ckn"] = 3.75e-15
    lines = spacing.wire_table(netlist_with_wire(values))
    assert lines[0].split() == ["phase", "Z", "Y", "X", "T", "U"]
    assert lines[1].split() == ["i", "1.00", "1.00", "1.00", "1.00", "1.00"]
    assert lines[2].split() == ["q", "4.25", "1.00", "-", "1.00", "1.00"]
    assert lines[3].split() == ["ib", "1.00", "1.00", "-", "1.00", "2.50"]
    assert lines[-1].split() == ["clocks", "ckp", "1.00", "ckn", "3.75"]


def test_a_node_missing_from_the_extraction_fails():
    values = every_node(1e-15)
    del values["bnt"]
    with pytest.raises(BenchError, match="bnt"):
        spacing.wire_table(netlist_with_wire(values))
