# ----------------------------------------------------------------------------
# test_stress.py : tests of the input switch stress figure
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from fretta import stress
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases"


def test_mosfets_keep_terminal_order_and_skip_capacitors():
    ports, devices = stress.subcircuit_mosfets(
        (CASES / "stress_cells.spice").read_text(), "twofet")
    assert ports == ["vin", "vout", "gate", "vss"]
    assert devices == [("Xpass", ["vin", "gate", "vout", "vss"]),
                       ("Xpull", ["vout", "vin", "vdd_int", "vdd_int"])]


def test_missing_cell_fails():
    with pytest.raises(ResultError):
        stress.subcircuit_mosfets((CASES / "stress_cells.spice").read_text(), "nocell")


def test_mosfet_with_three_terminals_fails():
    with pytest.raises(ResultError):
        stress.subcircuit_mosfets((CASES / "stress_cells.spice").read_text(), "broken")


def test_instance_nodes_follow_the_port_order():
    deck = "* title\nxsw  vinp top\n+ track vdd 0 bootstrap_switch\n.end\n"
    nodes = stress.instance_nodes(deck, "xsw", "bootstrap_switch",
                                  ["vin", "vout", "track", "vdd", "vss"])
    assert nodes == {"vin": "vinp", "vout": "top", "track": "track",
                     "vdd": "vdd", "vss": "0"}


def test_missing_or_short_instance_fails():
    ports = ["vin", "vout", "track", "vdd", "vss"]
    with pytest.raises(ResultError):
        stress.instance_nodes("* title\n.end\n", "xsw", "bootstrap_switch", ports)
    with pytest.raises(ResultError):
        stress.instance_nodes("* t\nxsw vinp top track vdd bootstrap_switch\n",
                              "xsw", "bootstrap_switch", ports)


def test_ports_map_to_bench_nodes_and_inner_nets_to_the_instance():
    ports = ["vin", "vss"]
    nodes = {"vin": "vinp", "vss": "0"}
    assert stress.bench_node("vin", ports, "xsw", nodes) == "vinp"
    assert stress.bench_node("gate", ports, "xsw", nodes) == "xsw.gate"
    with pytest.raises(ResultError):
        stress.bench_node("vss", ports, "xsw", {"vin": "vinp"})


def test_largest_stress_of_a_known_pair():
    # c swings to -1.2 V while a is at 1.0 V: 2.2 V from terminal d to g
    waveforms = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0]),
                 "v(c)": np.array([1.0, -1.2])}
    volts, device, pair = stress.largest_stress(
        waveforms, [("x1", ["a", "c", "0", "0"])])
    assert volts == pytest.approx(2.2)
    assert (device, pair) == ("x1", "dg")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_found_in_either_order(order):
    waveforms = {"v(a)": np.array([0.0, 1.5]), "v(b)": np.array([0.0, 0.4]),
                 "v(c)": np.array([0.2, 0.3])}
    devices = [("small", ["b", "c", "0", "0"]), ("large", ["a", "0", "0", "0"])][::order]
    volts, device, _ = stress.largest_stress(waveforms, devices)
    assert (volts, device) == (pytest.approx(1.5), "large")


def test_missing_node_fails():
    with pytest.raises(ResultError):
        stress.largest_stress({"v(a)": np.zeros(2)}, [("x1", ["a", "b", "0", "0"])])


def test_waveforms_read_by_name():
    waveforms = stress.read_waveforms(CASES / "stress_waveforms.txt")
    assert sorted(waveforms) == ["time", "v(a)", "v(b)", "v(c)"]
    assert waveforms["v(c)"][1] == pytest.approx(-1.2)


def test_garbled_or_missing_waveforms_fail():
    with pytest.raises(ResultError):
        stress.read_waveforms(CASES / "stress_garbled.txt")
    with pytest.raises(ResultError):
        stress.read_waveforms(CASES / "no_such_file.txt")
