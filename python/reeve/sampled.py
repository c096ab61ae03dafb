"""Charge-conservation model of the eleven phases."""

import math

import numpy as np

from reeve.captable import STATES
from reeve.common import ORDER

INPUT = ORDER
OUTPUT = ORDER
PHASES = 2 * ORDER + 1


class _Network:
    def __init__(self, table):
        self.integrating = np.array([table.integrating(i + 1).value() for i in range(ORDER)])
        self.output = table.integrating(ORDER + 1).value()
        caps = table.coefficients()
        self.values = np.array([c.value() for c in caps])
        self.signs = np.array([c.sign for c in caps], dtype=float)
        self.sources = np.array([INPUT if c.source == "u" else STATES.index(c.source) for c in caps])
        self.targets = np.array([OUTPUT if c.target == "y" else STATES.index(c.target) for c in caps])
        self.dumped = [np.flatnonzero(self.targets == i) for i in range(ORDER + 1)]
        self.sampled = [np.flatnonzero(self.sources == j) for j in range(ORDER + 1)]


# All quantities are differential. A capacitor whose summing-side plate sits on sump holds
# Q = C (v_sum - v_far). An integrating capacitor runs from sump to outn, so its charge is
# C (v_sum + v_out), and a positive coefficient samples the crossed output, which makes
# every update non-inverting. The OTA obeys v_out = gain (v_sum - offset).
def _close(feedback_f, island_charge, node_f, gain, offset):
    """Output and summing-node voltage once the loop has settled."""
    inverse = 0.0 if math.isinf(gain) else 1.0 / gain
    total = feedback_f + node_f
    out = (island_charge - total * offset) / (feedback_f + total * inverse)
    return out, offset + out * inverse


def simulate(table, u, gain=math.inf, parasitic_f=0.0, offset=0.0):
    """Differential output y[k] in phase 11 for the differential input u[k] sampled in phase 6.

    Sample 0 starts as clear is released, with every capacitor empty. parasitic_f is the
    summing-node capacitance of each side to ground, offset the OTA input offset in volts.
    """
    return phase_outputs(table, u, gain, parasitic_f, offset)[:, PHASES - 1]


def phase_outputs(table, u, gain=math.inf, parasitic_f=0.0, offset=0.0):
    """Settled differential OTA output in each of the eleven phases, one row a sample."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a finite one-dimensional sequence")
    if gain <= 0 or parasitic_f < 0:
        raise ValueError("gain must be positive and the parasitic not negative")
    net = _Network(table)
    held = np.zeros(len(net.values))
    charge = np.zeros(ORDER)
    inverse = 0.0 if math.isinf(gain) else 1.0 / gain
    node = offset / (1.0 + inverse)
    outputs = np.empty((len(u), PHASES))

    for k, sample in enumerate(u):
        # phases 1 to 5: dump into C_i
        for i in range(ORDER):
            dumped = net.dumped[i]
            island = charge[i] + held[dumped].sum() + parasitic_f * node
            on_node = net.values[dumped].sum() + parasitic_f
            out, node = _close(net.integrating[i], island, on_node, gain, offset)
            charge[i] = net.integrating[i] * (node + out)
            held[dumped] = net.values[dumped] * node
            outputs[k, i] = out

        # phases 6 to 10: sample x_j, and u in phase 6
        for j in range(ORDER):
            island = charge[j] + parasitic_f * node
            out, node = _close(net.integrating[j], island, parasitic_f, gain, offset)
            charge[j] = net.integrating[j] * (node + out)
            outputs[k, ORDER + j] = out
            picked = net.sampled[j]
            held[picked] = net.values[picked] * net.signs[picked] * out
            if j == 0:
                picked = net.sampled[INPUT]
                held[picked] = net.values[picked] * net.signs[picked] * sample

        # phase 11: output into the cleared C6
        dumped = net.dumped[OUTPUT]
        island = held[dumped].sum() + parasitic_f * node
        on_node = net.values[dumped].sum() + parasitic_f
        out, node = _close(net.output, island, on_node, gain, offset)
        held[dumped] = net.values[dumped] * node
        outputs[k, PHASES - 1] = out
    return outputs


def state_space_output(table, u):
    """Reference output of the table's own state space, x(k+1) = x + A x + b u."""
    a, b, c, d = table.state_space()
    x = np.zeros(ORDER)
    y = np.empty(len(u))
    for k, sample in enumerate(np.asarray(u, dtype=float)):
        y[k] = c @ x + d * sample
        x = x + a @ x + b * sample
    return y
