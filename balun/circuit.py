import numpy as np


class Circuit:
    """Linear RLC network with coupled inductors, solved by modified nodal analysis.

    Node "0" is ground. Elements are added by name, so a coupling can refer to its
    two inductors.
    """

    def __init__(self):
        self.nodes = {"0": -1}
        self.resistors = []
        self.capacitors = []
        self.inductors = {}
        self.couplings = []

    def _node(self, name):
        name = str(name)
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def resistor(self, a, b, value):
        if value <= 0:
            raise ValueError("resistor %s-%s must be positive, got %g" % (a, b, value))
        self.resistors.append((self._node(a), self._node(b), value))

    def capacitor(self, a, b, value):
        if value < 0:
            raise ValueError("capacitor %s-%s must not be negative, got %g" % (a, b, value))
        self.capacitors.append((self._node(a), self._node(b), value))

    def inductor(self, name, a, b, value):
        if name in self.inductors:
            raise ValueError("inductor %s given twice" % name)
        self.inductors[name] = (self._node(a), self._node(b), value)

    def coupling(self, first, second, k):
        if first not in self.inductors or second not in self.inductors:
            raise KeyError("coupling %s-%s names an unknown inductor" % (first, second))
        if not 0 <= k < 1:
            raise ValueError("coupling factor must be in [0, 1), got %g" % k)
        self.couplings.append((first, second, k))

    def _matrix(self, omega):
        count = len(self.nodes) - 1
        names = list(self.inductors)
        size = count + len(names)
        matrix = np.zeros((size, size), dtype=complex)

        def stamp(a, b, y):
            if a >= 0:
                matrix[a, a] += y
            if b >= 0:
                matrix[b, b] += y
            if a >= 0 and b >= 0:
                matrix[a, b] -= y
                matrix[b, a] -= y

        for a, b, r in self.resistors:
            stamp(a, b, 1.0 / r)
        for a, b, c in self.capacitors:
            stamp(a, b, 1j * omega * c)

        inductance = np.zeros((len(names), len(names)))
        for i, name in enumerate(names):
            inductance[i, i] = self.inductors[name][2]
        for first, second, k in self.couplings:
            i, j = names.index(first), names.index(second)
            m = k * np.sqrt(inductance[i, i] * inductance[j, j])
            inductance[i, j] = inductance[j, i] = m

        for i, name in enumerate(names):
            a, b, _ = self.inductors[name]
            row = count + i
            if a >= 0:
                matrix[a, row] += 1
                matrix[row, a] += 1
            if b >= 0:
                matrix[b, row] -= 1
                matrix[row, b] -= 1
        matrix[count:, count:] = -1j * omega * inductance
        return matrix, count

    def impedance(self, ports, frequencies):
        """Open-circuit impedance matrix at the named port nodes, each against ground."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        index = [self.nodes[str(p)] for p in ports]
        result = np.zeros((len(frequencies), len(ports), len(ports)), dtype=complex)
        for n, f in enumerate(frequencies):
            matrix, _ = self._matrix(2 * np.pi * f)
            rhs = np.zeros((matrix.shape[0], len(ports)), dtype=complex)
            for j, node in enumerate(index):
                rhs[node, j] = 1.0
            solution = np.linalg.solve(matrix, rhs)
            result[n] = solution[index, :]
        return result

    def sparameters(self, ports, frequencies, z0):
        """S-parameters for real reference impedances, one per port.

        Each port is driven in turn by 1 V behind its own reference resistance with
        the others terminated, so a lossless network at resonance stays solvable.
        S_ij = 2 V_i sqrt(z0_j / z0_i) - delta_ij.
        """
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        z0 = np.broadcast_to(np.asarray(z0, dtype=float), (len(ports),))
        index = [self.nodes[str(p)] for p in ports]
        result = np.zeros((len(frequencies), len(ports), len(ports)), dtype=complex)
        for n, f in enumerate(frequencies):
            matrix, _ = self._matrix(2 * np.pi * f)
            rhs = np.zeros((matrix.shape[0], len(ports)), dtype=complex)
            for j, node in enumerate(index):
                matrix[node, node] += 1 / z0[j]
                rhs[node, j] = 1 / z0[j]
            voltages = np.linalg.solve(matrix, rhs)[index, :]
            result[n] = 2 * voltages * np.sqrt(z0[None, :] / z0[:, None]) - np.eye(len(ports))
        return result


def z_to_s(z, z0):
    ports = z.shape[-1]
    z0 = np.broadcast_to(np.asarray(z0, dtype=float), (ports,))
    reference = np.diag(z0)
    root = np.diag(np.sqrt(z0))
    inverse_root = np.diag(1 / np.sqrt(z0))
    s = np.empty_like(z)
    for n in range(z.shape[0]):
        s[n] = inverse_root @ (z[n] - reference) @ np.linalg.inv(z[n] + reference) @ root
    return s
