
import numpy as np
import pytest

from reeve import synthesis
from reeve.synthesis import StateSpace


@pytest.fixture(scope="module")
def result():
    return synthesis.design()


def test_prototype_roots_within_tolerance(result):
    p = result.prototype
    for listed in synthesis.LISTED_POLES:
        assert np.min(np.abs(p.poles - listed)) <= 1e-3
    for listed in synthesis.LISTED_ZEROS:
        assert np.min(np.abs(p.zeros - listed)) <= 1e-3
    assert p.root_error <= 1e-3


def test_prototype_parameters_in_range(result):
    p = result.prototype
    assert 0.98 <= p.ripple_db <= 1.02
    assert abs(p.edge_factor - 1.0) <= 0.002
    assert p.attenuation_db >= 66.0
    lam = 1j * np.linspace(synthesis.EDGE_STOP, 50, 2000)
    assert np.min(-20 * np.log10(np.abs(p.response(lam)))) >= 66.0
    assert abs(p.response(0.0)[()] - 1.0) < 1e-9


def test_exact_elliptic_misses_the_list():
    zeros, poles, _ = synthesis.elliptic_roots(1.0, 1.0, 66.5)
    assert synthesis.root_error(zeros, poles) > 1e-3


def test_root_error_takes_the_worst_in_either_order():
    poles = np.array(synthesis.LISTED_POLES + (complex(-0.1685, -0.4730),))
    zeros = np.array([1.4372j, -1.4372j, 2.2219j, -2.2219j])
    assert synthesis.root_error(zeros, poles) < 1e-12
    shifted = zeros.copy()
    shifted[0] += 0.004j
    assert synthesis.root_error(shifted, poles) == pytest.approx(0.004)
    poles_shifted = poles.copy()
    poles_shifted[0] -= 0.002
    assert synthesis.root_error(zeros, poles_shifted) == pytest.approx(0.002)


def test_ladder_reproduces_the_prototype(result):
    a, b, c, d = synthesis.ladder_state_space(result.ladder)
    for omega in (0.0, 0.3, 0.7, 1.0, 1.6):
        lam = 1j * omega
        ladder = c @ np.linalg.solve(lam * np.eye(5) - a, b) + d
        assert ladder == pytest.approx(result.prototype.response(lam)[()], abs=1e-9)


def test_delta_realization_is_the_bilinear_prototype(result):
    r = result.realization
    for f in (1e3, 20e3, 90e3, 130e3, 200e3):
        z = np.exp(2j * np.pi * f / synthesis.SAMPLE_RATE)
        lam = (z - 1) / (z + 1)
        assert r.response(f)[0] == pytest.approx(result.prototype.response(lam)[()], abs=1e-9)


def test_scaled_states_peak_at_one_and_a_half(result):
    peaks = synthesis.peak_gains(result.realization)
    assert np.allclose(peaks, 1.5, rtol=1e-6)
    assert abs(result.realization.response(0.0)[0] - 1.0) < 1e-9


def test_if_synthesis_rejects_dependent_functions():
    numerators = np.zeros((5, 6))
    numerators[:, -1] = 1.0
    with pytest.raises(ArithmeticError):
        synthesis.if_synthesis(numerators, np.ones(6), np.ones(6))


def _diagonal(b1, c1):
    a = -0.5 * np.eye(5)
    b = np.array([b1, 0.1, 0.1, 0.1, 0.1])
    c = np.array([c1, 0.0, 0.0, 0.0, 0.0])
    return StateSpace(a, b, c, 0.0)


def test_offset_gain_known_answer():
    # positive b and c: state drive 0.5, x = -1, output drive 3, gain |3 + 1| = 4
    assert synthesis.offset_gain(_diagonal(0.5, 1.0)) == pytest.approx(4.0)
    # state 1 flipped: output drive 1, gain |1 - 1| = 0
    assert synthesis.offset_gain(_diagonal(-0.5, -1.0)) == pytest.approx(0.0, abs=1e-12)


def test_sign_choice_finds_the_least_from_either_start():
    for start in (_diagonal(0.5, 1.0), _diagonal(-0.5, -1.0)):
        chosen, signs, (low, high) = synthesis.choose_signs(start)
        assert synthesis.offset_gain(chosen) == pytest.approx(0.0, abs=1e-12)
        assert low == pytest.approx(0.0, abs=1e-12) and high >= 4.0 - 1e-9
        assert chosen.response(0.0)[0] == pytest.approx(start.response(0.0)[0])


def test_noise_gramian_known_answer():
    r = _diagonal(0.5, 1.0)
    gram = synthesis.noise_gramian(r)
    assert gram[0] == pytest.approx(4.0 / 3.0)
    assert np.allclose(gram[1:], 0.0)
    states, output = synthesis.noise_weights(r, temperature_k=300.0)
    kt = synthesis.BOLTZMANN * 300.0
    assert states[0] == pytest.approx(4 * kt * (0.5 + 0.5) * 4.0 / 3.0)
    assert output == pytest.approx(4 * kt * 1.0 + 2 * kt)


def test_noise_budget_and_sizes(result):
    s = result.sizing
    assert s.total_noise_vrms <= 260e-6
    largest = max(np.max(s.integrating_f), s.output_f)
    assert 2.5e-12 <= largest <= 3.5e-12
    assert synthesis.mim_total_f(result.realization, s) < 70e-12
    d_units = abs(result.realization.d) * s.output_f / synthesis.UNIT_F
    assert abs(d_units - round(d_units)) < 0.01


def test_heaviest_phase_in_either_order():
    light = synthesis.PhaseLoad(6, 2e-12, 0.9)
    heavy = synthesis.PhaseLoad(8, 6e-12, 0.9)
    assert synthesis.settling_chain([light, heavy]).heaviest.phase == 8
    assert synthesis.settling_chain([heavy, light]).heaviest.phase == 8


def test_settling_chain_meets_its_window():
    chain = synthesis.settling_chain([synthesis.PhaseLoad(8, 6e-12, 0.88)])
    total = synthesis.SWITCH_TIME_S + chain.slew_time_s + chain.linear_time_s
    assert total == pytest.approx(145e-9)
    load = 6e-12 * chain.cap_high
    assert chain.slew_time_s == pytest.approx(load * 0.3 / chain.slew_current_a)
    assert chain.linear_time_s == pytest.approx(5.5 * load / (0.88 * chain.gm_s))
    assert 1.1 < chain.cap_high < 1.2


def test_peak_gain_known_answer():
    # one pole at z = 0.5 gives |1 / (z - 0.5)|, largest at DC where it is 2
    a = -0.5 * np.eye(5)
    r = StateSpace(a, np.full(5, 1.0), np.zeros(5), 0.0)
    assert np.allclose(synthesis.peak_gains(r), 2.0)
    r = StateSpace(a, np.array([1.0, 2.0, 0.5, 1.0, 1.0]), np.zeros(5), 0.0)
    assert np.allclose(synthesis.peak_gains(r), [2.0, 4.0, 1.0, 2.0, 2.0])


# Levels around the largest jump into each phase

def _outputs(*rows):
    """Phase outputs with the given values in phases 8 and 9 of each sample, zero elsewhere."""
    outputs = np.zeros((len(rows), synthesis.PHASES))
    for k, (p8, p9) in enumerate(rows):
        outputs[k, 7], outputs[k, 8] = p8, p9
    return outputs


def test_jump_ends_known_answer():
    # p9 jumps from -0.3 to +0.5 in sample 1, more than from 0 to 0.2 in sample 0
    starts, ends = synthesis.jump_ends(_outputs((0.0, 0.2), (-0.3, 0.5)))
    assert (starts[8], ends[8]) == pytest.approx((-0.3, 0.5))
    # p10 falls from +0.5 back to zero, a negative jump
    assert (starts[9], ends[9]) == pytest.approx((0.5, 0.0))
    # p1 of sample 0 starts from the cleared output
    assert (starts[0], ends[0]) == (0.0, 0.0)


def test_jump_ends_pick_the_larger_jump_in_either_order():
    for rows in (((0.1, 0.3), (-0.2, 0.6)), ((-0.2, 0.6), (0.1, 0.3))):
        starts, ends = synthesis.jump_ends(_outputs(*rows))
        assert (starts[8], ends[8]) == pytest.approx((-0.2, 0.6))


def _excursion(name, start, end):
    levels = np.full(synthesis.PHASES, max(abs(start), abs(end)))
    starts, ends = np.zeros(synthesis.PHASES), np.zeros(synthesis.PHASES)
    starts[8], ends[8] = start, end
    return synthesis.Excursion(name, levels, np.abs(ends - starts), starts, ends)


def test_worst_jump_levels_pick_the_larger_jump_in_either_order():
    small, large = _excursion("small", 0.1, 0.4), _excursion("large", 0.45, -0.35)
    for found in ([small, large], [large, small]):
        starts, ends, names = synthesis.worst_jump_levels(found)
        assert (starts[8], ends[8], names[8]) == (0.45, -0.35, "large")


def test_worst_jump_levels_reject_missing_or_inconsistent_levels():
    bare = synthesis.Excursion("bare", np.ones(synthesis.PHASES), np.full(synthesis.PHASES, 0.9))
    with pytest.raises(ValueError):
        synthesis.worst_jump_levels([_excursion("known", 0.1, 0.4), bare])
    wrong = _excursion("wrong", 0.1, 0.4)
    wrong.jumps[8] = 0.5
    with pytest.raises(ValueError):
        synthesis.worst_jump_levels([wrong])


def test_largest_level_and_state():
    low, high = _excursion("low", 0.1, 0.2), _excursion("high", 0.1, 0.2)
    high.levels[3] = 0.7
    for found in ([low, high], [high, low]):
        assert synthesis.largest_level(found) == 0.7
        # phase 4 holds x4
        assert synthesis.largest_state(found) == (4, 0.7)


def test_sine_levels_match_a_direct_run():
    from reeve import captable, model

    table = captable.load("design/reeve_captable.csv")
    frequency = 98e3
    excursion, _ = synthesis.sine_excursion(table, np.array([frequency]))
    # the largest jump into p9 seen over many sine phases, and the levels around it
    k = np.arange(2500)
    best = None
    for phase in np.linspace(0.0, 2 * np.pi, 180, endpoint=False):
        outputs = model.phase_outputs(table, 0.4 * np.cos(2 * np.pi * frequency / synthesis.SAMPLE_RATE * k + phase))
        jumps = synthesis.phase_jumps(outputs)[2000:, 8]
        row = np.argmax(jumps)
        if best is None or jumps[row] > best[0]:
            best = (jumps[row], outputs[2000 + row, 7], outputs[2000 + row, 8])
    assert excursion.jumps[8] == pytest.approx(best[0], abs=2e-3)
    assert (excursion.starts[8], excursion.ends[8]) == pytest.approx(best[1:], abs=5e-3)
    assert excursion.ends[8] - excursion.starts[8] == pytest.approx(excursion.jumps[8])


def test_report_prints_start_and_end_beside_the_jump():
    text = synthesis.levels_report([_excursion("small", 0.1, 0.4), _excursion("large", 0.45, -0.35)])
    assert "\n  p9      0.450  -0.350   0.800  large" in text
