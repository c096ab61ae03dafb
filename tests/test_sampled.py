import math

import numpy as np
import pytest

from reeve import captable, sampled, synthesis

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


def test_impulse_matches_state_space(table):
    u = np.zeros(200)
    u[0] = 0.4
    y = sampled.simulate(table, u)
    reference = sampled.state_space_output(table, u)
    assert np.max(np.abs(y - reference)) < 1e-12
    # sample 0 carries only the direct path, sample 1 the first state update
    a, b, c, d = table.state_space()
    assert y[0] == pytest.approx(d * 0.4)
    assert y[1] == pytest.approx(c @ b * 0.4)


def test_step_settles_to_unity_dc_gain(table):
    y = sampled.simulate(table, np.full(3000, 0.2))
    assert y[-1] == pytest.approx(0.2, rel=1e-4)
    assert y[-1] == pytest.approx(0.2 * table.response(0.0)[0].real, rel=1e-9)


@pytest.mark.parametrize("frequency", [20e3, 90e3, 180e3])
def test_sine_gain_matches_table(table, frequency):
    rate = synthesis.SAMPLE_RATE
    k = np.arange(6000)
    u = 0.1 * np.sin(2 * np.pi * frequency / rate * k)
    y = sampled.simulate(table, u)[3000:]
    basis = np.exp(-2j * np.pi * frequency / rate * k[3000:])
    measured = 2 * np.abs(np.mean(y * basis)) / 0.1
    expected = abs(table.response(frequency)[0])
    assert measured == pytest.approx(expected, rel=2e-3, abs=1e-6)


def test_parasitic_is_harmless_with_ideal_gain(table):
    u = np.random.default_rng(3).normal(0, 0.1, 300)
    assert np.allclose(sampled.simulate(table, u, parasitic_f=0.3e-12), sampled.simulate(table, u),
                       atol=1e-12)


def test_finite_gain_lowers_dc_gain(table):
    u = np.full(3000, 0.2)
    ideal = sampled.simulate(table, u)[-1]
    high = sampled.simulate(table, u, gain=1e9)[-1]
    low = sampled.simulate(table, u, gain=1e3, parasitic_f=0.3e-12)[-1]
    assert high == pytest.approx(ideal, rel=1e-6)
    assert 0.17 < low < 0.1999


def test_offset_gain_matches_synthesis(table):
    a, b, c, d = table.state_space()
    expected = synthesis.offset_gain(synthesis.StateSpace(a, b, c, d))
    y = sampled.simulate(table, np.zeros(4000), offset=2e-3)
    assert abs(y[-1]) == pytest.approx(expected * 2e-3, rel=1e-3, abs=1e-9)


def test_rejects_garbled_input(table):
    with pytest.raises(ValueError):
        sampled.simulate(table, [0.1, math.nan])
    with pytest.raises(ValueError):
        sampled.simulate(table, np.zeros((3, 3)))
    with pytest.raises(ValueError):
        sampled.simulate(table, np.zeros(3), gain=-1.0)


def test_phase_outputs_follow_the_schedule(table):
    u = np.random.default_rng(5).normal(0, 0.1, 200)
    outputs = sampled.phase_outputs(table, u)
    assert outputs.shape == (200, 11)
    assert np.array_equal(outputs[:, 10], sampled.simulate(table, u))
    # phases 1 to 5 integrate x(k), phases 6 to 10 hold it, phase 11 is y(k)
    a, b, c, d = table.state_space()
    states = np.zeros((200, 5))
    for k in range(1, 200):
        states[k] = states[k - 1] + a @ states[k - 1] + b * u[k - 1]
    assert np.max(np.abs(outputs[:, :5] - states)) < 1e-12
    assert np.max(np.abs(outputs[:, 5:10] - states)) < 1e-12
    assert not np.allclose(outputs[:, 0], outputs[:, 1])
