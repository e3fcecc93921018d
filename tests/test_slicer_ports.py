import re

import pytest

from imphase import spice

ROOT = spice.ROOT
DECKS = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches" / "design").glob("*.sp"))


def subckt_ports(path, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.MULTILINE)
    if match is None:
        raise AssertionError(f"no subckt {name} in {path}")
    return match.group(1).split()


def instance_nodes(text, name):
    # every X line that ends in the subckt name, with its nodes
    return [line.split()[1:-1] for line in text.splitlines()
            if line.upper().startswith("X") and line.split()[-1] == name]


def test_standin_has_the_slicer_ports():
    ports = subckt_ports(ROOT / "spice" / "slicer.sp", "slicer")
    assert ports[-4:] == ["nb_trim", "park", "vdd", "vss"]
    assert subckt_ports(ROOT / "benches" / "standins" / "slicer.sp", "slicer") == ports


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_slicer_instance_has_every_port(deck):
    count = len(subckt_ports(ROOT / "spice" / "slicer.sp", "slicer"))
    for nodes in instance_nodes(deck.read_text(), "slicer"):
        print(f"{deck.name}: slicer with park on {nodes[-3]}")
        assert len(nodes) == count


def test_the_lane_parks_its_slicers():
    nodes = instance_nodes((ROOT / "spice" / "rx_lane.sp").read_text(), "slicer")
    assert len(nodes) == 4
    assert all(node[-3] == "park" for node in nodes)


def test_a_missing_port_is_seen():
    line = "Xs0 dp dn ck q qb t5 t4 t3 t2 t1 t0 nb_trim vdd vss slicer"
    count = len(subckt_ports(ROOT / "spice" / "slicer.sp", "slicer"))
    assert len(instance_nodes(line, "slicer")[0]) == count - 1
