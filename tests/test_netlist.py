"""Reading subcircuits and their kit MOSFETs, shared by the vco and noise benches"""

import pathlib

import pytest

from fujclk import netlist
from fujclk.bench import BenchError

NETLIST = """* two cells
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 $ continued line
rload y vss 1k
.ends inv
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends pair
"""


def test_mosfets_flatten_to_top_nodes():
    cells = netlist.subcircuits(NETLIST)
    assert cells["inv"][0] == ["a", "y", "vdd", "vss"]
    devices = netlist.mosfets(cells, [["xbuf", "d_in", "d_out", "vdd", "0", "pair"]])
    assert ("xbuf.x1.xp", "xbuf.mid", "d_in", "vdd", "vdd") in devices
    assert ("xbuf.x2.xn", "d_out", "xbuf.mid", "0", "0") in devices
    assert len(devices) == 4


def test_mosfets_reject_garbled_instances():
    cells = netlist.subcircuits(NETLIST)
    with pytest.raises(BenchError):
        netlist.mosfets(cells, [["xbuf", "d_in", "d_out", "pair"]])
    broken = netlist.subcircuits(NETLIST.replace("xn y a vss vss", "xn y a vss"))
    with pytest.raises(BenchError):
        netlist.mosfets(broken, [["xbuf", "d_in", "d_out", "vdd", "0", "pair"]])


def test_mosfets_flatten_the_hierarchy_to_node_names():
    text = (".subckt pair a b tail\nxm1 a b tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "xm2 b a tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
            ".subckt core p n\nxpair p n mid pair\nxr mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1\n.ends\n")
    cells = netlist.subcircuits(text)
    assert cells["pair"][0] == ["a", "b", "tail"]
    found = netlist.mosfets(cells, [["xcore", "tank_p", "tank_n", "core"]])
    assert found == [("xcore.xpair.xm1", "tank_p", "tank_n", "xcore.mid", "0"),
                     ("xcore.xpair.xm2", "tank_n", "tank_p", "xcore.mid", "0")]


def test_instances_and_driven_nodes():
    cells = netlist.subcircuits(NETLIST)
    deck = "vsup vdd 0 1.8\nxa in out vdd 0 pair\nrx out 0 1k\nxb out\n+ far vdd 0 inv\n"
    assert [words[0] for words in netlist.instances(deck, cells)] == ["xa", "xb"]
    assert netlist.driven_nodes(deck) == {"0", "vdd"}


# every noisy element must reach the tank or a sensed bias node
OSCILLATOR = """.subckt osc p n vdd vss
xpair p n tail vss pair
xcp p gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xvar ctl gp ctl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
xrg gp tap vss sky130_fd_pr__res_high_po w=0.35 l=10
xrl1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=4
xrl2 tap vss vss sky130_fd_pr__res_high_po w=0.35 l=4
rtail tail mid 100
rdeep mid vss 50
rquiet ctl vss 1k noisy=0
.ends osc
"""


def oscillator_elements():
    cells = netlist.subcircuits(NETLIST.split(".subckt pair")[0] + OSCILLATOR + (
        ".subckt pair a b tail vss\nxm1 a b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "xm2 b a tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"))
    return netlist.elements(cells, [["xo", "tank_p", "tank_n", "vdd", "0", "osc"]])


def test_elements_flatten_every_kind():
    found = {name: (kind, nodes, noisy) for name, kind, nodes, noisy in oscillator_elements()}
    assert found["xo.xvar"] == ("mosfet", ["xo.ctl", "xo.gp", "xo.ctl", "0"], True)
    assert found["xo.xrg"] == ("resistor", ["xo.gp", "xo.tap"], True)
    assert found["xo.xcp"] == ("capacitor", ["tank_p", "xo.gp"], False)
    assert found["xo.rquiet"] == ("resistor", ["xo.ctl", "0"], False)
    assert found["xo.xpair.xm2"][0] == "mosfet"
    with pytest.raises(BenchError):
        netlist.elements({}, [["xo", "a", "b", "nosuchcell"]])


def test_a_bias_node_left_off_leaves_its_network_uncounted():
    found = oscillator_elements()
    fixed = {"0"}
    counted = netlist.uncounted(found, {"tank_p", "tank_n"}, ["xo.gp", "xo.tail"], fixed, {"vdd"})
    assert counted == []

    # without the gate, the ladder below its resistor reaches nothing
    assert netlist.uncounted(found, {"tank_p", "tank_n"}, ["xo.tail"], fixed, {"vdd"}) == ["xo.xrl1", "xo.xrl2"]

    # the varactor's channel node does not count its gate's network
    assert netlist.uncounted(found, {"tank_p", "tank_n"}, ["xo.tail", "xo.ctl"], fixed, {"vdd"}) == \
        ["xo.xrl1", "xo.xrl2"]
    assert netlist.uncounted(found, {"tank_p", "tank_n"}, ["xo.gp"], fixed, {"vdd"}) == ["xo.rdeep"]


EXTRACTED = pathlib.Path(__file__).resolve().parent / "cases" / "qdiv_extracted.spice"


def test_wire_capacitance_sums_both_ends_of_every_capacitor():
    totals = netlist.wire_capacitance(EXTRACTED.read_text(), "qdiv", ["apz", "apy", "ckp", "ckn"])
    assert totals["apz"] == pytest.approx(2.5e-15)
    assert totals["apy"] == pytest.approx(1.5e-15)
    assert totals["ckp"] == pytest.approx(2.8e-15)
    assert totals["ckn"] == pytest.approx(2.5e-15)


def test_wire_capacitance_fails_on_a_net_without_wire():
    with pytest.raises(BenchError, match="bpz"):
        netlist.wire_capacitance(EXTRACTED.read_text(), "qdiv", ["apz", "bpz"])


def test_wire_capacitance_fails_on_a_garbled_value_or_cell():
    garbled = EXTRACTED.read_text().replace("Cw0 apz vssd 2e-15", "Cw0 apz vssd 2fF")
    with pytest.raises(BenchError, match="not a number"):
        netlist.wire_capacitance(garbled, "qdiv", ["apz"])
    with pytest.raises(BenchError, match="no subcircuit"):
        netlist.wire_capacitance(EXTRACTED.read_text(), "outgate", ["apz"])
