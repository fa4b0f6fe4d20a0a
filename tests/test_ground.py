"""Ground network solve of the drawn core."""

import pytest

from conftest import CASES
from cdflow import FlowError
from cdflow import ground

LADDER = (("A", "cap_cmim", "top_a"), ("B", "cap_cmim", "top_b"))
LINE = (("C", "cap_cmim", "top"),)


def simulated(name):
    return ground.as_simulated(ground.read_netlist(CASES / name), LADDER)


def chip(folder, pins="ground_magic/pins.json"):
    netlist = ground.read_netlist(CASES / folder / "core.spice")
    magic = ground.read_netlist(CASES / folder / "flat.spice")
    coordinates = ground.read_coordinates(CASES / folder / "flat.res.ext")
    return ground.on_chip(netlist, magic, coordinates, ground.read_pins(CASES / pins), LINE)


# ladder by hand

@pytest.mark.parametrize("case, to_a, to_b", [("ground_ladder.spice", 10 / 11, 6 / 11),
                                              ("ground_ladder_swapped.spice", 6 / 11, 10 / 11)])
def test_ladder_returns_and_common_part(case, to_a, to_b):
    rows = simulated(case)
    print(case, {k: round(v["to_port"], 5) for k, v in rows.items()})
    assert rows["A"]["to_port"] == pytest.approx(to_a, rel=1e-9)
    assert rows["B"]["to_port"] == pytest.approx(to_b, rel=1e-9)
    assert rows["B"]["common"] == pytest.approx(4 / 11, rel=1e-9)
    assert rows["A"]["common"] == pytest.approx(to_a, rel=1e-9)


def test_core_returns_found_by_their_nets():
    netlist = ground.read_netlist(CASES / "ground_ladder.spice")
    assert ground.plate_nodes(netlist, LADDER) == {"A": "vss__label3xt0", "B": "vss__label3xt1"}
    with pytest.raises(FlowError, match="not exactly one"):
        ground.plate_nodes(netlist)


# pins on Magic's own network

def test_nearest_pin_and_pin_to_pin():
    rows, pairs, port, sizes = chip("ground_magic")
    row = rows["C"]
    print("line:", row["to_pins"], pairs)
    assert port == "P" and sizes == {"P": 1, "Q": 2}
    assert row["to_pins"] == pytest.approx({"P": 3.0, "Q": 0.5}, rel=1e-9)
    assert row["nearest"] == "Q"
    assert row["to_all"] == pytest.approx(3.0 * 0.5 / 3.5, rel=1e-9)
    assert pairs[("P", "Q")] == pytest.approx(3.5, rel=1e-9)


def test_nearest_pin_in_both_orders():
    rows, pairs, _, _ = chip("ground_magic", "ground_magic/pins_reversed.json")
    assert rows["C"]["nearest"] == "Q" and rows["C"]["to_nearest"] == pytest.approx(0.5)
    assert pairs[("Q", "P")] == pytest.approx(3.5, rel=1e-9)
    rows, pairs, _, _ = chip("ground_magic_near")
    assert rows["C"]["nearest"] == "P" and rows["C"]["to_nearest"] == pytest.approx(0.3)
    assert pairs[("P", "Q")] == pytest.approx(0.8, rel=1e-9)


def test_sign_off_names_map_to_magic_names():
    netlist = ground.read_netlist(CASES / "ground_magic" / "core.spice")
    tag = ground.ground_tag(netlist)
    assert tag == "label3x"
    assert ground.magic_name("vss", tag) == "label3x"
    assert ground.magic_name("vss__label3xt0", tag) == "label3x.t0"
    with pytest.raises(FlowError):
        ground.magic_name("vss__label4xt0", tag)


def test_bounds_reported():
    lines, misses = ground.report(simulated("ground_ladder.spice"))
    assert not misses and any("common with A" in line for line in lines)
    _, misses = ground.report({"C": {"node": "n", "to_port": 3.0, "common": 3.0}}, chip("ground_magic"))
    assert any("nearest pin 0.5000" in m for m in misses)
    assert any("pins P and Q 3.5000" in m for m in misses)


# inputs that must fail

def test_garbled_resistor_fails():
    with pytest.raises(FlowError, match="no resistance"):
        ground.read_netlist(CASES / "ground_garbled.spice")


def test_plate_joined_by_no_resistor_fails():
    with pytest.raises(FlowError, match="not in the resistor network"):
        simulated("ground_missing.spice")


def test_pin_without_node_fails():
    with pytest.raises(FlowError, match="pin R: no node"):
        chip("ground_magic", "ground_magic/pins_empty.json")


def test_missing_files_fail(tmp_path):
    with pytest.raises(FlowError, match="no such netlist"):
        ground.read_netlist(tmp_path / "none.spice")
    with pytest.raises(FlowError, match="no such file"):
        ground.read_coordinates(tmp_path / "flat.res.ext")
    (tmp_path / "pins.json").write_text('{"pins": [{"name": "P", "box": [0, 0, 1]}]}')
    with pytest.raises(FlowError, match="no rectangle"):
        ground.read_pins(tmp_path / "pins.json")


def test_command_exit_codes():
    assert ground.main([str(CASES / "ground_missing.spice"), "--returns", "A=cap_cmim:top_a"]) == 2
    assert ground.main([str(CASES / "ground_ladder.spice"),
                        "--returns", "A=cap_cmim:top_a,B=cap_cmim:top_b"]) == 0
    core = CASES / "ground_magic"
    assert ground.main([str(core / "core.spice"), "--magic", str(core), "--pins", str(core / "pins.json"),
                        "--returns", "C=cap_cmim:top"]) == 1


def test_layout_pin_list_read_in_um():
    pins = ground.read_pins(CASES / "ground_magic" / "pins_layout.json")
    assert pins == {"0,0": (-1.0, -1.0, 1.0, 1.0), "30.5,0": (29.0, -1.0, 32.0, 1.0)}
    rows, pairs, port, _ = ground.on_chip(
        ground.read_netlist(CASES / "ground_magic" / "core.spice"),
        ground.read_netlist(CASES / "ground_magic" / "flat.spice"),
        ground.read_coordinates(CASES / "ground_magic" / "flat.res.ext"), pins, LINE)
    assert port == "0,0" and pairs[("0,0", "30.5,0")] == pytest.approx(3.5, rel=1e-9)


def test_groups_that_share_a_node_are_one():
    network = ground.Network([("a", "b", 1.0), ("b", "c", 2.0), ("c", "d", 4.0)])
    assert network.resistance(["a"], ["d"]) == pytest.approx(7.0)
    assert network.resistance(["a"], ["c", "b"]) == pytest.approx(1.0)
    assert network.voltages(["d"], [["a"]], ["b", "c"]) == pytest.approx([0.0])
    assert network.resistance(["a", "b"], ["d"]) == pytest.approx(6.0)
    assert network.resistance(["b"], ["c", "d"]) == pytest.approx(2.0)
    assert network.resistance(["c"], ["b", "c"]) == pytest.approx(0.0)


# the net grounded at every pin

def every_pin(text=None):
    folder = CASES / "ground_magic"
    text = (folder / "core.spice").read_text() if text is None else text
    return ground.every_pin_netlist(text, ground.read_netlist(folder / "flat.spice"),
                                    ground.read_coordinates(folder / "flat.res.ext"),
                                    ground.read_pins(CASES / "ground_magic/pins.json"))


def test_every_pin_grounded_puts_both_pins_on_vss():
    text, info = every_pin()
    print(text)
    assert info == {"pins": 2, "pin_nodes": 3, "resistors": 3, "replaced": 1}
    rows = ground.as_simulated(ground.read_netlist_lines(ground.logical_lines(text), "every pin"), LINE)
    # plate 3.0 ohm to pin P and 0.5 ohm to pin Q, both now on vss
    assert rows["C"]["to_port"] == pytest.approx(3.0 * 0.5 / 3.5, rel=1e-9)


def test_every_pin_refuses_a_node_not_in_magic_network():
    text = (CASES / "ground_magic/core.spice").read_text().replace(
        "X0 top vss__label3xt0", "X0 top vss__label3xt9")
    with pytest.raises(FlowError, match="not in Magic's network"):
        every_pin(text)


def test_every_pin_refuses_a_netlist_without_its_end():
    text = (CASES / "ground_magic/core.spice").read_text().replace(".ends line", "")
    with pytest.raises(FlowError, match=".ends"):
        every_pin(text)
