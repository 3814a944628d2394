import numpy as np

FIXED = ("ground", "vdd")


class Network:
    """Nodal conductances and capacitances of a small-signal circuit, for arrays of candidates and corners,
    solved at any set of frequencies.

    The fixed nodes are AC ground and vdd. Every element that touches vdd names its term, and the supply
    excitation gives each term its own AC voltage on vdd, so that the share of each coupling can be solved
    alone; a term left out of the excitation sees vdd at AC ground."""

    def __init__(self, nodes, shape, supply=None):
        self.nodes = tuple(nodes)
        self.shape = tuple(shape)
        self.supply = supply or {}
        size = len(self.nodes)
        self.conductances = np.zeros(self.shape + (size, size))
        self.capacitances = np.zeros(self.shape + (size, size))
        self.resistive_currents = np.zeros(self.shape + (size,), dtype=complex)
        self.capacitive_currents = np.zeros(self.shape + (size,), dtype=complex)

    def copy(self):
        other = Network(self.nodes, self.shape, self.supply)
        for name in ("conductances", "capacitances", "resistive_currents", "capacitive_currents"):
            setattr(other, name, getattr(self, name).copy())
        return other

    def index(self, node):
        if node in FIXED:
            return None
        if node not in self.nodes:
            raise KeyError(f"{node!r} is not a node of the network")
        return self.nodes.index(node)

    def fixed_voltage(self, node, term):
        if node != "vdd":
            return 0.0
        if term is None:
            raise ValueError("an element on vdd must name its supply term")
        return self.supply.get(term, 0.0)

    def element(self, matrix, currents, first, second, value, term):
        value = np.broadcast_to(np.asarray(value, dtype=float), self.shape)
        a, b = self.index(first), self.index(second)
        for own, other, other_node in ((a, b, second), (b, a, first)):
            if own is None:
                continue
            matrix[..., own, own] += value
            if other is not None:
                matrix[..., own, other] -= value
            else:
                currents[..., own] += value * self.fixed_voltage(other_node, term)

    def conductance(self, first, second, value, term=None):
        self.element(self.conductances, self.resistive_currents, first, second, value, term)

    def capacitance(self, first, second, value, term=None):
        self.element(self.capacitances, self.capacitive_currents, first, second, value, term)

    def transconductance(self, drain, source, control, reference, value, term=None):
        """A current value * (v(control) - v(reference)) flowing from drain to source through the device."""
        value = np.broadcast_to(np.asarray(value, dtype=float), self.shape)
        for node, sign in ((drain, 1.0), (source, -1.0)):
            row = self.index(node)
            if row is None:
                continue
            for controlling, direction in ((control, 1.0), (reference, -1.0)):
                column = self.index(controlling)
                if column is None:
                    self.resistive_currents[..., row] -= (sign * direction * value
                                                          * self.fixed_voltage(controlling, term))
                else:
                    self.conductances[..., row, column] += sign * direction * value

    def inject(self, node, current):
        """A current source into node, the same at every frequency."""
        self.resistive_currents[..., self.index(node)] += np.broadcast_to(np.asarray(current, dtype=complex),
                                                                         self.shape)

    def solve(self, frequencies):
        """Node voltages at each frequency, on a new last axis of the network's shape."""
        omegas = 2 * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        jw = 1j * omegas[:, None, None]
        matrices = self.conductances[..., None, :, :] + jw * self.capacitances[..., None, :, :]
        currents = self.resistive_currents[..., None, :] + 1j * omegas[:, None] * self.capacitive_currents[..., None, :]
        voltages = np.linalg.solve(matrices, currents[..., None])[..., 0]
        return {node: voltages[..., position] for position, node in enumerate(self.nodes)}
