import math
import re
from dataclasses import dataclass, replace

import numpy as np

SIGNAL = re.compile(r"^(u|v|x(\d+)(\+?))$")


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    """One capacitor into an integrator: C_branch/C_int times a weighted sum of the signals it samples.

    Signals are `u` (input), `v` (DAC level), `xN` (integrator N as it was at the decision) and `xN+`
    (integrator N already updated in this cycle, a non-delaying path).
    """
    target: str
    gain: float
    signals: tuple


@dataclass(frozen=True)
class Topology:
    name: str
    states: tuple          # integrator names, x1, x2, ...
    update_order: tuple    # the order in which the integrators settle within a cycle
    branches: tuple
    quantizer: tuple       # (signal, weight) summed at the quantizer: u and xN only
    levels: int            # quantizer levels, 2 for 1 bit
    sum_attenuation: float = 1.0   # passive summation in front of the quantizer

    def __post_init__(self):
        check_topology(self)

    @property
    def order(self):
        return len(self.states)

    def index(self, state):
        return self.states.index(state)

    def branches_into(self, state):
        return [branch for branch in self.branches if branch.target == state]

    def abcd(self):
        """Linear update x[n+1] = A x + Bu u + Bv v and quantizer input y = C x + Du u."""
        n = self.order
        old, new = np.zeros((n, n)), np.zeros((n, n))
        bu, bv = np.zeros(n), np.zeros(n)
        for branch in self.branches:
            i = self.index(branch.target)
            for signal, weight in branch.signals:
                term = branch.gain * weight
                if signal == "u":
                    bu[i] += term
                elif signal == "v":
                    bv[i] += term
                elif signal.endswith("+"):
                    new[i, self.index(signal[:-1])] += term
                else:
                    old[i, self.index(signal)] += term
        settle = np.linalg.inv(np.eye(n) - new)
        a = settle @ (np.eye(n) + old)
        c, du = np.zeros(n), 0.0
        for signal, weight in self.quantizer:
            if signal == "u":
                du += weight
            else:
                c[self.index(signal)] += weight
        return a, settle @ bu, settle @ bv, c, du


def check_topology(topology):
    if len(set(topology.states)) != len(topology.states):
        raise TopologyError(f"{topology.name}: states must be distinct names")
    for state in topology.states:
        match = SIGNAL.match(state)
        if not match or not match.group(2) or match.group(3):
            raise TopologyError(f"{topology.name}: state '{state}' is not named xN")
    if sorted(topology.update_order) != list(range(topology.order)):
        raise TopologyError(f"{topology.name}: update order {topology.update_order} is not a permutation")
    if not isinstance(topology.levels, int) or topology.levels < 2:
        raise TopologyError(f"{topology.name}: the quantizer needs at least 2 levels, not {topology.levels}")
    if not (math.isfinite(topology.sum_attenuation) and 0 < topology.sum_attenuation <= 1):
        raise TopologyError(f"{topology.name}: summation attenuation {topology.sum_attenuation} not in (0, 1]")
    settled = [topology.states[i] for i in topology.update_order]
    for branch in topology.branches:
        if branch.target not in topology.states:
            raise TopologyError(f"{topology.name}: branch into unknown integrator '{branch.target}'")
        if not (math.isfinite(branch.gain) and branch.gain > 0):
            raise TopologyError(f"{topology.name}: branch into {branch.target} has gain {branch.gain}")
        for signal, weight in branch.signals:
            _check_signal(topology, signal, weight)
            if signal.endswith("+") and settled.index(signal[:-1]) >= settled.index(branch.target):
                raise TopologyError(f"{topology.name}: {branch.target} reads {signal} before it settles")
    for state in topology.states:
        if not topology.branches_into(state):
            raise TopologyError(f"{topology.name}: integrator {state} has no input branch")
    for signal, weight in topology.quantizer:
        _check_signal(topology, signal, weight)
        if signal == "v" or signal.endswith("+"):
            raise TopologyError(f"{topology.name}: the quantizer cannot read {signal}")


def _check_signal(topology, signal, weight):
    match = SIGNAL.match(signal)
    if not match:
        raise TopologyError(f"{topology.name}: unknown signal '{signal}'")
    if match.group(2) and signal.rstrip("+") not in topology.states:
        raise TopologyError(f"{topology.name}: signal '{signal}' names no integrator")
    if not math.isfinite(weight):
        raise TopologyError(f"{topology.name}: signal '{signal}' has weight {weight}")


# TOPOLOGIES

def feedforward2(k1=0.25, k2=0.25):
    """The proving loop: two delaying integrators, input fed forward, passive sum, 1 bit, NTF (1 - z^-1)^2."""
    for name, value in (("k1", k1), ("k2", k2)):
        if not (math.isfinite(value) and value > 0):
            raise TopologyError(f"feedforward2: {name} must be positive and finite, not {value}")
    # the feedforward weights grow as the gains shrink, so the quantizer sees the same sign
    weights = (("u", 1.0), ("x1", 2.0 / k1), ("x2", 1.0 / (k1 * k2)))
    return Topology(
        name="feedforward2",
        states=("x1", "x2"),
        update_order=(0, 1),
        branches=(Branch("x1", k1, (("u", 1.0), ("v", -1.0))),
                  Branch("x2", k2, (("x1", 1.0),))),
        quantizer=weights,
        levels=2,
        sum_attenuation=1.0 / sum(weight for _, weight in weights),
    )


def feedforward3(a1=1.0, a2=0.7499, a3=1.0, a4=1.0, b1=1.0, b2=1.6374, b3=2.6062, levels=32):
    """Third-order loop with feedforward path of the feedforward paper (Section II, Figure 2).

    The figure is missing from our copy; the arrangement is the one whose NTF is the paper's
    equations 3 and 4 (doc/loop_algebra.md): x1 and x2 delaying, x3 non-delaying.
    """
    return Topology(
        name="feedforward3",
        states=("x1", "x2", "x3"),
        update_order=(0, 1, 2),
        branches=(Branch("x1", a1, (("u", 1.0), ("v", -1.0))),
                  Branch("x2", a3 * a4, (("x1", 1.0),)),
                  Branch("x3", a2, (("x2+", 1.0),))),
        quantizer=(("u", b1), ("x1", b3), ("x2", b2), ("x3", 1.0)),
        levels=levels,
    )


def quantizer_only(levels):
    """A plain oversampled quantizer: no integrator, no noise shaping."""
    return Topology(name="quantizer_only", states=(), update_order=(), branches=(),
                    quantizer=(("u", 1.0),), levels=levels)


def cascade(order, levels):
    """Delaying integrators in a chain with the DAC into each (the thesis, Section 3.1.1, Figure 3.2).

    The DAC weights make the NTF exactly (1 - z^-1)^order and the STF z^-order (equation 3.2).
    """
    if not isinstance(order, int) or order < 1:
        raise TopologyError(f"cascade: order must be a positive integer, not {order}")
    states = tuple(f"x{i + 1}" for i in range(order))
    # weight into integrator j reaches the quantizer through order - j integrators
    columns = []
    for j in range(order):
        depth = order - j
        term = np.polynomial.polynomial.polypow([1.0, -1.0], j) if j else np.array([1.0])
        columns.append(np.concatenate([np.zeros(depth), term, np.zeros(order + 1)])[:order + 1])
    target = -np.polynomial.polynomial.polypow([1.0, -1.0], order)
    target[0] += 1.0
    weights = np.linalg.solve(np.array(columns).T[1:], target[1:])
    branches = [Branch("x1", 1.0, (("u", 1.0), ("v", -float(weights[0]))))]
    for j in range(1, order):
        branches.append(Branch(states[j], 1.0, ((states[j - 1], 1.0),)))
        branches.append(Branch(states[j], float(weights[j]), (("v", -1.0),)))
    return Topology(name=f"cascade{order}", states=states, update_order=tuple(range(order)),
                    branches=tuple(branches), quantizer=((states[-1], 1.0),), levels=levels)


def traditional3(levels=32):
    """Traditional third-order loop of the feedforward paper (Figure 1): STF z^-3, NTF (1 - z^-1)^3."""
    return replace(cascade(3, levels), name="traditional3")


def interpolative3(k=(39 / 40, 39 / 40, 40 / 40), a=(-1.263, -3.085, -2.805), b0=-0.003, levels=16):
    """The thesis's interpolative third-order loop (Section 3.4, Appendix C).

    k are the integrator gains K0, K1, K2, a the feedback gains A0, A1, A2 from the DAC, b0 the
    resonator feedback from the third integrator to the second. The third settles before the second
    reads it, so the resonator zeros sit on the unit circle.
    """
    k0, k1, k2 = k
    a0, a1, a2 = a
    if not all(math.isfinite(value) for value in (*k, *a, b0)):
        raise TopologyError("interpolative3: every gain must be finite")
    return Topology(
        name="interpolative3",
        states=("x1", "x2", "x3"),
        update_order=(0, 2, 1),
        branches=(Branch("x1", k0, (("u", 1.0), ("v", a0))),
                  Branch("x2", k1, (("x1", 1.0), ("v", a1), ("x3+", b0))),
                  Branch("x3", k2, (("x2", 1.0), ("v", a2)))),
        quantizer=(("x3", 1.0),),
        levels=levels,
    )


def with_capacitor_ratio(topology, state, factor):
    """The topology with every branch into one integrator scaled, as a changed integrating capacitor does.

    The quantizer weights stay, because other capacitors set them.
    """
    if state not in topology.states:
        raise TopologyError(f"{topology.name}: no integrator '{state}'")
    if not (math.isfinite(factor) and factor > 0):
        raise TopologyError(f"{topology.name}: capacitor ratio factor must be positive and finite, not {factor}")
    branches = tuple(replace(branch, gain=branch.gain * factor) if branch.target == state else branch
                     for branch in topology.branches)
    return replace(topology, branches=branches)


TOPOLOGIES = {
    "feedforward2": feedforward2,
    "feedforward3": feedforward3,
    "traditional3": traditional3,
    "cascade": cascade,
    "quantizer_only": quantizer_only,
    "interpolative3": interpolative3,
}
