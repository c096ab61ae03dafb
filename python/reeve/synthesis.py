"""Filter synthesis: elliptic prototype, ladder, delta-domain state space, scaling and sizing."""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal

from reeve import captable, model
from reeve.common import (MIM_CA_HIGH, MIM_CA_LOW, MIM_DW_HIGH, MIM_DW_LOW, ORDER, SAMPLE_RATE,
                          UNIT_F, UNIT_SIDE_UM, delta_response, mim_capacitance)

# Specification of the prototype
EDGE_PASS = math.tan(0.2 * math.pi)
EDGE_STOP = math.tan(0.3 * math.pi)
LISTED_POLES = (-0.2294, complex(-0.1685, 0.4730), complex(-0.0553, 0.7216))
LISTED_ZEROS = (complex(0.0, 1.4372), complex(0.0, 2.2219))
ROOT_TOLERANCE = 1e-3
RIPPLE_RANGE_DB = (0.98, 1.02)
EDGE_RANGE = (0.998, 1.002)
ATTENUATION_MIN_DB = 66.0

# Operating point
STATE_PEAK = 1.5
TEMPERATURE_K = 273.15 + 85.0
BOLTZMANN = 1.380649e-23
KTC_BUDGET_VRMS = 260e-6

# Settling chain at ss_hot with cap high
SUMMING_PARASITIC_F = 0.33e-12
OUTPUT_PARASITIC_F = 0.4e-12
SETTLE_BUDGET_S = 145e-9
SWITCH_TIME_S = 10e-9
SLEW_STEP_V = 0.3
TIME_CONSTANTS = 5.5
# gm/ID of the input pair at ss_hot, 85 C, moderate inversion
INPUT_GM_OVER_ID = 10.0
# Each folding source carries 1.1 times the tail current, so the core draws 4.4 times
# the slew current of one side.
CORE_CURRENT_PER_SLEW = 4.4
SUPPLY_V = 1.8

# Coefficients below this are structural zeros, and a realization whose smallest
# coefficient capacitor is under MIN_COEFFICIENT_F is not used because its fraction
# could not hold 0.1%.
ZERO_COEFFICIENT = 1e-9
MIN_COEFFICIENT_F = 25e-15


# Elliptic prototype

@dataclass
class Prototype:
    zeros: np.ndarray
    poles: np.ndarray
    gain: float
    ripple_db: float
    edge_factor: float
    attenuation_db: float
    root_error: float

    def response(self, lam):
        lam = np.asarray(lam, dtype=complex)
        num = self.gain * np.prod([lam - z for z in self.zeros], axis=0)
        den = np.prod([lam - p for p in self.poles], axis=0)
        return num / den


def elliptic_roots(ripple_db, edge_factor, attenuation_db):
    zeros, poles, gain = signal.ellipap(ORDER, ripple_db, attenuation_db)
    edge = EDGE_PASS * edge_factor
    return zeros * edge, poles * edge, gain * edge ** (len(poles) - len(zeros))


def root_error(zeros, poles):
    upper_poles = poles[poles.imag >= -1e-12]
    upper_zeros = zeros[zeros.imag > 0]
    errors = [np.min(np.abs(upper_poles - p)) for p in LISTED_POLES]
    errors += [np.min(np.abs(upper_zeros - z)) for z in LISTED_ZEROS]
    return float(max(errors))


def fit_prototype():
    """Minimax fit of ripple, edge and attenuation to the listed roots."""
    def cost(params):
        ripple, edge, attenuation = params
        penalty = 0.0
        penalty += max(0.0, RIPPLE_RANGE_DB[0] - ripple) + max(0.0, ripple - RIPPLE_RANGE_DB[1])
        penalty += max(0.0, EDGE_RANGE[0] - edge) + max(0.0, edge - EDGE_RANGE[1])
        penalty += max(0.0, ATTENUATION_MIN_DB - attenuation)
        zeros, poles, _ = elliptic_roots(ripple, edge, attenuation)
        return root_error(zeros, poles) + 10.0 * penalty

    start = np.array([1.0, 1.0, 66.5])
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options=dict(xatol=1e-8, fatol=1e-10, maxiter=5000))
    ripple, edge, attenuation = result.x
    zeros, poles, gain = elliptic_roots(ripple, edge, attenuation)
    return Prototype(zeros, poles, float(np.real(gain)), float(ripple), float(edge),
                     float(attenuation), root_error(zeros, poles))


# Doubly terminated ladder

@dataclass
class Ladder:
    """Shunt C1, series tank L2 || C2, shunt C3, series tank L4 || C4, shunt C5, 1 ohm ends."""
    c1: float
    l2: float
    c2: float
    c3: float
    l4: float
    c4: float
    c5: float


def _divide_exact(numerator, divisor):
    quotient, remainder = np.polydiv(numerator, divisor)
    scale = max(np.max(np.abs(numerator.coeffs)), 1.0)
    if np.max(np.abs(remainder.coeffs)) > 1e-7 * scale:
        raise ArithmeticError("ladder extraction left a remainder")
    return quotient


def synthesize_ladder(prototype):
    """Zero-shifting extraction of the minimum-inductor ladder from the prototype."""
    den = np.poly1d(np.poly(prototype.poles).real)
    num = np.poly1d(prototype.gain * np.poly(prototype.zeros).real)
    mirror = lambda p: np.poly1d(p.coeffs * (-1.0) ** np.arange(p.order, -1, -1))

    # reflection polynomial from |F|^2 = |E|^2 - |P|^2, even in lambda
    even = den * mirror(den) - num * mirror(num)
    squared = even.coeffs[::2]
    # odd order puts one reflection zero at the origin and the rest in double pairs
    x_roots = np.roots(squared).real
    x_roots = np.sort(np.delete(x_roots, np.argmin(np.abs(x_roots))))
    pairs = x_roots.reshape(-1, 2).mean(axis=1)
    reflection = np.poly1d([1.0, 0.0])
    for x in pairs:
        reflection = reflection * np.poly1d([1.0, 0.0, -x])
    reflection = np.poly1d(reflection.coeffs * math.sqrt(-even.coeffs[0]))

    # input admittance with a pole at infinity, so the ladder starts with shunt C1
    admittance_num = den + reflection
    difference = den - reflection
    admittance_den = np.poly1d(np.trim_zeros(np.where(np.abs(difference.coeffs) < 1e-12,
                                                       0.0, difference.coeffs), "f"))
    notches = sorted(abs(z.imag) for z in prototype.zeros if z.imag > 0)

    values = []
    y_num, y_den = admittance_num, admittance_den
    for omega in notches:
        point = 1j * omega
        shunt = (y_num(point) / y_den(point) / point).real
        remainder = y_num - np.poly1d([shunt, 0.0]) * y_den
        resonance = np.poly1d([1.0, 0.0, omega ** 2])
        quotient = _divide_exact(remainder, resonance)
        residue = (y_den(point) / (point * quotient(point))).real
        tank_c = 1.0 / residue
        tank_l = 1.0 / (tank_c * omega ** 2)
        rest = _divide_exact(y_den - np.poly1d([residue, 0.0]) * quotient, resonance)
        values += [shunt, tank_l, tank_c]
        y_num, y_den = quotient, rest

    # last shunt capacitor in parallel with the load
    last = _divide_exact(y_num, y_den)
    if last.order != 1 or abs(last.coeffs[1] - 1.0) > 1e-6:
        raise ArithmeticError("ladder extraction did not end in a shunt capacitor and unit load")
    values.append(last.coeffs[0])
    return Ladder(*[float(v) for v in values])


def ladder_state_space(ladder):
    """Lambda-domain state space with x = (V1, I_L2, V3, I_L4, V5) and t = 2 V5."""
    e = ladder
    storage = np.array([
        [e.c1 + e.c2, 0.0, -e.c2, 0.0, 0.0],
        [0.0, e.l2, 0.0, 0.0, 0.0],
        [-e.c2, 0.0, e.c2 + e.c3 + e.c4, 0.0, -e.c4],
        [0.0, 0.0, 0.0, e.l4, 0.0],
        [0.0, 0.0, -e.c4, 0.0, e.c4 + e.c5],
    ])
    coupling = np.array([
        [-1.0, -1.0, 0.0, 0.0, 0.0],
        [1.0, 0.0, -1.0, 0.0, 0.0],
        [0.0, 1.0, 0.0, -1.0, 0.0],
        [0.0, 0.0, 1.0, 0.0, -1.0],
        [0.0, 0.0, 0.0, 1.0, -1.0],
    ])
    source = np.array([1.0, 0.0, 0.0, 0.0, 0.0])
    a = np.linalg.solve(storage, coupling)
    b = np.linalg.solve(storage, source)
    c = np.array([0.0, 0.0, 0.0, 0.0, 2.0])
    return a, b, c, 0.0


# Intermediate-function synthesis

@dataclass
class StateSpace:
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: float
    choice: tuple = ()

    def response(self, frequency_hz, sample_rate=SAMPLE_RATE):
        z = np.exp(2j * np.pi * np.atleast_1d(frequency_hz) / sample_rate)
        return delta_response(self.a, self.b, self.c, self.d, z)

    def state_response(self, frequency_hz, sample_rate=SAMPLE_RATE):
        z = np.exp(2j * np.pi * np.atleast_1d(frequency_hz) / sample_rate)
        n = len(self.b)
        return np.array([np.linalg.solve((zk - 1.0) * np.eye(n) - self.a, self.b) for zk in z])


def _lambda_to_delta(coefficients_high_first, order=ORDER):
    """Numerator or denominator in lambda mapped to delta, times (delta + 2)^order."""
    low_first = np.asarray(coefficients_high_first, dtype=float)[::-1]
    low_first = np.concatenate([low_first, np.zeros(order + 1 - len(low_first))])
    total = np.poly1d([0.0])
    for k, coefficient in enumerate(low_first):
        total = total + np.poly1d([float(coefficient)]) * np.poly1d([1.0, 0.0]) ** k * np.poly1d([1.0, 2.0]) ** (order - k)
    return np.concatenate([np.zeros(order + 1 - len(total.coeffs)), total.coeffs])


def intermediate_functions(a, b, c, d):
    """Numerators (high first, length N + 1) of states and output over a common monic D."""
    n = len(b)
    numerators, denominator = signal.ss2tf(a, b.reshape(-1, 1), np.vstack([np.eye(n), c]),
                                           np.concatenate([np.zeros(n), [d]]).reshape(-1, 1))
    return numerators, denominator


def if_synthesis(state_numerators, output_numerator, denominator):
    """A, b, c, d from proper intermediate functions N_i / D and t = T / D (delta domain)."""
    n = len(state_numerators)
    lead = denominator[0]
    den = np.asarray(denominator) / lead
    basis = np.array([np.asarray(f)[::-1][:n] for f in np.asarray(state_numerators) / lead])
    if np.linalg.cond(basis) > 1e10:
        raise ArithmeticError("intermediate functions are not independent")
    b = basis[:, n - 1].copy()
    shifted = np.zeros_like(basis)
    shifted[:, 1:] = basis[:, :-1]
    den_low = den[::-1][:n]
    a = (shifted - np.outer(b, den_low)) @ np.linalg.inv(basis)
    out = np.asarray(output_numerator) / lead
    d = out[0]
    rest = (out - d * den)[::-1][:n]
    c = np.linalg.solve(basis.T, rest)
    return a, b, c, float(d)


def delta_realizations(ladder):
    """Every realization from the choice, per state, of dropping its residue at infinity
    or one root at delta = -2."""
    a, b, c, d = ladder_state_space(ladder)
    numerators, denominator = intermediate_functions(a, b, c, d)
    den_delta = _lambda_to_delta(denominator)
    out_delta = _lambda_to_delta(numerators[-1])
    improper = [_lambda_to_delta(f) for f in numerators[:-1]]

    realizations = []
    for choice in itertools.product(("residue", "root"), repeat=ORDER):
        proper = []
        for f, rule in zip(improper, choice):
            if rule == "residue":
                g = f - f[0] / den_delta[0] * den_delta
                proper.append(np.concatenate([[0.0], g[1:]]))
            else:
                quotient = _divide_exact(np.poly1d(f), np.poly1d([1.0, 2.0])).coeffs
                proper.append(np.concatenate([np.zeros(ORDER + 1 - len(quotient)), quotient]))
        try:
            realization = StateSpace(*if_synthesis(proper, out_delta, den_delta), choice=choice)
        except ArithmeticError:
            continue
        realizations.append(realization)
    return realizations


# Scaling and signs

FREQUENCY_GRID = np.linspace(0.0, SAMPLE_RATE / 2, 4001)


def peak_gains(realization):
    """Largest gain from the input to each state, refined between grid points."""
    grid = np.abs(realization.state_response(FREQUENCY_GRID))
    step = FREQUENCY_GRID[1]
    peaks = []
    for i in range(ORDER):
        center = FREQUENCY_GRID[np.argmax(grid[:, i])]
        bounds = (max(0.0, center - step), min(SAMPLE_RATE / 2, center + step))
        found = optimize.minimize_scalar(lambda f: -abs(realization.state_response(f)[0, i]),
                                         bounds=bounds, method="bounded", options=dict(xatol=1e-3))
        peaks.append(max(grid[:, i].max(), -found.fun))
    return np.array(peaks)


def scale_states(realization, peak=STATE_PEAK):
    k = np.diag(peak / peak_gains(realization))
    k_inv = np.linalg.inv(k)
    clean = lambda x: np.where(np.abs(x) < ZERO_COEFFICIENT, 0.0, x)
    return StateSpace(clean(k @ realization.a @ k_inv), clean(k @ realization.b),
                      clean(realization.c @ k_inv), realization.d, realization.choice)


def offset_gain(realization):
    """DC gain from OTA input offset to the output in the eleven-phase schedule.

    A coefficient capacitor samples x_j - e with its summing-side plate at vcm and dumps
    onto a summing node held at e, so it moves its state by a_ij x_j - (a_ij + |a_ij|) e,
    and an input capacitor by b_i u - |b_i| e. The output is read as charge less e.
    """
    a, b, c, d = realization.a, realization.b, realization.c, realization.d
    state_drive = np.sum(a + np.abs(a), axis=1) + np.abs(b)
    output_drive = 1.0 + np.sum(c + np.abs(c)) + abs(d)
    states = np.linalg.solve(a, state_drive)
    return float(abs(output_drive - c @ states))


def flip_signs(realization, signs):
    s = np.diag(signs)
    return StateSpace(s @ realization.a @ s, s @ realization.b, realization.c @ s,
                      realization.d, realization.choice)


def choose_signs(realization):
    """Sign pattern with the least offset gain, and the range over all patterns."""
    results = []
    for signs in itertools.product((1.0, -1.0), repeat=ORDER):
        results.append((offset_gain(flip_signs(realization, signs)), signs))
    results.sort()
    gains = [g for g, _ in results]
    return flip_signs(realization, results[0][1]), results[0][1], (min(gains), max(gains))


# Noise and sizing

@dataclass
class Sizing:
    integrating_f: np.ndarray
    output_f: float
    noise_terms_v2: np.ndarray
    total_noise_vrms: float


def noise_gramian(realization):
    """Output energy of a unit impulse injected into each state."""
    step = np.eye(ORDER) + realization.a
    gram = np.zeros((ORDER, ORDER))
    vector = realization.c.copy()
    row = vector
    for _ in range(4000):
        gram += np.outer(row, row)
        row = row @ step
        if np.max(np.abs(row)) < 1e-14:
            break
    return np.diag(gram)


def noise_weights(realization, temperature_k=TEMPERATURE_K):
    """Output noise power is sum(weights / C) in V^2, both halves, two samplings a cycle."""
    kt = BOLTZMANN * temperature_k
    switched = np.sum(np.abs(realization.a), axis=1) + np.abs(realization.b)
    states = 4.0 * kt * switched * noise_gramian(realization)
    output = 4.0 * kt * (np.sum(np.abs(realization.c)) + abs(realization.d)) + 2.0 * kt
    return states, output


def noise_of(realization, integrating_f, output_f):
    states, output = noise_weights(realization)
    terms = np.concatenate([states / integrating_f, [output / output_f]])
    return terms, float(math.sqrt(np.sum(terms)))


def size_capacitors(realization, budget_vrms=KTC_BUDGET_VRMS):
    """Least MIM area for the kT/C budget, C6 then picked so that d C6 is nearly whole units."""
    states, output = noise_weights(realization)
    area = np.concatenate([1.0 + np.sum(np.abs(realization.a), axis=1) + np.abs(realization.b),
                           [1.0 + np.sum(np.abs(realization.c)) + abs(realization.d)]])
    weights = np.concatenate([states, [output]])
    budget = budget_vrms ** 2
    optimum = np.sqrt(weights / area) * np.sum(np.sqrt(weights * area)) / budget

    # C6 in whole units with d C6 close to whole units
    best = None
    low = int(math.ceil(optimum[-1] / UNIT_F))
    for units in range(low, int(low * 1.3) + 2):
        product = abs(realization.d) * units
        whole = max(1, round(product))
        miss = abs(product - whole) / product
        if best is None or miss < best[0] - 1e-9:
            best = (miss, units)
    output_f = best[1] * UNIT_F

    # integrating capacitors take the rest of the budget, in whole units
    rest = budget - weights[-1] / output_f
    states_area = area[:-1]
    c_states = np.sqrt(states / states_area) * np.sum(np.sqrt(states * states_area)) / rest
    integrating_f = np.ceil(c_states / UNIT_F) * UNIT_F
    terms, total = noise_of(realization, integrating_f, output_f)
    return Sizing(integrating_f, output_f, terms, total)


def coefficient_capacitors_f(realization, sizing):
    rows = sizing.integrating_f[:, None]
    values = np.concatenate([(np.abs(realization.a) * rows).ravel(),
                             np.abs(realization.b) * sizing.integrating_f,
                             np.abs(realization.c) * sizing.output_f,
                             [abs(realization.d) * sizing.output_f]])
    return values


def smallest_coefficient_f(realization, sizing):
    values = coefficient_capacitors_f(realization, sizing)
    return float(np.min(values[values > 0]))


def mim_total_f(realization, sizing):
    return float(np.sum(sizing.integrating_f) + sizing.output_f
                 + np.sum(coefficient_capacitors_f(realization, sizing)))


# Settling chain

@dataclass
class PhaseLoad:
    phase: int
    load_f: float
    feedback: float

    @property
    def effective_f(self):
        return self.load_f / self.feedback


def phase_loads(realization, integrating_f, output_f, parasitic_f=SUMMING_PARASITIC_F):
    """Output load per side and feedback factor of every phase, nominal capacitors."""
    a, b, c, d = realization.a, realization.b, realization.c, realization.d
    loads = []
    for i in range(ORDER):
        on_node = np.sum(np.abs(a[i])) * integrating_f[i] + abs(b[i]) * integrating_f[i] + parasitic_f
        feedback = integrating_f[i] / (integrating_f[i] + on_node)
        series = integrating_f[i] * on_node / (integrating_f[i] + on_node)
        loads.append(PhaseLoad(i + 1, OUTPUT_PARASITIC_F + series, feedback))
    for j in range(ORDER):
        sampled = np.sum(np.abs(a[:, j]) * integrating_f) + abs(c[j]) * output_f
        feedback = integrating_f[j] / (integrating_f[j] + parasitic_f)
        series = integrating_f[j] * parasitic_f / (integrating_f[j] + parasitic_f)
        loads.append(PhaseLoad(6 + j, OUTPUT_PARASITIC_F + sampled + series, feedback))
    on_node = (np.sum(np.abs(c)) + abs(d)) * output_f + parasitic_f
    feedback = output_f / (output_f + on_node)
    series = output_f * on_node / (output_f + on_node)
    loads.append(PhaseLoad(11, OUTPUT_PARASITIC_F + series, feedback))
    return loads


@dataclass
class Chain:
    heaviest: PhaseLoad
    cap_high: float
    slew_current_a: float
    gm_s: float
    slew_time_s: float
    linear_time_s: float
    core_current_a: float
    power_w: float


def settling_chain(loads):
    heaviest = max(loads, key=lambda p: p.effective_f)
    cap_high = mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM, MIM_CA_HIGH, MIM_DW_HIGH) / UNIT_F
    load = heaviest.load_f * cap_high
    window = SETTLE_BUDGET_S - SWITCH_TIME_S
    current = load * (SLEW_STEP_V + TIME_CONSTANTS / (heaviest.feedback * INPUT_GM_OVER_ID)) / window
    gm = INPUT_GM_OVER_ID * current
    slew = load * SLEW_STEP_V / current
    linear = TIME_CONSTANTS * load / (heaviest.feedback * gm)
    core = CORE_CURRENT_PER_SLEW * current
    return Chain(heaviest, cap_high, current, gm, slew, linear, core, core * SUPPLY_V)


# Levels and jumps at the OTA output

PHASES = model.PHASES
STEP_V = 0.4
STEP_SAMPLE = 2
SINE_PEAK_V = 0.4
SINE_GRID_HZ = np.arange(1, 401) * 250.0
OOK_STEP_V = 0.2
OOK_SAMPLES_PER_BIT = 10
OOK_SHORT = "1011"
OOK_LONG_BITS = 32
OOK_SEED = 11
# Samples after the last change of the input, and of the impulse response, long enough for
# the slowest pole (radius 0.93) to fall below 1e-15.
TAIL_SAMPLES = 600
IMPULSE_SAMPLES = 1500


@dataclass
class Excursion:
    """Largest differential OTA output and largest jump into each phase, for one stimulus.

    starts and ends hold the output before and after the largest jump into each phase.
    """
    name: str
    levels: np.ndarray
    jumps: np.ndarray
    starts: np.ndarray = None
    ends: np.ndarray = None

    def state_levels(self):
        return np.maximum(self.levels[:ORDER], self.levels[ORDER:2 * ORDER])

    @property
    def output_level(self):
        return float(self.levels[PHASES - 1])


def phase_jumps(outputs):
    """Change of the OTA output into each phase from the phase before it.

    The first phase of sample 0 starts from the clear configuration, where the output is zero.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[1] != PHASES or not np.all(np.isfinite(outputs)):
        raise ValueError(f"phase outputs must be finite rows of {PHASES} phases")
    flat = outputs.ravel()
    return np.diff(np.concatenate([[0.0], flat])).reshape(outputs.shape)


def step_input(samples=TAIL_SAMPLES):
    return np.where(np.arange(samples) > STEP_SAMPLE, STEP_V, 0.0)


def ook_long_pattern(bits=OOK_LONG_BITS, seed=OOK_SEED):
    return "".join(str(b) for b in np.random.default_rng(seed).integers(0, 2, bits))


def ook_input(pattern, tail=TAIL_SAMPLES):
    """Input samples of an OOK pattern, each bit held for its samples and the last bit held on."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise ValueError(f"OOK pattern {pattern!r} is not a string of 0 and 1")
    levels = np.array([OOK_STEP_V * int(bit) for bit in pattern])
    held = np.repeat(levels, OOK_SAMPLES_PER_BIT)
    return np.concatenate([[0.0] * STEP_SAMPLE, held, np.full(tail, levels[-1])])


def jump_ends(outputs):
    """Output before and after the largest jump into each phase, from the rows of phase outputs."""
    outputs = np.asarray(outputs, dtype=float)
    jumps = phase_jumps(outputs)
    rows = np.argmax(np.abs(jumps), axis=0)
    columns = np.arange(PHASES)
    ends = outputs[rows, columns]
    return ends - jumps[rows, columns], ends


def transient_excursion(table, name, u):
    outputs = model.phase_outputs(table, u)
    starts, ends = jump_ends(outputs)
    return Excursion(name, np.max(np.abs(outputs), axis=0), np.max(np.abs(phase_jumps(outputs)), axis=0),
                     starts, ends)


def sine_excursion(table, frequencies_hz=SINE_GRID_HZ, peak_v=SINE_PEAK_V):
    """Steady-state sines from the model's impulse response, over every input phase.

    Returns the excursion and the frequency at which each level and jump peaks.
    """
    impulse = np.zeros(IMPULSE_SAMPLES)
    impulse[0] = 1.0
    outputs = model.phase_outputs(table, impulse)
    jumps = phase_jumps(outputs)
    turns = np.exp(-2j * np.pi * np.outer(frequencies_hz, np.arange(IMPULSE_SAMPLES)) / SAMPLE_RATE)
    phasors = turns @ outputs
    jump_phasors = turns @ jumps
    levels = peak_v * np.abs(phasors)
    moves = peak_v * np.abs(jump_phasors)

    # the sine's phase that makes the largest jump into each phase rise, and the levels around it
    picks = moves.argmax(axis=0)
    columns = np.arange(PHASES)
    turn = np.exp(-1j * np.angle(jump_phasors[picks, columns]))
    ends = peak_v * np.real(phasors[picks, columns] * turn)
    starts = ends - moves[picks, columns]
    excursion = Excursion(f"sine {peak_v:g} V peak", levels.max(axis=0), moves.max(axis=0), starts, ends)
    return excursion, (frequencies_hz[levels.argmax(axis=0)], frequencies_hz[moves.argmax(axis=0)])


def excursions(table):
    """Step, passband sines and the two OOK patterns, in that order."""
    return [
        transient_excursion(table, f"step {STEP_V:g} V", step_input()),
        sine_excursion(table)[0],
        transient_excursion(table, f"OOK {OOK_SHORT}", ook_input(OOK_SHORT)),
        transient_excursion(table, f"OOK {OOK_LONG_BITS} bits", ook_input(ook_long_pattern())),
    ]


def worst_jumps(found):
    """Largest jump into each phase over all stimuli, and the stimulus that sets it."""
    jumps = np.array([e.jumps for e in found])
    picks = jumps.argmax(axis=0)
    return jumps.max(axis=0), [found[k].name for k in picks]


def worst_jump_levels(found):
    """Start and end of the largest jump into each phase over all stimuli, and the stimulus.

    The jump is the one that worst_jumps picks, and its start and end are the output's levels
    around it in that stimulus.
    """
    worst, names = worst_jumps(found)
    picks = np.array([e.jumps for e in found]).argmax(axis=0)
    starts, ends = np.empty(PHASES), np.empty(PHASES)
    for phase, pick in enumerate(picks):
        e = found[pick]
        if e.starts is None or e.ends is None:
            raise ValueError(f"{e.name} holds no levels around its jumps")
        starts[phase], ends[phase] = e.starts[phase], e.ends[phase]
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))):
        raise ValueError("the levels around the largest jumps are not finite")
    if not np.allclose(np.abs(ends - starts), worst, rtol=1e-9, atol=1e-12):
        raise ValueError("the levels around the largest jumps do not span the jumps")
    return starts, ends, names


def largest_level(found):
    """Largest differential OTA output over every phase and stimulus, the filter's range."""
    return float(max(np.max(e.levels) for e in found))


def largest_state(found):
    """Index from 1 of the state with the largest level over all stimuli, and that level."""
    levels = np.max([e.state_levels() for e in found], axis=0)
    return int(np.argmax(levels)) + 1, float(np.max(levels))


def levels_report(found, sine_peaks=None):
    width = max(len(e.name) for e in found)
    names = [f"x{i + 1}" for i in range(ORDER)] + ["y"]
    lines = ["", "Levels and jumps at the OTA output, ideal OTA"]
    lines.append(f"  sines on {SINE_GRID_HZ[0] / 1e3:g} to {SINE_GRID_HZ[-1] / 1e3:g} kHz"
                 f" in {(SINE_GRID_HZ[1] - SINE_GRID_HZ[0]) / 1e3:g} kHz steps, steady state over every input phase")
    lines.append(f"  OOK {OOK_STEP_V:g} V steps, {OOK_SAMPLES_PER_BIT} samples a bit,"
                 f" {OOK_LONG_BITS} bits {ook_long_pattern()} (seed {OOK_SEED})")
    lines.append("")
    lines.append("Largest OTA output, V differential")
    lines.append("  " + "stimulus".ljust(width) + "".join(f"{n:>7s}" for n in names))
    for e in found:
        values = list(e.state_levels()) + [e.output_level]
        lines.append("  " + e.name.ljust(width) + "".join(f"{v:7.3f}" for v in values))
    lines.append("")
    lines.append("Largest jump of the OTA output into each phase, V differential")
    lines.append("  " + "stimulus".ljust(width) + "".join(f"{'p' + str(p + 1):>7s}" for p in range(PHASES)))
    for e in found:
        lines.append("  " + e.name.ljust(width) + "".join(f"{v:7.3f}" for v in e.jumps))
    worst, _ = worst_jumps(found)
    lines.append("  " + "worst".ljust(width) + "".join(f"{v:7.3f}" for v in worst))
    if sine_peaks is not None:
        lines.append("  " + "sine at kHz".ljust(width) + "".join(f"{f / 1e3:7.2f}" for f in sine_peaks))
    lines.append("")
    lines.append("Largest jump into each phase from its start to its end level, V differential")
    lines.append("  phase" + "start".rjust(8) + "end".rjust(8) + "jump".rjust(8) + "  stimulus")
    starts, ends, stimuli = worst_jump_levels(found)
    for phase in range(PHASES):
        lines.append(f"  {'p' + str(phase + 1):5s}{starts[phase]:8.3f}{ends[phase]:8.3f}{worst[phase]:8.3f}"
                     f"  {stimuli[phase]}")
    return "\n".join(lines)


# Whole flow

@dataclass
class Design:
    prototype: Prototype
    ladder: Ladder
    realization: StateSpace
    signs: tuple
    offset_range: tuple
    sizing: Sizing
    loads: list
    chain: Chain
    candidates: list = field(default_factory=list)


def design():
    prototype = fit_prototype()
    if prototype.root_error > ROOT_TOLERANCE:
        raise ArithmeticError(f"prototype misses the listed roots by {prototype.root_error:.5f}")
    ladder = synthesize_ladder(prototype)
    candidates = []
    for raw in delta_realizations(ladder):
        scaled = scale_states(raw)
        sizing = size_capacitors(scaled)
        loads = phase_loads(scaled, sizing.integrating_f, sizing.output_f)
        heaviest = max(p.effective_f for p in loads if 6 <= p.phase <= 10)
        if smallest_coefficient_f(scaled, sizing) >= MIN_COEFFICIENT_F:
            candidates.append((heaviest, scaled))
    candidates.sort(key=lambda item: item[0])
    realization, signs, offset_range = choose_signs(candidates[0][1])
    sizing = size_capacitors(realization)
    loads = phase_loads(realization, sizing.integrating_f, sizing.output_f)
    chain = settling_chain(loads)
    return Design(prototype, ladder, realization, signs, offset_range, sizing, loads, chain,
                  [(h, r.choice) for h, r in candidates])


def attenuation_db(response):
    return -20.0 * np.log10(np.abs(response))


def report(result):
    p = result.prototype
    lines = ["Prototype (lambda domain, bilinear)"]
    lines.append(f"ripple_db = {p.ripple_db:.4f}")
    lines.append(f"edge_fraction_of_fs = {0.2 * p.edge_factor:.5f}")
    lines.append(f"min_attenuation_db = {p.attenuation_db:.3f}")
    lines.append(f"root_error = {p.root_error:.6f}")
    for pole in sorted(p.poles, key=lambda v: (v.real, v.imag)):
        lines.append(f"  pole {pole.real:+.5f} {pole.imag:+.5f}j")
    for zero in sorted(p.zeros, key=lambda v: v.imag):
        lines.append(f"  zero {zero.real:+.5f} {zero.imag:+.5f}j")

    e = result.ladder
    lines.append("")
    lines.append("Ladder (1 ohm ends, lambda domain)")
    lines.append(f"  C1 {e.c1:.5f}  L2 {e.l2:.5f} || C2 {e.c2:.5f}  C3 {e.c3:.5f}"
                 f"  L4 {e.l4:.5f} || C4 {e.c4:.5f}  C5 {e.c5:.5f}")

    r = result.realization
    lines.append("")
    lines.append("Delta-domain state space, states at peak gain " + f"{STATE_PEAK}")
    lines.append("  improper functions made proper by: " + ", ".join(r.choice))
    with np.printoptions(precision=5, suppress=True, linewidth=120):
        lines.append("  A =\n" + "\n".join("    " + str(row) for row in r.a))
        lines.append(f"  b = {r.b}")
        lines.append(f"  c = {r.c}")
    lines.append(f"  d = {r.d:.6f}")
    frequencies = np.array([20e3, 90e3, 100e3])
    gains = 20 * np.log10(np.abs(r.response(frequencies)))
    stop = np.linspace(150e3, 250e3, 2001)
    lines.append(f"  gain_20k_db = {gains[0]:.4f}")
    lines.append(f"  gain_90k_db = {gains[1]:.4f}")
    lines.append(f"  stopband_min_db = {np.min(attenuation_db(r.response(stop))):.3f}")

    lines.append("")
    lines.append("Offset")
    lines.append("  state signs: " + " ".join(f"{int(s):+d}" for s in result.signs))
    lines.append(f"  offset_gain = {offset_gain(r):.3f}")
    lines.append(f"  offset_gain_range = {result.offset_range[0]:.3f} to {result.offset_range[1]:.3f}")

    s = result.sizing
    lines.append("")
    lines.append(f"kT/C noise at {TEMPERATURE_K - 273.15:.0f} C, differential, 0 to {SAMPLE_RATE / 2e3:.0f} kHz")
    for i, term in enumerate(s.noise_terms_v2):
        name = f"C{i + 1}" if i < ORDER else "C6 (output)"
        lines.append(f"  {name:12s} {math.sqrt(term) * 1e6:7.1f} uVrms")
    lines.append(f"  ktc_noise_uvrms = {s.total_noise_vrms * 1e6:.1f}  (budget {KTC_BUDGET_VRMS * 1e6:.0f})")

    chain = result.chain
    lines.append("")
    lines.append("Budget chain")
    caps = " ".join(f"C{i + 1} {c * 1e12:.3f}" for i, c in enumerate(s.integrating_f))
    lines.append(f"  integrating pF: {caps} C6 {s.output_f * 1e12:.3f}")
    lines.append(f"  MIM total {mim_total_f(r, s) * 1e12:.2f} pF per side, nominal")
    for load in result.loads:
        lines.append(f"  phase {load.phase:2d}: load {load.load_f * 1e12:6.3f} pF per side,"
                     f" feedback {load.feedback:.3f}")
    h = chain.heaviest
    lines.append(f"  heaviest phase {h.phase}: load {h.load_f * 1e12:.3f} pF per side nominal,"
                 f" {h.load_f * chain.cap_high * 1e12:.3f} pF at cap high, feedback {h.feedback:.3f}")
    lines.append(f"  slew current per side {chain.slew_current_a * 1e6:.1f} uA,"
                 f" slewing {chain.slew_time_s * 1e9:.1f} ns")
    lines.append(f"  gm per input device {chain.gm_s * 1e3:.3f} mS,"
                 f" linear settling {chain.linear_time_s * 1e9:.1f} ns")
    lines.append(f"  OTA core current {chain.core_current_a * 1e6:.0f} uA,"
                 f" power {chain.power_w * 1e3:.3f} mW at {SUPPLY_V} V")
    return "\n".join(lines)


def table_report(result, table):
    r = result.realization
    check = np.array([20e3, 90e3])
    built = 20 * np.log10(np.abs(table.response(check)))
    ideal = 20 * np.log10(np.abs(r.response(check)))
    stop = np.linspace(150e3, 250e3, 2001)
    lines = ["", "Capacitor table as built"]
    lines.append(f"  capacitors {len(table.capacitors)} per side,"
                 f" units {sum(c.units for c in table.capacitors)},"
                 f" fractions {sum(1 for c in table.capacitors if c.fraction_w > 0)}")
    lines.append(f"  MIM total {sum(c.value() for c in table.capacitors) * 1e12:.2f} pF per side")
    lines.append(f"  table_dev_20k_db = {built[0] - ideal[0]:+.4f}")
    lines.append(f"  table_dev_90k_db = {built[1] - ideal[1]:+.4f}")
    lines.append(f"  table_stopband_min_db = {np.min(attenuation_db(table.response(stop))):.3f}")
    # fractions and units move differently at the cap corners because dw does not scale
    for corner, ca, dw in (("high", MIM_CA_HIGH, MIM_DW_HIGH), ("low", MIM_CA_LOW, MIM_DW_LOW)):
        worst = np.min(attenuation_db(table.response(stop, ca=ca, dw=dw)))
        lines.append(f"  stopband at cap {corner}: {worst:.3f} dB")
    return "\n".join(lines)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="REEVE filter synthesis")
    parser.add_argument("--table", help="write the capacitor table to this CSV file")
    parser.add_argument("--plot", help="write a PNG of the synthesized and built responses")
    args = parser.parse_args(argv)
    result = design()
    table = captable.build(result.realization, result.sizing)
    print(report(result))
    print(table_report(result, table))
    print(levels_report(excursions(table), sine_excursion(table)[1][1]))
    if args.table:
        captable.write(table, args.table)
        print(f"wrote {args.table}")
    if args.plot:
        plot_response(result, table, args.plot)
        print(f"wrote {args.plot}")
    return result


def plot_response(result, table, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = np.linspace(1e3, SAMPLE_RATE / 2, 2000)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency / 1e3, 20 * np.log10(np.abs(result.realization.response(frequency))),
              label="synthesized")
    axes.plot(frequency / 1e3, 20 * np.log10(np.abs(table.response(frequency))), "--",
              label="capacitor table")
    axes.axhline(-56.0, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
