from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TILE_NETLIST = ROOT / "build" / "netlist" / "tdc_stage3.spice"


def tile_ports():
    if not TILE_NETLIST.exists():
        pytest.fail(f"{TILE_NETLIST} is not built: run make layout")
    for line in TILE_NETLIST.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tdc_stage3"]:
            return words[2:]
    pytest.fail(f"{TILE_NETLIST} has no .subckt tdc_stage3")


# Problems of the tile instances in a deck: a node count other than the
# tile's, or en or vss off ground.
def instance_errors(text, ports):
    errors = []
    instances = [line.split() for line in text.splitlines() if line.startswith("Xtile")]
    if not instances:
        return ["no tile instance"]
    for words in instances:
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            errors.append(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} ports of the tile")
            continue
        for port in ("en", "vss"):
            if nodes[ports.index(port)] != "0":
                errors.append(f"{words[0]} puts {port} on {nodes[ports.index(port)]}")
    return errors


def test_tile_ports_put_en_after_the_taps():
    ports = tile_ports()
    assert ports[-3:] == ["en", "vdd", "vss"]
    assert ports[-6:-3] == ["qb0", "qb1", "qb2"]


@pytest.mark.parametrize("bench", sorted(path.name for path in (ROOT / "benches").glob("stage3_*.sp")))
def test_every_tile_instance_ties_en_to_ground(bench):
    assert instance_errors((ROOT / "benches" / bench).read_text(), tile_ports()) == []


def test_an_instance_without_en_is_caught():
    ports = "s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 en vdd vss".split()
    old = "Xtile s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 vdd 0 tdc_stage3\n"
    assert instance_errors(old, ports) == ["Xtile has 13 nodes for the 14 ports of the tile"]


def test_an_instance_with_en_on_the_supply_is_caught():
    ports = "s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 en vdd vss".split()
    high = "Xtile s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 vdd vdd 0 tdc_stage3\n"
    assert instance_errors(high, ports) == ["Xtile puts en on vdd"]


def test_a_deck_without_a_tile_is_caught():
    assert instance_errors("Vsupply vdd 0 1.8\n", ["en", "vdd", "vss"]) == ["no tile instance"]
