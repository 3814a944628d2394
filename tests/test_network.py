import numpy as np
import pytest

from fanlight.network import Network

NODES = ("out", "sense", "gate", "cascode")

FREQUENCY = 1e6


def grounded(network, *keep):
    for node in NODES:
        if node not in keep:
            network.conductance(node, "ground", 1.0)
    return network


def test_rc_divider():
    omega = 2 * np.pi * FREQUENCY
    network = grounded(Network(NODES, (2,)), "out", "sense")
    network.conductance("out", "ground", [1e-3, 2e-3])
    network.capacitance("out", "sense", 1e-12)
    network.conductance("sense", "ground", 1.0)
    network.inject("out", 1e-3)
    solved = network.solve(FREQUENCY)["out"][..., 0]
    expected = 1e-3 / (np.array([1e-3, 2e-3]) + 1 / (1 + 1 / (1j * omega * 1e-12)))
    assert solved == pytest.approx(expected, rel=1e-12)


def test_several_frequencies_at_once():
    network = grounded(Network(NODES, ()), "out")
    network.conductance("out", "ground", 1e-3)
    network.capacitance("out", "ground", 1e-9)
    network.inject("out", 1.0)
    frequencies = [1e3, 1e5, 1e7]
    solved = network.solve(frequencies)["out"]
    assert solved.shape == (3,)
    assert solved == pytest.approx([1 / (1e-3 + 2j * np.pi * f * 1e-9) for f in frequencies], rel=1e-12)


def test_supply_drives_through_a_capacitor():
    network = grounded(Network(NODES, (), supply={"out": 1.0}), "out")
    network.capacitance("out", "vdd", 1e-12, term="out")
    network.capacitance("out", "ground", 3e-12)
    assert network.solve(FREQUENCY)["out"][0] == pytest.approx(0.25)


def test_common_source_gain():
    # gm into a load conductance inverts with gain gm/g; the order of the arguments sets the sign
    network = grounded(Network(NODES, ()), "gate", "out")
    network.conductance("gate", "ground", 1.0)
    network.inject("gate", 1.0)
    network.transconductance("out", "ground", "gate", "ground", 2e-3)
    network.conductance("out", "ground", 1e-5)
    assert network.solve(FREQUENCY)["out"][0] == pytest.approx(-200.0)


def test_controlled_by_the_supply():
    network = grounded(Network(NODES, (), supply={"load": 0.5}), "out")
    network.transconductance("out", "ground", "vdd", "ground", 1e-3, term="load")
    network.conductance("out", "ground", 1e-3)
    assert network.solve(FREQUENCY)["out"][0] == pytest.approx(-0.5)


def test_terms_add_up_and_stay_apart():
    def solved(supply):
        network = grounded(Network(NODES, (), supply=supply), "out")
        network.conductance("out", "vdd", 1.0, term="out")
        network.conductance("out", "vdd", 2.0, term="load")
        network.conductance("out", "ground", 1.0)
        return network.solve(FREQUENCY)["out"][0]

    assert solved({"out": 1.0}) == pytest.approx(0.25)
    assert solved({"load": 1.0}) == pytest.approx(0.5)
    assert solved({"out": 1.0, "load": 1.0}) == pytest.approx(0.75)


def test_an_element_on_vdd_names_its_term():
    with pytest.raises(ValueError):
        Network(NODES, ()).conductance("out", "vdd", 1.0)


def test_unknown_node():
    with pytest.raises(KeyError):
        Network(NODES, ()).conductance("nokit", "ground", 1.0)
