"""Small-signal nodal solution of a linear network."""

import math
from dataclasses import dataclass, field

import numpy as np

from .devices import ModelError

GROUND = "0"


@dataclass
class Network:
    """Conductances, capacitances and transconductances between named nodes.

    grounds are nodes held at AC ground, and driven is the one node held at 1 V. A
    transconductance (gm - s cm) v(control) flows through the device from one node to another,
    where cm is the transcapacitance by which the drain charge lags the gate.
    """

    grounds: tuple
    driven: str
    elements: list = field(default_factory=list)
    _stamped: tuple | None = field(default=None, repr=False)

    def _node(self, name):
        return GROUND if name in self.grounds else name

    def _add(self, element):
        self.elements.append(element)
        self._stamped = None

    def conductance(self, first, second, value):
        self._add(("g", self._node(first), self._node(second), value))

    def capacitance(self, first, second, value):
        self._add(("c", self._node(first), self._node(second), value))

    def transconductance(self, source, sink, positive, negative, gm, cm=0.0):
        """(gm - s cm) (v(positive) - v(negative)) flowing from source through the device into sink."""
        self._add(("gm", self._node(source), self._node(sink), self._node(positive), self._node(negative), gm, cm))

    @property
    def nodes(self):
        names = []
        for element in self.elements:
            terminals = element[1:3] if element[0] != "gm" else element[1:5]
            for name in terminals:
                if name not in (GROUND, self.driven) and name not in names:
                    names.append(name)
        return names

    def matrices(self):
        """G and C of the free nodes, and the columns that the driven node feeds, so that (G + sC) v = -(g + sc)."""
        nodes = self.nodes
        index = {name: position for position, name in enumerate(nodes)}
        size = len(nodes)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
        driven_g, driven_c = np.zeros(size), np.zeros(size)

        def stamp(row, column, g, c):
            if row not in index:
                return
            if column in index:
                conductance[index[row], index[column]] += g
                capacitance[index[row], index[column]] += c
            elif column == self.driven:
                driven_g[index[row]] += g
                driven_c[index[row]] += c

        for element in self.elements:
            if element[0] in ("g", "c"):
                kind, first, second, value = element
                g, c = (value, 0.0) if kind == "g" else (0.0, value)
                stamp(first, first, g, c)
                stamp(second, second, g, c)
                stamp(first, second, -g, -c)
                stamp(second, first, -g, -c)
            else:
                _, source, sink, positive, negative, gm, cm = element
                # The current leaves source and enters sink
                for node, sign in ((source, 1.0), (sink, -1.0)):
                    stamp(node, positive, sign * gm, -sign * cm)
                    stamp(node, negative, -sign * gm, sign * cm)

        # Refuse a node with no DC path, as SPICE would, since its voltage would be arbitrary
        if size and np.linalg.matrix_rank(conductance) < size:
            raise ModelError("the small-signal network is singular: a node has no path to ground")
        return nodes, conductance, capacitance, driven_g, driven_c

    def poles(self):
        """The network's natural frequencies in Hz (s-plane roots over 2 pi), the slowest first."""
        if self._stamped is None:
            self._stamped = self.matrices()
        _, conductance, capacitance, _, _ = self._stamped
        try:
            roots = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
        except np.linalg.LinAlgError:
            raise ModelError("a node of the small-signal network has no capacitance, so its poles are not defined") \
                from None
        return sorted(roots / (2 * math.pi), key=abs)

    def solve(self, frequencies):
        """Every free node's voltage at each frequency in Hz, with the driven node at 1 V."""
        if self._stamped is None:
            self._stamped = self.matrices()
        nodes, conductance, capacitance, driven_g, driven_c = self._stamped
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        admittance = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
        right = -(driven_g[None, :] + s[:, None] * driven_c[None, :])
        try:
            voltages = np.linalg.solve(admittance, right[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal network is singular: a node has no path to ground") from None
        return {name: voltages[:, position] for position, name in enumerate(nodes)}


@dataclass(frozen=True)
class Loop:
    gain_db: float
    ugb_hz: float
    pm_deg: float


def loop_figures(gain, low=10.0, high=1e11, per_decade=20, rounds=4, points=32):
    """Gain at low, crossover and signed phase margin of a loop gain T(f) given as a function of frequency arrays.

    The phase is unwrapped from low, as the loop bench takes it, so that a margin under zero
    reads negative.
    """
    frequencies = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    values = gain(frequencies)
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise ModelError(f"the loop gain is {magnitude[0]:.3g} at {low:g} Hz, so it never crosses 1")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise ModelError(f"the loop gain stays above 1 up to {high:g} Hz")
    first = below[0]

    # Narrow the crossing in log frequency, a grid of points at a time
    lower, upper = frequencies[first - 1], frequencies[first]
    for _ in range(rounds):
        grid = np.logspace(math.log10(lower), math.log10(upper), points)
        level = np.abs(gain(grid))
        index = max(int(np.argmax(level < 1)), 1)
        lower, upper = grid[index - 1], grid[index]
    crossing = math.sqrt(lower * upper)
    path = np.append(values[:first], gain(np.array([crossing]))[0])
    phase = np.unwrap(np.angle(path))
    return Loop(20 * math.log10(magnitude[0]), crossing, 180.0 + math.degrees(phase[-1]))
