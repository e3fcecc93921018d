import pytest

from imphase import spice, start

NODES = """* Intermediate Transient Solution
* Circuit: * imphase lane, PRBS7 through the channel
* Recorded at simulation time: 0
.ic v(vdd) = 0.735
.ic v(ibias) = 0.396112
.ic v(xlane.xd0.q3) = -1.25e-05
.ic v(vlane#branch) = -0.0081
.ic v(xlane.dp) = 0.512
"""


def test_nodes_read_with_their_values_and_branches_dropped():
    nodes = start.read_nodes(NODES)
    print(f"{len(nodes)} nodes: {nodes}")
    assert nodes == {"vdd": 0.735, "ibias": 0.396112, "xlane.xd0.q3": -1.25e-05, "xlane.dp": 0.512}


def test_ic_lines_round_trip():
    nodes = start.read_nodes(NODES)
    lines = start.ic_lines(nodes)
    assert lines[1] == ".ic v(ibias)=3.961120000e-01"
    again = start.read_nodes("\n".join(line.replace("=", " = ") for line in lines))
    assert again == nodes


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "NaN"])
def test_a_node_that_is_not_finite_fails(value):
    with pytest.raises(spice.SpiceError, match="xlane.dp"):
        start.read_nodes(NODES.replace("0.512", value))


def test_an_empty_or_garbled_node_file_fails():
    with pytest.raises(spice.SpiceError, match="no node"):
        start.read_nodes("* Intermediate Transient Solution\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        start.read_nodes(NODES.replace(".ic v(ibias) = 0.396112", "v(ibias) 0.396112"))
    with pytest.raises(spice.SpiceError, match="no number"):
        start.read_nodes(NODES.replace("0.396112", "0.39x"))


def test_op_lines_solve_the_operating_point_and_write_the_nodes():
    lines = start.op_lines("nodes.ic")
    assert not any("rshunt" in line for line in lines)
    assert lines.index(".option klu") < lines.index("op")
    assert lines.index("op") < lines.index("wrnodev nodes.ic")
    assert ".tran" not in " ".join(lines)


def test_take_fails_when_ngspice_writes_no_node_file(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda decks, folder, **kwargs: "")
    with pytest.raises(spice.SpiceError, match="no node file"):
        start.take("* deck\nR1 a 0 1k\n", tmp_path, header_text="* tt\n")


def test_take_fails_on_a_missing_required_node(monkeypatch, tmp_path):
    def run(decks, folder, **kwargs):
        (folder / start.NODE_FILE).write_text(NODES)
        return ""

    monkeypatch.setattr(spice, "run", run)
    nodes = start.take("* deck\n", tmp_path, header_text="* tt\n", required=("vdd", "XLANE.DP"))
    assert nodes["xlane.dp"] == 0.512
    deck = (tmp_path / "start.sp").read_text()
    assert deck.rstrip().endswith(".end") and "wrnodev" in deck
    with pytest.raises(spice.SpiceError, match="xlane.dn"):
        start.take("* deck\n", tmp_path, header_text="* tt\n", required=("vdd", "xlane.dn"))


NETLIST = """* cells
.subckt ctle inp inn outp outn vdd vss
R1 inp outp 1k
.ends ctle

.subckt demux d clk rst q vdd vss
.subckt inv a y vdd vss
M1 y a vss vss nmos_lvt
.ends inv
Xi d q vdd vss inv
.ends demux

.subckt bias ibias vdd vss
R2 ibias vss 10k
.ends bias
"""

BEHAVIOURAL = """* behavioural demux
.subckt demux d clk rst q vdd vss
Rq d q 1k
.ends demux
"""


def test_replace_subckt_swaps_the_definition_and_its_nested_cells():
    text = start.replace_subckt(NETLIST, "demux", BEHAVIOURAL)
    print(text)
    assert ".subckt inv" not in text and "M1 y a" not in text
    assert "Rq d q 1k" in text
    assert text.count(".subckt demux") == 1
    assert ".subckt ctle" in text and ".subckt bias" in text and "R2 ibias vss 10k" in text


def test_replace_subckt_refuses_a_missing_or_doubled_cell():
    with pytest.raises(spice.SpiceError, match="0 times"):
        start.replace_subckt(NETLIST, "slicer", BEHAVIOURAL)
    with pytest.raises(spice.SpiceError, match="2 times"):
        start.replace_subckt(NETLIST + NETLIST, "demux", BEHAVIOURAL)
    with pytest.raises(spice.SpiceError, match="replacement"):
        start.replace_subckt(NETLIST, "demux", "* nothing\n")


def test_without_drops_exactly_the_nodes_inside_the_instances():
    nodes = {"xlane.xmd0.q": 0.7, "xlane.xmd0": 0.1, "xlane.xmd01.q": 0.2, "xlane.dp": 0.5}
    kept = start.without(nodes, ["xlane.xmd0"])
    assert kept == {"xlane.xmd0": 0.1, "xlane.xmd01.q": 0.2, "xlane.dp": 0.5}
    with pytest.raises(spice.SpiceError, match="no node"):
        start.without(nodes, ["xlane.xme1"])


def test_settle_lines_run_from_the_initial_conditions_and_record_at_the_end():
    lines = start.settle_lines(100e-12, "nodes.ic")
    assert lines[0] == ".tran 1.000e-12 1.0000e-10 uic"
    assert lines.index("run") < lines.index("wrnodev nodes.ic")


def test_recorded_time_is_read_and_required():
    assert start.recorded_time(NODES) == 0.0
    assert start.recorded_time(NODES.replace("time: 0", "time: 1e-10")) == pytest.approx(1e-10)
    with pytest.raises(spice.SpiceError, match="recorded"):
        start.recorded_time(NODES.replace("* Recorded at simulation time: 0\n", ""))


def test_take_refuses_nodes_taken_at_another_time(monkeypatch, tmp_path):
    def run(decks, folder, **kwargs):
        (folder / start.NODE_FILE).write_text(NODES.replace("time: 0", "time: 3e-11"))
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="rather than"):
        start.take("* deck\n", tmp_path, header_text="* tt\n", tail=start.settle_lines(1e-10), at=1e-10)
    nodes = start.take("* deck\n", tmp_path, header_text="* tt\n", tail=start.settle_lines(3e-11), at=3e-11)
    assert "uic" in (tmp_path / "start.sp").read_text()
    assert nodes["vdd"] == 0.735


def test_within_keeps_only_the_nodes_inside_the_instances():
    nodes = {"xlane.xmd0.q": 0.7, "xlane.xmd01.q": 0.2, "xlane.dp": 0.5}
    assert start.within(nodes, ["xlane.xmd0"]) == {"xlane.xmd0.q": 0.7}
    with pytest.raises(spice.SpiceError, match="no node"):
        start.within(nodes, ["xlane.xme1"])
