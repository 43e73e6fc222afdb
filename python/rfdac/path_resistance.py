"""Series resistance of one filter path from Magic's resistance extraction.

Reads the networks that extresist writes for the nets of path 1 and reduces
each net between the two places where the path enters and leaves it. A kit
metal resistor's terminal and a pin are single nodes. A switch side is taken
from its finger terminals at the diffusion, once with every terminal shorted,
a lower bound, and once with the same current in every finger, where the
figure is the power in the net over the square of the current. The metal's
share is what the figure loses when every metal layer and via is set to zero
in a second extraction; the rest is the diffusion, licon, li and mcon of the
stripes.
"""

import argparse
import re
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

CHAIN = ("outp", "op12", "d1p", "s1p", "xa", "xb", "s1n", "d1n", "on12", "outn")
SWITCHES = ({"d1p", "s1p"}, {"d1n", "s1n"})


def net_of(node):
    return node.split(".", 1)[0]


def read_network(path):
    edges = []
    resistors = []
    fingers = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("resist "):
                a, b, value = re.match(r'resist "([^"]+)" "([^"]+)" (\S+)', line).groups()
                edges.append((a, b, float(value)))
            elif line.startswith("device devres "):
                names = re.findall(r'"([^"]*)"', line)
                resistors.append((names[2], names[3]))
            elif line.startswith("device msubckt "):
                names = re.findall(r'"([^"]*)"', line)
                fingers.append((names[2], names[3]))
    return edges, resistors, fingers


def toward(net, other, resistors, fingers):
    """Nodes of `net` where the path crosses to `other`, one per finger for a switch."""
    pairs = fingers if {net, other} in SWITCHES else resistors
    nodes = []
    for a, b in pairs:
        if net_of(b) == net:
            a, b = b, a
        if net_of(a) != net:
            continue
        # the cut stubs of the plates end on unnamed nets
        if net_of(b) == other or (other in ("xa", "xb") and net in ("xa", "xb")
                                  and b.startswith(("m3_", "m5_"))):
            nodes.append(a)
    if not nodes:
        raise ValueError(f"{net}: no terminal toward {other}")
    return nodes


class Network:
    def __init__(self, edges):
        names = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges})
        self.index = {name: k for k, name in enumerate(names)}
        self.size = len(names)
        self.edges = [(self.index[a], self.index[b], value) for a, b, value in edges]

    def laplacian(self, fold=None):
        fold = np.arange(self.size) if fold is None else fold
        rows, cols, values = [], [], []
        for i, j, value in self.edges:
            i, j = fold[i], fold[j]
            if i == j:
                continue
            g = 1.0 / max(value, 1e-9)
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
        return coo_matrix((values, (rows, cols)), shape=(self.size, self.size)).tocsr()

    def resistance(self, current, fold=None):
        """Power over current squared for a unit current pattern."""
        matrix = self.laplacian(fold)
        used = np.flatnonzero(np.abs(matrix).sum(axis=1).A1 > 0)
        ground = used[-1]
        keep = used[used != ground]
        voltage = np.zeros(self.size)
        voltage[keep] = spsolve(matrix[keep][:, keep].tocsc(), current[keep])
        power = float(current @ voltage)
        if not np.isfinite(power):
            raise ValueError("the net's network is not connected")
        return power

    def pair(self, enter, leave):
        """Shorted and even resistance between two weighted node groups."""
        current = np.zeros(self.size)
        for node, weight in enter.items():
            current[node] += weight
        for node, weight in leave.items():
            current[node] -= weight
        even = self.resistance(current)
        fold = np.arange(self.size)
        for group in (enter, leave):
            first = min(group)
            for node in group:
                fold[node] = first
        current = np.zeros(self.size)
        current[min(enter)] = 1.0
        current[min(leave)] = -1.0
        shorted = self.resistance(current, fold)
        return shorted, even


def weights(network, nodes):
    """Unit current shared over `nodes`, counted once per listing."""
    share = {}
    for name in nodes:
        k = network.index[name]
        share[k] = share.get(k, 0.0) + 1.0 / len(nodes)
    return share


def path_figures(path):
    """Shorted and even resistance of each net of the chain."""
    edges, resistors, fingers = read_network(path)
    figures = {}
    for position, net in enumerate(CHAIN):
        inside = [edge for edge in edges if net_of(edge[0]) == net]
        sides = []
        for step in (-1, 1):
            if 0 <= position + step < len(CHAIN):
                sides.append(toward(net, CHAIN[position + step], resistors, fingers))
            else:
                sides.append([net])
        if set(sides[0]) == set(sides[1]):
            figures[net] = (0.0, 0.0)
        else:
            network = Network(inside)
            figures[net] = network.pair(*(weights(network, side) for side in sides))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kit", help="the path's network at the kit's typical resistances")
    parser.add_argument("metal_free", help="the same with every metal layer and via at zero")
    args = parser.parse_args(argv)

    full = path_figures(args.kit)
    below = path_figures(args.metal_free)
    totals = np.zeros(6)
    print(f"{'net':6s} {'full_shorted':>13s} {'full_even':>10s} {'below_shorted':>14s} "
          f"{'below_even':>11s} {'metal_shorted':>14s} {'metal_even':>11s}")
    for net in CHAIN:
        row = np.array(full[net] + below[net] + (full[net][0] - below[net][0], full[net][1] - below[net][1]))
        totals += row
        print(f"{net:6s} " + " ".join(f"{value:{width}.5f}" for value, width in zip(row, (13, 10, 14, 11, 14, 11))))
    for name, value in zip(("full_shorted", "full_even", "below_met1_shorted", "below_met1_even",
                            "metal_shorted", "metal_even"), totals):
        print(f"path_{name}_ohm = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
