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
# tile's, or vss off ground. The nodes and energy decks take their ports from
# the extracted tile through the tool's @PORTS@ and @LINE@ fills, which the
# tool's own tests cover.
def instance_errors(text, ports):
    errors = []
    instances = [line.split() for line in text.splitlines() if line.startswith("Xtile")]
    if not instances:
        return [] if "@LINE@" in text.splitlines() else ["no tile instance"]
    for words in instances:
        nodes = words[1:-1]
        if nodes == ["@PORTS@"]:
            continue
        if len(nodes) != len(ports):
            errors.append(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} ports of the tile")
            continue
        if nodes[ports.index("vss")] != "0":
            errors.append(f"{words[0]} puts vss on {nodes[ports.index('vss')]}")
    return errors


def test_tile_ports_end_on_the_boundary_outputs_and_the_rails():
    ports = tile_ports()
    assert ports[-2:] == ["vdd", "vss"]
    assert ports[-5:-2] == ["hb0", "hb1", "hb2"]
    assert "en" not in ports


@pytest.mark.parametrize("bench", sorted(path.name for path in (ROOT / "benches").glob("stage3_*.sp")))
def test_every_tile_instance_fits_the_tile(bench):
    assert instance_errors((ROOT / "benches" / bench).read_text(), tile_ports()) == []


def test_an_instance_that_still_ties_en_is_caught():
    ports = "s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd vss".split()
    old = "Xtile s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 0 vdd 0 tdc_stage3\n"
    assert instance_errors(old, ports) == ["Xtile has 14 nodes for the 13 ports of the tile"]


def test_an_instance_with_vss_on_the_supply_is_caught():
    ports = "s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd vss".split()
    high = "Xtile s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 0 vdd tdc_stage3\n"
    assert instance_errors(high, ports) == ["Xtile puts vss on vdd"]


def test_a_deck_without_a_tile_is_caught():
    assert instance_errors("Vsupply vdd 0 1.8\n", ["vdd", "vss"]) == ["no tile instance"]
