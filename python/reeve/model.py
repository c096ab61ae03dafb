"""Sampled-data charge-conservation model of the eleven phases, with the block figures of one corner."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import constants

from reeve.captable import STATES
from reeve.common import MIM_CA_NOM, MIM_DW_NOM, ORDER, SAMPLE_RATE, UNIT_SIDE_UM, mim_capacitance

INPUT = ORDER
OUTPUT = ORDER
PHASES = 2 * ORDER + 1
UPDATE_PHASES = tuple(range(ORDER + 1, 2 * ORDER + 1))
SWITCH_CLASSES = ("feedback", "top", "short")

# Kit mismatch of one MIM instance (sw_mm_cmim), relative sigma MIM_MISMATCH / sqrt((w + dw)(l + dw)) in um
MIM_MISMATCH = 4.7e-3

# Samples of an impulse response, as in the synthesis, for the slowest pole (radius about 0.93)
# to fall below 1e-15; a response still above RESPONSE_TAIL at its end is refused.
IMPULSE_SAMPLES = 1500
RESPONSE_TAIL = 1e-12


@dataclass
class Parameters:
    """Block figures at one corner; the defaults are the ideal circuit.

    All voltages and charges are differential. The OTA transfer is measured, never extrapolated,
    and its offset is where it crosses zero. Phase numbers run from 1 to 11.
    """
    transfer_in_v: np.ndarray = None   # differential OTA input v(sump)-v(sumn), ascending, V
    transfer_out_v: np.ndarray = None  # differential output v(outp)-v(outn) at each input, non-decreasing, V (None: infinite gain, no offset)
    settle_residual: dict = field(default_factory=dict)  # update phase (6..10) -> signed fraction of that phase's jump still left at the phase end
    switch_charge_c: dict = field(default_factory=dict)  # switch class -> differential charge (p side less n side) that one switch unit leaves on the plate it isolates, C
    switch_charge_per_v: dict = field(default_factory=dict)  # "top" -> its change per volt of the far plates' differential sample (p less n), C per unit
    summing_f: float = 0.0             # parasitic capacitance of each summing node to ground, F
    noise_input_v2: dict = field(default_factory=dict)   # phase 1..11 -> input-referred OTA noise variance frozen at the phase end, V^2 differential
    temperature_c: float = 27.0
    ca: float = MIM_CA_NOM             # the kit's MIM corner, as in captable.Capacitor.value
    dw: float = MIM_DW_NOM
    cap_errors: dict = field(default_factory=dict)       # capacitor name -> relative error of its value (a mismatch draw)
    slicer_offset_v: float = 0.0       # slicer input offset against its 0.1 V threshold


@dataclass
class Switches:
    """Widths in units of the switches whose charge the model places.

    feedback holds the summing-side feedback switch of C1 to C6, top the top-plate switch to vcm
    of each shared top plate by (dump phase, sampling phase), short the switch of C6's top plate.
    """
    feedback: tuple
    top: dict
    short: int = 1


def _finite(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)


def check(table, parameters):
    """Raise ValueError for anything in parameters that the model cannot use."""
    p = parameters
    if (p.transfer_in_v is None) != (p.transfer_out_v is None):
        raise ValueError("the OTA transfer needs both its inputs and its outputs")
    if p.transfer_in_v is not None:
        inputs = np.asarray(p.transfer_in_v, dtype=float)
        outputs = np.asarray(p.transfer_out_v, dtype=float)
        if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
            raise ValueError("the OTA transfer needs two sequences of one length, at least two points")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
            raise ValueError("the OTA transfer holds a value that is not finite")
        if np.any(np.diff(inputs) <= 0):
            raise ValueError("the OTA transfer inputs must ascend")
        if np.any(np.diff(outputs) < 0):
            raise ValueError("the OTA transfer outputs must not decrease")
    for phase, residual in p.settle_residual.items():
        if phase not in UPDATE_PHASES or not _finite(residual) or abs(residual) >= 1:
            raise ValueError(f"settling residual {residual!r} of phase {phase!r} is not a fraction of an update phase")
    for name, charge in p.switch_charge_c.items():
        if name not in SWITCH_CLASSES or not _finite(charge):
            raise ValueError(f"switch charge {charge!r} of class {name!r} is not one of {SWITCH_CLASSES}")
    for name, slope in p.switch_charge_per_v.items():
        if name != "top" or not _finite(slope):
            raise ValueError(f"signal-dependent switch charge {slope!r} of class {name!r} is not the top class's")
    if not _finite(p.summing_f) or p.summing_f < 0:
        raise ValueError(f"summing-node parasitic {p.summing_f!r} must be finite and not negative")
    for phase, variance in p.noise_input_v2.items():
        if phase not in range(1, PHASES + 1) or not _finite(variance) or variance < 0:
            raise ValueError(f"OTA noise {variance!r} of phase {phase!r} is not a variance of a phase")
    if not _finite(p.temperature_c) or p.temperature_c <= -273.15:
        raise ValueError(f"temperature {p.temperature_c!r} C is not a temperature")
    if not (_finite(p.ca) and p.ca > 0 and _finite(p.dw)):
        raise ValueError(f"MIM corner ca {p.ca!r}, dw {p.dw!r} is not usable")
    for name, error in p.cap_errors.items():
        if name not in table.by_name or not _finite(error) or error <= -1:
            raise ValueError(f"capacitor error {error!r} of {name!r} does not fit the table")
    for cap in table.capacitors:
        if not cap.value(p.ca, p.dw) > 0:
            raise ValueError(f"{cap.name} has no capacitance at ca {p.ca}, dw {p.dw}")
    if not _finite(p.slicer_offset_v):
        raise ValueError(f"slicer offset {p.slicer_offset_v!r} is not finite")


# Phases of the capacitors

def dump_phase(target):
    """Phase that dumps into a target given as a state index, OUTPUT for y."""
    return PHASES if target == OUTPUT else target + 1


def sample_phase(source):
    """Phase that samples a source given as a state index, INPUT for u."""
    return ORDER + 1 if source == INPUT else ORDER + 1 + source


def update_load_f(table, phase):
    """Nominal capacitance that samples the OTA output in update phase 6 to 10, as otabench takes it."""
    state = STATES[phase - ORDER - 1]
    return sum(cap.value() for cap in table.coefficients() if cap.source == state)


def phase_residuals(table, settle_residual):
    """Settling residual of each phase, indexed from phase 1.

    An update phase takes the residual interpolated linearly over its update load between the
    update phases given, and the nearest given value beyond them. The dump phases 1 to 5 and
    phase 11 take the given residual of the largest magnitude, with its sign, since the
    settling bench runs only update phases and the worst of them stands in for the dumps.
    """
    residuals = np.zeros(PHASES)
    if not settle_residual:
        return residuals
    phases = sorted(settle_residual, key=lambda phase: update_load_f(table, phase))
    loads = np.array([update_load_f(table, phase) for phase in phases])
    values = np.array([float(settle_residual[phase]) for phase in phases])
    if np.any(np.diff(loads) <= 0):
        raise ValueError("two update phases given for settling share one load")
    for phase in UPDATE_PHASES:
        residuals[phase - 1] = np.interp(update_load_f(table, phase), loads, values)
    worst = values[np.argmax(np.abs(values))]
    for phase in list(range(1, ORDER + 1)) + [PHASES]:
        residuals[phase - 1] = worst
    return residuals


class _Network:
    def __init__(self, table, parameters):
        def value(cap):
            return cap.value(parameters.ca, parameters.dw) * (1.0 + parameters.cap_errors.get(cap.name, 0.0))

        self.integrating = np.array([value(table.integrating(i + 1)) for i in range(ORDER)])
        self.output = value(table.integrating(ORDER + 1))
        caps = table.coefficients()
        self.names = [c.name for c in caps]
        self.values = np.array([value(c) for c in caps])
        self.signs = np.array([c.sign for c in caps], dtype=float)
        self.sources = np.array([INPUT if c.source == "u" else STATES.index(c.source) for c in caps])
        self.targets = np.array([OUTPUT if c.target == "y" else STATES.index(c.target) for c in caps])
        self.dumped = [np.flatnonzero(self.targets == i) for i in range(ORDER + 1)]
        self.sampled = [np.flatnonzero(self.sources == j) for j in range(ORDER + 1)]

        # shared top plates, one for each dump phase and sampling phase
        keys = [(dump_phase(t), sample_phase(s)) for t, s in zip(self.targets, self.sources)]
        self.plates = sorted(set(keys))
        plate_of = np.array([self.plates.index(key) for key in keys])
        self.plate_members = [np.flatnonzero(plate_of == n) for n in range(len(self.plates))]
        self.dump_plates = [np.array([n for n, (dump, _) in enumerate(self.plates) if dump == dump_phase(i)],
                                     dtype=int) for i in range(ORDER + 1)]
        self.sample_plates = [np.array([n for n, (_, sample) in enumerate(self.plates) if sample == ORDER + 1 + j],
                                       dtype=int) for j in range(ORDER)]


# All quantities are differential. A capacitor whose summing-side plate sits on sump holds
# Q = C (v_sum - v_far). An integrating capacitor runs from sump to outn, so its charge is
# C (v_sum + v_out), and a positive coefficient samples the crossed output, which makes
# every update non-inverting. In each phase the island charge Q fixes the summing node v and
# the output through C_f (v + v_out) + C_node v = Q and the OTA's v_out = f(v).
def _close(feedback_f, island_charge, node_f, gain, offset):
    """Output and summing-node voltage of an OTA v_out = gain (v - offset) once the loop has settled."""
    inverse = 0.0 if math.isinf(gain) else 1.0 / gain
    total = feedback_f + node_f
    out = (island_charge - total * offset) / (feedback_f + total * inverse)
    return out, offset + out * inverse


class _Linear:
    """OTA of constant gain and offset; infinite gain by default."""

    def __init__(self, gain=math.inf, offset=0.0):
        self.gain = gain
        self.offset = offset

    def close(self, feedback_f, island_charge, node_f, extra_offset):
        return _close(feedback_f, island_charge, node_f, self.gain, self.offset + extra_offset)

    def clear(self):
        """Output and summing node in clear, where the OTA sits in unity feedback, v = -v_out."""
        inverse = 0.0 if math.isinf(self.gain) else 1.0 / self.gain
        node = self.offset / (1.0 + inverse)
        return -node, node

    def small_signal(self):
        return _Linear(self.gain)


class _Measured:
    """OTA of a measured transfer v_out = f(v), linear between its points."""

    def __init__(self, inputs, outputs):
        self.inputs = np.asarray(inputs, dtype=float)
        self.outputs = np.asarray(outputs, dtype=float)
        self.charges = {}

    def close(self, feedback_f, island_charge, node_f, extra_offset):
        # C_f (v + f(v - e)) + C_node v = Q is piecewise linear and rising in w = v - e
        total = feedback_f + node_f
        key = (feedback_f, node_f)
        if key not in self.charges:
            self.charges[key] = total * self.inputs + feedback_f * self.outputs
        charges = self.charges[key]
        target = island_charge - total * extra_offset
        if not charges[0] <= target <= charges[-1]:
            needed = "below" if target < charges[0] else "above"
            raise ValueError(f"the island needs an OTA input {needed} the measured transfer"
                             f" ({self.inputs[0]:.4g} to {self.inputs[-1]:.4g} V)")
        inner = np.interp(target, charges, self.inputs)
        return float(np.interp(inner, self.inputs, self.outputs)), float(inner + extra_offset)

    def clear(self):
        return self.close(1.0, 0.0, 0.0, 0.0)

    def crossing(self):
        """Input where the transfer crosses zero, the offset, and the transfer's slope there."""
        rising = np.flatnonzero(self.outputs > 0)
        if self.outputs[0] > 0 or rising.size == 0:
            raise ValueError("the measured transfer does not cross zero")
        high = rising[0]
        low = high - 1
        run = self.inputs[high] - self.inputs[low]
        rise = self.outputs[high] - self.outputs[low]
        offset = self.inputs[low] - self.outputs[low] * run / rise
        slope = rise / run
        if self.outputs[low] == 0 and low > 0:
            slope = 0.5 * (slope + (self.outputs[low] - self.outputs[low - 1]) / (self.inputs[low] - self.inputs[low - 1]))
        return offset, slope

    def small_signal(self):
        return _Linear(self.crossing()[1])


def _amplifier(parameters):
    if parameters.transfer_out_v is None:
        return _Linear()
    return _Measured(parameters.transfer_in_v, parameters.transfer_out_v)


class _State:
    """What one sample hands to the next: integrating charges, sampled charges, the charge the
    top-plate switches left on each shared plate, summing node and OTA output."""

    def __init__(self, net, out, node):
        self.charge = np.zeros(ORDER)
        self.held = np.zeros(len(net.values))
        self.plates = np.zeros(len(net.plates))
        self.node = node
        self.out = out

    def vector(self):
        return np.concatenate([self.charge, self.held, self.plates, [self.node, self.out]])

    @classmethod
    def from_vector(cls, net, vector):
        state = cls(net, vector[-1], vector[-2])
        state.charge[:] = vector[:ORDER]
        state.held[:] = vector[ORDER:ORDER + len(net.values)]
        state.plates[:] = vector[ORDER + len(net.values):-2]
        return state


class _Disturbance:
    """Small-signal inputs of one sample: charge into the island of each phase, input offset of
    the OTA in each phase, charge onto each shared plate as it is sampled, charge on C6 as its
    clear ends."""

    def __init__(self, plates):
        self.island = np.zeros(PHASES)
        self.offset = np.zeros(PHASES)
        self.plate = np.zeros(plates)
        self.clear = 0.0


class _Filter:
    def __init__(self, table, parameters, switches=None, amplifier=None):
        check(table, parameters)
        self.net = _Network(table, parameters)
        self.amplifier = _amplifier(parameters) if amplifier is None else amplifier
        self.summing_f = float(parameters.summing_f)
        self.residual = phase_residuals(table, parameters.settle_residual)
        self.quiet = _Disturbance(len(self.net.plates))

        # charge each switch leaves as it opens, differential
        charge = {name: float(parameters.switch_charge_c.get(name, 0.0)) for name in SWITCH_CLASSES}
        self.feedback_q = np.zeros(ORDER)
        self.plate_q = np.zeros(len(self.net.plates))
        self.clear_q = 0.0
        self.plate_k = np.zeros(len(self.net.plates))
        slope = float(parameters.switch_charge_per_v.get("top", 0.0))
        if switches is None:
            if any(charge.values()) or slope:
                raise ValueError("switch charge needs the switch widths of the netlist")
            return
        if len(switches.feedback) != ORDER + 1 or set(switches.top) != set(self.net.plates):
            raise ValueError("switch widths do not match the table's capacitors and plates")
        self.feedback_q = charge["feedback"] * np.array(switches.feedback[:ORDER], dtype=float)
        self.plate_q = charge["top"] * np.array([switches.top[key] for key in self.net.plates], dtype=float)
        self.plate_k = slope * np.array([switches.top[key] for key in self.net.plates], dtype=float)
        self.clear_q = charge["short"] * switches.short

    def start(self):
        """State as clear is released, every capacitor empty."""
        return _State(self.net, *self.amplifier.clear())

    def settle(self, phase, feedback_f, island, node_f, state, extra_offset):
        """Phase end: the settled output less the residual part of its jump, the summing node
        from charge conservation."""
        out, node = self.amplifier.close(feedback_f, island, node_f, extra_offset)
        residual = self.residual[phase]
        if residual:
            out = out + residual * (state.out - out)
            node = (island - feedback_f * out) / (feedback_f + node_f)
        state.out, state.node = out, node
        return out

    def sample(self, state, u, rows, disturbance=None):
        """Run the eleven phases of one sample on state, writing the phase outputs into rows."""
        net = self.net
        d = self.quiet if disturbance is None else disturbance

        # phases 1 to 5: dump into C_i, whose feedback switch leaves its charge as it opens
        for i in range(ORDER):
            dumped = net.dumped[i]
            island = (state.charge[i] + state.held[dumped].sum() + self.summing_f * state.node
                      + state.plates[net.dump_plates[i]].sum() + d.island[i])
            on_node = net.values[dumped].sum() + self.summing_f
            out = self.settle(i, net.integrating[i], island, on_node, state, d.offset[i])
            state.charge[i] = net.integrating[i] * (state.node + out) + self.feedback_q[i]
            state.held[dumped] = net.values[dumped] * state.node
            rows[i] = out

        # phases 6 to 10: sample x_j, and u in phase 6, the top-plate switches leaving their charge
        for j in range(ORDER):
            phase = ORDER + j
            island = state.charge[j] + self.summing_f * state.node + d.island[phase]
            out = self.settle(phase, net.integrating[j], island, self.summing_f, state, d.offset[phase])
            state.charge[j] = net.integrating[j] * (state.node + out) + self.feedback_q[j]
            rows[phase] = out
            picked = net.sampled[j]
            state.held[picked] = net.values[picked] * net.signs[picked] * out
            if j == 0:
                picked = net.sampled[INPUT]
                state.held[picked] = net.values[picked] * net.signs[picked] * u
            # a top plate's charge follows its far plates' sample, -held / C on the model's signs
            plates = net.sample_plates[j]
            far_v = np.array([-state.held[net.plate_members[n]].sum() / net.values[net.plate_members[n]].sum()
                              for n in plates])
            state.plates[plates] = self.plate_q[plates] + self.plate_k[plates] * far_v + d.plate[plates]

        # phase 11: output into C6, which holds what its short left as the clear ended
        # C6's own feedback switch charge goes in the clear of phases 1 to 5 and never reaches y.
        phase = PHASES - 1
        dumped = net.dumped[OUTPUT]
        island = (state.held[dumped].sum() + self.summing_f * state.node
                  + state.plates[net.dump_plates[OUTPUT]].sum() + self.clear_q + d.clear + d.island[phase])
        on_node = net.values[dumped].sum() + self.summing_f
        out = self.settle(phase, net.output, island, on_node, state, d.offset[phase])
        state.held[dumped] = net.values[dumped] * state.node
        rows[phase] = out


def _resolve(parameters, gain, parasitic_f, offset):
    """Parameters and OTA from the arguments, taking the older constant gain, parasitic and offset."""
    parameters = Parameters() if parameters is None else parameters
    if not gain > 0 or not parasitic_f >= 0:
        raise ValueError("gain must be positive and the parasitic not negative")
    if parasitic_f:
        if parameters.summing_f:
            raise ValueError("the summing-node parasitic is given twice")
        parameters = replace(parameters, summing_f=parasitic_f)
    if math.isinf(gain) and offset == 0.0:
        return parameters, None
    if parameters.transfer_out_v is not None:
        raise ValueError("a measured transfer excludes a constant gain or offset")
    return parameters, _Linear(gain, offset)


def simulate(table, u, parameters=None, switches=None, *, gain=math.inf, parasitic_f=0.0, offset=0.0):
    """Differential output y[k] in phase 11 for the differential input u[k] sampled in phase 6.

    Sample 0 starts as clear is released, with every capacitor empty. switches carries the
    netlist's switch widths and is needed only with switch charge. gain, parasitic_f and offset
    are the older form of a constant OTA gain v_out = gain (v_sum - offset) and of summing_f.
    """
    return phase_outputs(table, u, parameters, switches, gain=gain, parasitic_f=parasitic_f,
                         offset=offset)[:, PHASES - 1]


def phase_outputs(table, u, parameters=None, switches=None, *, gain=math.inf, parasitic_f=0.0, offset=0.0):
    """Differential OTA output at the end of each of the eleven phases, one row a sample."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a finite one-dimensional sequence")
    parameters, amplifier = _resolve(parameters, gain, parasitic_f, offset)
    circuit = _Filter(table, parameters, switches, amplifier)
    state = circuit.start()
    outputs = np.empty((len(u), PHASES))
    for k, sample in enumerate(u):
        circuit.sample(state, sample, outputs[k])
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


# Small-signal model

@dataclass
class LinearMap:
    """One sample of the small-signal model, s[k+1] = a s[k] + b w[k], with the eleven phase
    outputs o[k] = c s[k] + d w[k]; w[k] holds the inputs that inputs names.

    The inputs are ("u",), ("island", p) for charge into the island of phase p, ("offset", p)
    for an OTA input offset in phase p, ("plate", dump, sample) for charge onto a shared plate
    as its sampling ends and ("clear",) for charge on C6 as its clear ends.
    """
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    inputs: list

    def response(self, frequency_hz, source=("u",), sample_rate=SAMPLE_RATE):
        """Complex response of the eleven phase outputs to one input, a row for each frequency."""
        column = self.inputs.index(source)
        size = len(self.a)
        rows = []
        for z in np.exp(2j * np.pi * np.atleast_1d(frequency_hz) / sample_rate):
            rows.append(self.c @ np.linalg.solve(z * np.eye(size) - self.a, self.b[:, column]) + self.d[:, column])
        return np.array(rows)

    def impulse(self, samples=IMPULSE_SAMPLES, phase=PHASES):
        """Response of the output of one phase (y by default) to a unit of each input, a column an input."""
        row = self.c[phase - 1]
        response = np.empty((samples, len(self.inputs)))
        response[0] = self.d[phase - 1]
        moved = self.b
        for k in range(1, samples):
            response[k] = row @ moved
            moved = self.a @ moved
        return response

    def poles(self):
        """Eigenvalues of the one-sample map that are not zero, largest radius first."""
        values = np.linalg.eigvals(self.a)
        values = values[np.abs(values) > 1e-9]
        return values[np.argsort(-np.abs(values))]


def linear_map(table, parameters=None, disturbances=True, switches=None):
    """Small-signal model around zero from unit states: the transfer's slope where it crosses
    zero, the parasitic, settling, the corner's capacitors and the top plates' signal-dependent
    charge, without the constant switch charge. switches is needed only for that charge."""
    parameters = Parameters() if parameters is None else parameters
    check(table, parameters)
    quiet = replace(parameters, switch_charge_c={})
    circuit = _Filter(table, quiet, switches, amplifier=_amplifier(parameters).small_signal())
    net = circuit.net
    size = len(circuit.start().vector())

    inputs = [("u",)]
    if disturbances:
        inputs += [("island", p) for p in range(1, PHASES + 1)]
        inputs += [("offset", p) for p in range(1, PHASES + 1)]
        inputs += [("plate",) + plate for plate in net.plates]
        inputs += [("clear",)]

    a = np.empty((size, size))
    c = np.empty((PHASES, size))
    for k in range(size):
        state = _State.from_vector(net, np.eye(size)[k])
        circuit.sample(state, 0.0, c[:, k])
        a[:, k] = state.vector()

    b = np.empty((size, len(inputs)))
    d = np.empty((PHASES, len(inputs)))
    for k, source in enumerate(inputs):
        state = _State.from_vector(net, np.zeros(size))
        kick = _Disturbance(len(net.plates))
        u = 0.0
        if source[0] == "u":
            u = 1.0
        elif source[0] == "island":
            kick.island[source[1] - 1] = 1.0
        elif source[0] == "offset":
            kick.offset[source[1] - 1] = 1.0
        elif source[0] == "plate":
            kick.plate[net.plates.index(source[1:])] = 1.0
        else:
            kick.clear = 1.0
        circuit.sample(state, u, d[:, k], kick)
        b[:, k] = state.vector()
    return LinearMap(a, b, c, d, inputs)


# Capacitor mismatch

def draw_cap_errors(table, rng, ca=MIM_CA_NOM, dw=MIM_DW_NOM, sigma_scale=1.0):
    """Relative error of every capacitor for one mismatch draw.

    Each 5 um unit and each fraction is an instance of its own with the kit's sigma, so a
    capacitor's error is the capacitance-weighted sum of its instances' errors.
    """
    unit_f = mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM, ca, dw)
    unit_sigma = sigma_scale * MIM_MISMATCH / math.sqrt((UNIT_SIDE_UM + dw) * (UNIT_SIDE_UM + dw))
    errors = {}
    for cap in table.capacitors:
        moved = unit_f * rng.normal(0.0, unit_sigma, cap.units).sum()
        if cap.fraction_w > 0:
            sigma = sigma_scale * MIM_MISMATCH / math.sqrt((cap.fraction_w + dw) * (cap.fraction_l + dw))
            moved += mim_capacitance(cap.fraction_w, cap.fraction_l, ca, dw) * rng.normal(0.0, sigma)
        errors[cap.name] = moved / cap.value(ca, dw)
    return errors


# Noise

def noise_terms(table, parameters=None, switches=None):
    """Variance of the output samples y[k] from each noise source, V^2 differential.

    kT/C of every switched capacitor enters twice a sample, as a charge of variance kT C on each
    half: ("sampling", dump, sample) onto its shared plate as the sampling phase ends, ("dump", p)
    into the island of its dump phase p as that phase ends, and ("clear",) on C6 as its clear
    ends. ("ota", p) is the OTA's input-referred noise, a random offset in phase p. Each variance
    comes from the small-signal impulse response of its source, over the whole band to 250 kHz.
    """
    parameters = Parameters() if parameters is None else parameters
    linear = linear_map(table, parameters, switches=switches)
    net = _Network(table, parameters)
    kt = constants.Boltzmann * (parameters.temperature_c + 273.15)

    sources = {}
    for n, plate in enumerate(net.plates):
        sources[("sampling",) + plate] = (("plate",) + plate, 2 * kt * net.values[net.plate_members[n]].sum())
    for i in range(ORDER + 1):
        phase = dump_phase(i)
        sources[("dump", phase)] = (("island", phase), 2 * kt * net.values[net.dumped[i]].sum())
    sources[("clear",)] = (("clear",), 2 * kt * net.output)
    for phase, variance in sorted(parameters.noise_input_v2.items()):
        sources[("ota", phase)] = (("offset", phase), float(variance))

    response = linear.impulse()
    if np.max(np.abs(response[-1])) > RESPONSE_TAIL * max(np.max(np.abs(response)), 1e-300):
        raise ValueError(f"the impulse response has not died out in {IMPULSE_SAMPLES} samples")
    energy = np.sum(response ** 2, axis=0)
    return {name: variance * energy[linear.inputs.index(source)] for name, (source, variance) in sources.items()}


def output_noise_v2(table, parameters=None, switches=None):
    """Variance of the output samples y[k], kT/C and OTA noise together, V^2 differential."""
    return float(sum(noise_terms(table, parameters, switches).values()))
